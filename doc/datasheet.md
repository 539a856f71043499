# pulseringlane: datasheet

pulseringlane is the receive side of a die-to-die link between chiplets on an organic package,
built in SKY130 at 1.8 V ± 5 % for -40..105 °C. Each lane takes one data bit, NRZ at 2 Gb/s
(UI = 500 ps), against a 1 GHz forwarded clock sampled on both edges. The receive logic takes sixteen
lanes into 16-bit words at 125 MHz. Latency comes first.

The data bit enters a single-ended, unterminated pad and goes to two StrongARM slicers, one clocked
on ck and one on ckb. Each slicer feeds a 1:4 static CMOS demultiplexer, so a lane delivers 8-bit
groups on its own 250 MHz group clock. The odd bits load on clk4 and the even bits one UI later on
clk4b, which keeps the bit order fixed at every corner (q0 = o0 ... q7 = e3).

Each lane makes its own sampling clock. A CML receiver takes the forwarded clock into a four-stage
CML delay line, and a DLL locks the line to half the clock period, 125 ps a stage. The DLL is a
bang-bang phase detector, a 7-bit R-2R bias DAC on the varactors' control voltage and a replica bias
that holds the CML swing over the corners. Four isolation transconductors drive a closed ring of 64
res_high_po units. The ring averages the delay cells' mismatch and interpolates the eight phases into
64 codes a period, an LSB of 15.625 ps (T/64), after the reference "Phase averaging and interpolation
using resistor strings and resistor rings" (sections II, IV and V). A 64:1 pass-gate mux into one
shared pair selects the code, and a CML-to-CMOS converter delivers ck and ckb.

The receive logic brings each lane's groups into the common 250 MHz domain and builds 16-bit words on
the 125 MHz word clock. Training runs on the word clock. Every lane's DLL controller first walks its
DAC code up from 0 to the half-period point and locks there. Each lane then scans its PI code over
all 64 codes, checks PRBS7 words at each code, and takes the centre of the widest error-free window.
Last, each lane finds the far end's word marker and sets its bit-slip. One `clk_wdiv` makes the common clocks for all
lanes. In sign-off a peak-distortion model of the lane, whose parameters come from block simulations
at the same corner, stands in for the sixteen analog lanes while the logic trains.

The block diagram is in the [README](../README.md) ("Block diagram"). The analog part is one lane of twelve
hand-written SPICE leaf blocks, of which `pi_ring` is also drawn, and the common-clock block
`clk_wdiv`. The logic is SystemVerilog for sixteen lanes and a spare (section 12), or eight clock
paths of two bits and a spare pair (section 11).

Figures marked "CI" on this page come from the CI run of commit 8ebbeef (`.ci/run` on a clean clone,
exit 0, 4162 s wall on 8 cores; section 8 also names it "CI-15", after the issue whose design it
judged). Sections 7, 11 and 12 and every figure marked "CI-18" come from the CI run of commit a6ae8b6
("CI-18", exit 2 for the pair's stale pending row, section 11; 4312 s wall), the tree of issue 16: `pi_mux` with a third of its earlier load on
the ring and a W=2 shared pair, `cml2cmos` with a 150 µA tail, the pair mode and lane repair. CI-15's
figures of the clock path (sections 2, 8 and 9) are therefore those of the earlier mux and
converter. Another run is named beside its figure. Every row, budget and part not met or not built
stands in `signoff/pending` with its figure and reason, and this page does not repeat them.

## 1. Features

- 2 Gb/s NRZ a lane, half-rate, with two StrongARM slicers and two 1:4 demultiplexers.
- Single-ended, unterminated data pad of 200 fF with ESD (the pad cell; the slicers behind its
  series resistor add to it at the pin). The far end's 50 Ω source absorbs the reflection.
- A clock path for each lane, locked by its own DLL, with the CML swing held over the corners by a
  replica bias.
- Resistor-ring interpolator with 64 codes a clock period (LSB 15.625 ps). The ring is the one drawn
  block, DRC and LVS clean in Magic and Netgen, and the mux has no per-code offset.
- Receive logic for 16 lanes: a DLL controller a lane with a lock test, a loss-of-lock flag and a
  range failure, deskew by a timing-margin scan over all 64 PI codes, a capture edge chosen by
  measurement, bit-slip 0..15 on a far-end word marker, a 16-bit parallel PRBS7 checker, a training
  sequencer with a time-out and a failure code for each step, and a register block.
- Receiver energy 7.32 pJ/bit at tt with the whole clock path included (`lane` bench, CI-18); 4.37
  pJ/bit in the pair mode, one clock path for two bits (`pair` bench, CI-18).

## 2. Pins and levels

### 2.1 The lane (`lane` in `spice/lane.spice`, one a data bit)

| Pin | Dir | Level | Driven by / read by |
|---|---|---|---|
| `pad` | in | Single-ended NRZ at 2 Gb/s, unterminated. The open end's reflection and the aggressor's crosstalk take it past both rails on edges, at the pad and at the slicers' inputs behind its series resistor. Budget 200 fF with ESD for `rx_pad` alone, 195.8 / 205.3 / 185.6 fF at vdd/2 at tt / ss / ff (block bench `b_pad`, design run pad4, section 8). The slicers behind its series resistor add about 18.5 fF with their clocks low (in node 29.9 / 30.9 / 29.2 fF with them, 11.4 / 12.2 / 10.6 fF without) and more while they evaluate, so the pin presents more than 200 fF. | Far-end CMOS driver (about 50 Ω) through the package trace. Read by `rx_pad`, then both slicers. |
| `ckpad_p`, `ckpad_n` | in | Forwarded clock, 1 GHz, differential, each leg 0..vdd with its own `rx_pad`. | Far end, through a second trace instance as a pair. Read by `clk_rx`. |
| `vref` | in | Analog, vdd/2, decoupled on chip. | A reference divider outside the lane (a bench part in this tree). Read by both slicers. |
| `b0`..`b6` | in | CMOS 0 / vdd. Bias DAC code, b0 = LSB, vctl = vdd·(0.707 - 0.280·code/127). The line delay rises with the code. | `rx_top` `dac_code[7l +: 7]`. Read by `bias_dac`. |
| `s0`..`s5` | in | CMOS 0 / vdd. PI code c, s0 = LSB, selects ring nodes c and c+32, so ck rises at phase c·LSB. The code must change only in a quiet window of ck, which `rx_top` does not ensure yet ("Design review", R8). | `rx_top` `pi_code[6l +: 6]`, at most one code a word clock. Read by `pi_mux`. |
| `rstb` | in | CMOS, active low, asynchronous. It is released through a ck-domain synchroniser, with no runt at release. | From outside the lane. Read by `clk_div`. |
| `q0`..`q7` | out | CMOS. One 8-bit group in time order, q0 = o0 (oldest) ... q7 = e3. Odd bits load on clk4, even bits on clk4b. | `demux14` O (q0 q2 q4 q6) and E (q1 q3 q5 q7). Read by `rx_top` `q[8l +: 8]`. |
| `clk250_lane` | out | CMOS, ck / 4 = 250 MHz, 50 % duty (clk4). | `clk_div`. Read by `rx_top` `clk250_lane[l]`, which samples it as data on clk250q. |
| `late` | out | CMOS. 1 means the line's half-period delay is above T/2. Decided once a clock period and held between decisions. | `dll_pd`. Read by `rx_top` `late[l]` through two flops. |
| `vdd`, `vss` | supply | 1.8 V ± 5 %. Every block of the lane is on this one supply. | |

Leaf blocks, with their ports in this order and `vdd vss` last (the architecture, "Blocks and ports"): `rx_pad` (pad in),
`slicer` (inp inm clk q qb), `demux14` (d clk ld q0..q3), `clk_div` (ck ckb rstb clk4 clk4b), `clk_rx`
(inp inn outp outn vbn), `cml_dcell` (inp inn outp outn vctl vbn), `dll_pd` (refp refn fbp fbn late),
`bias_dac` (b0..b6 vctl), `bias_gen` (vbn), `pi_ring` (t0p t0n .. t3p t3n n0..n63 vbn), `pi_mux`
(n0..n63 s0..s5 outp outn), `cml2cmos` (inp inn ck ckb). `lane_line` (forwarded-clock pads to the 64 ring
nodes) is the level between them and `lane`.

### 2.2 Common clocks (`clk_wdiv`, one for all 16 lanes)

| Pin | Dir | Level | Driven by / read by |
|---|---|---|---|
| `ck`, `ckb` | in | CMOS, 1 GHz, complementary | the forwarded clock through a `cml2cmos` in the level above |
| `rstb` | in | CMOS, active low, asynchronous. It is released through a ck-domain synchroniser, with no runt at release. | From outside the lane. Read by `clk_div`. |
| `clk250` | out | CMOS, ck / 4 = 250 MHz | `rx_top` `clk250` |
| `clk250q` | out | CMOS, `clk250` delayed by one ck period (a quarter of its own, 90°, 1 ns): the second stage of the same Johnson counter | `rx_top` `clk250q` |
| `clk125` | out | CMOS, ck / 8 = 125 MHz word clock, rising edges on `clk250`'s rising edges | `rx_top` `clk125` |
| `vdd`, `vss` | supply | 1.8 V ± 5 % | |

| Figure, 50 fF on each output | tt | ss | ff | Run |
|---|---|---|---|---|
| clk250 after ck's rising edge (ps) | 389.0 | 505.2 | 313.2 | `model` bench's clk_wdiv deck, CI |
| clk250q after ck's rising edge (ps) | 390.2 | 506.7 | 314.1 | `model` bench's clk_wdiv deck, CI |
| clk125 after ck's rising edge (ps) | 388.9 | 505.0 | 313.1 | `model` bench's clk_wdiv deck, CI |
| clk250q after clk250 (ps) | 1000.8 | 1000.9 | 1000.7 | block bench `b_wdiv` |
| Supply current (µA) | 204 | 196 | 211 | block bench `b_wdiv` |

The `b_wdiv` figures come from design runs at tt, ss and ff (`signoff sim signoff/lane.toml b_wdiv
--corner CORNER`), and the block and its bench have not changed since commit bab6edb. In those runs
clk125 stayed within 1 ps of clk250, the duty was 50.0-50.4 %, and the first clk250 rise came on the
third ck edge after the release, with no runt. From the forwarded
clock at the pad, through the lane's clock receiver and a `cml2cmos`, clk250 comes 835.9 ps after the
pad clock at tt (a design run of the `latency` bench, `signoff sim signoff/lane.toml latency --corner
tt`).

### 2.3 The logic (`rx_top`, `LANES` = 16, `BITS_PER_PATH` = 1, `SPARE` = 1)

Synthesisable SystemVerilog for the sky130hd standard cells (1.8 V CMOS). `rx_top` carries `LANES`
data bits on NB = `LANES` + `SPARE`·`BITS_PER_PATH` `rx_lane` blocks (17 by default: 16 and the
spare, the last), one `rx_ctrl`, the repair mux and the OR of the lanes' read data. Each `rx_lane`
is hardened once and placed beside its lane's analog side. `rx_ctrl` holds the training sequencer
and the register block, and reads the lanes' own registers over a narrow read bus. Per-lane buses
are packed with lane 0 lowest and stay per physical lane; the words leave by output position
through the repair mux (section 5, Repair).

Pair setting (`BITS_PER_PATH` = 2): two data bits on one clock path, 18 bit-lanes on NP = 9 clock
paths (16 and the spare pair). Path p carries bit-lanes 2p and 2p+1, each with its own PI code,
deskew and alignment; the path's DLL is bit-lane 2p's `dll_ctrl` (`late[p]` in, `dac_code[p]` out),
and bit-lane 2p+1 takes its lock and failure flags. The clock path is the unit of lock, retrain and
repair.

| Port | Dir | Width | Clock | Meaning; from / to |
|---|---|---|---|---|
| `clk250` | in | 1 | — | common 250 MHz (forwarded clock / 4); from `clk_wdiv` |
| `clk250q` | in | 1 | — | `clk250` 1 ns (90°) later; from `clk_wdiv` |
| `clk125` | in | 1 | — | word clock (forwarded clock / 8), rising with `clk250`; from `clk_wdiv` |
| `reset` | in | 1 | async | active high; each block releases it through two flops a clock domain |
| `q` | in | 8·NB | lane's own | bit-lane l's group at `[8l +: 8]`, q0 first in time; from the lanes |
| `clk250_lane` | in | NB | — | each bit-lane's group clock (clk4), sampled as data on `clk250q` |
| `late` | in | NP | async | each clock path's phase detector; two-flop synchroniser on `clk125` |
| `dac_code` | out | 7·NP | clk125 | bias DAC code a clock path (MANUAL's code in manual mode); to `b0..b6` |
| `pi_code` | out | 6·NB | clk125 | PI code a bit-lane; to `s0..s5` |
| `rx_word` | out | 16·LANES | clk125 | data bit i's words at `[16i +: 16]`, bit 0 first in time: bit-lane i's word register, or that of the lane mapped into its place |
| `rx_valid` | out | LANES | clk125 | data bit i's words are payload: its lane is in service, or manual mode |
| `trained` | out | 1 | clk125 | training done, every lane in service but a unit taken out |
| `fail_code` | out | 4 | clk125 | failure code of the last training (section 5) |
| `reg_addr`, `reg_we`, `reg_wdata`, `reg_rdata` | in, in, in, out | 8, 1, 16, 16 | clk125 | register port (section 4) |

Inside `rx_top`, `rx_ctrl` has 148 pins at 17 lanes (143 at 16 without the spare) and `rx_lane`
111. `rx_ctrl` sends every lane the training step and the lanes it is for (`step`, `tsel`), the
freeze, manual and count-clear controls, the manual codes, and the read bus's lane and address.
Each lane answers on three status bits (`sts`) and returns its read data registered. Every lane
output that `rx_ctrl` reads comes from a flop. The repair map leaves `rx_ctrl` on `step` and `tsel`
(STEP_OUT), so it adds no per-lane bus; in the pair setting neighbouring lanes exchange their
`rx_valid` and the path DLL's four flags (`p_valid`, `p_dll`, `dll_st`).

### 2.4 Hardened blocks

`rx_lane` and `rx_ctrl` are hardened alone through the kit's stock OpenROAD flow on the sky130hd
cells (bench `flow`, `benches/flow.py`), one thread a block, each timed at the slow
(ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners with a 5 % derate on its routed
extraction. Both blocks take their SDC from one constraint file, `flow/constraint.sdc`, which writes
the budgets of the clocks, the status bus and the lane's own pins once. The specification's flow rows
are the worse of the two blocks.

| Figure (CI, `flow`) | `rx_lane` | `rx_ctrl` |
|---|---|---|
| Cells / area (µm²) / utilisation | 2397 / 24705 / 49.1 % | 1256 / 14395 / 51.8 % |
| Route violations | 0 | 0 |
| Setup slack, slow / fast (ns) | 0.050 / 0.134 | 0.171 / 1.337 |
| Hold slack, slow / fast (ns) | 0.082 / 0.061 | 0.303 / 0.112 |
| Clock insertion at slow, largest (ns): clk250 / clk250q / clk125 | 1.153 / 0.736 / 1.224 (budget 1.4) | — / — / 1.121 |
| Clock insertion at fast, largest (ns) | 0.440 / 0.273 / 0.477 | — / — / 0.436 |
| clk250q's lead: 1 ns less its mean arrival at the sample flop after clk250's at the capture flops, slow / fast (ns) | 0.424 / 0.171 | — |
| Least margin of the retime's capture against the sample, slow / fast (ns) | 0.406 / 0.483 | — |
| CPU (min): synthesis, floorplan, place, clock trees, global route, detailed route, finish, STA | 0.28, 0.24, 0.77, 0.73, 1.89, 5.52, 0.30, 0.14 | 0.19, 0.20, 0.49, 0.19, 1.49, 2.41, 0.29, 0.10 |
| Wall (min) | 11.4 | 6.8 |

The two blocks took 17.0 CPU-min together (budget 20) and 11.4 min of wall time side by side. The
retime's capture holds when the sample of clk250_lane lies at least 0.35 ns before the chosen capture
of q and at most 1.15 ns after it ("Latency chain" for the edge choice; `flow/constraint.sdc`, "The
lane's own pins", for the windows). The routed `rx_lane` is in [the layout plot](plots/rx_lane_routed.png).

The sixteen-lane assembly (`make flow-top`: the stock flow's hierarchical mode with the lane's
abstract, `rx_ctrl`'s logic and the three common clock trees at the top, then the whole timed flat at
each corner with the same SDC) is recorded, not in CI. The table is its last
16-lane run, on commit 430810a with the timing script of commit 6cfda0e, which routed without
violations and missed timing by small amounts. The 17-lane assembly (16 and the spare, in rows of nine
and eight, the read bus registered for each half of the lanes) routed in a design run of the repair
helper (build/flow-top2 on branch repair2) with 0 violations and 44321 cells, and misses setup by
0.263 ns at slow inside lane 0 and hold by 0.071 ns at fast inside lane 4, both from the top's clk125
tree against clk250 at the lanes (top trees 1.371 / 1.303 / 1.927 ns against 1.3; pending
`flow_top_timing`):

| Figure, `make flow-top` | Slow | Fast | Budget |
|---|---|---|---|
| Route violations, `rx_top` / `rx_lane` (global route overflow 0, usage 14.4 %) | 0 / 0 | | 0 |
| Cells: all / `rx_top`'s own / the 16 lanes | 40099 / 1811 / 38288 | | |
| Setup slack (ns) | **-0.067** | 0.422 | ≥ 0 |
| Hold slack (ns) | 0.117 | **-0.020** | ≥ 0 |
| clk250q less clk250 at each lane's pins, lanes 0-15 (ns) | 0.003-0.025 | 0.000-0.009 | `top_skew_ns` 0.05 |
| clk125 less clk250 at each lane's pins (ns) | **0.277-0.349** | **0.112-0.143** | `top_skew_ns` 0.05 |
| Top trees, port to the lanes' pins, latest derated: clk250 / clk250q / clk125 (ns) | 1.282 / 1.286 / **1.612** | 0.499 / 0.499 / 0.636 | `top_tree_budget_ns` 1.3 (slow) |
| Whole insertion, port to register: clk250 / clk250q / clk125 (ns) | 2.550 / 2.123 / **2.896** | 0.951 / 0.779 / 1.107 | `clock_tree_budget_ns` 2.7 (slow) |
| Retime sample margin (ns) | 0.344 | 0.440 | ≥ 0 |
| Flow CPU (user + sys) / wall, 3 threads | 2903 s / 1493 s | | |

At slow, clk250 reaches lanes 0-7 at 1.173-1.221 ns, clk250q at 1.196-1.224 ns and clk125 at
1.494-1.533 ns, and lanes 8-15 repeat lanes 0-7 within 2 ps. The setup miss is in `rx_ctrl`'s
training sequencer (tsel to the service and time-out logic), +0.171 ns with `rx_ctrl` alone: at the
top its registers spread 830 µm along the channel, pulled by the lanes' bus. The hold miss is inside
every lane, clk250 to clk125 (the retime's history to its marker search): the stock tree builder
builds each clock alone, and clk125, which also feeds `rx_ctrl`, comes out one buffer level deeper
than clk250 and clk250q. The fixes, not yet run, are in "Design failures" ("Logic flow").

## 3. Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.80 V ± 5 % (1.71..1.89 V), one supply for the lane |
| Temperature | -40..105 °C |
| Corner tt (signed off) | tt, 1.80 V, 27 °C, typical passives |
| Corner ss (signed off) | ss, 1.71 V, 105 °C, resistors and capacitors high |
| Corner ff (signed off) | ff, 1.89 V, -40 °C, resistors and capacitors low |
| Mismatch | the kit's mismatch models, 30 fixed seeds at tt for the interpolator rows and the ring's sigma goal, and the interpolator's rows also at each corner with nominal devices |
| Data | 2 Gb/s NRZ a lane, UI = 500 ps |
| Forwarded clock | 1 GHz (T = 1000 ps), differential, sampled on both edges |
| Group and word clocks | 250 MHz groups of 8 bits a lane, 16-bit words at 125 MHz |
| Interpolator | 64 codes a clock period, LSB = T/64 = 15.625 ps |
| Far end (assumed) | CMOS driver of about 50 Ω output, source-terminated, at the corner's supply. It sends PRBS7 (x^7 + x^6 + 1) with one word in every 64 replaced by the word marker 16'hFF00 (eight zeros, then eight ones, bit 0 first), and its PRBS7 generator pauses on marker words. |
| Channel (assumed) | 10 mm coupled package trace, an RLGC ladder with skin and dielectric loss, valid to 6 GHz. It has 3.0 dB insertion loss and -26 dB far-end coupling at 1 GHz (50 Ω ports), with one aggressor switching (a neighbouring lane). The forwarded clock runs on a second instance as a differential pair. |
| Pad | single-ended, unterminated, pad of 200 fF with ESD (the pad cell; the slicers behind its series resistor add to it at the pin) |
| vref | vdd/2 from a divider outside the IP |

Crossings of process, supply, temperature and passives beyond the three corners (ss at -40 °C, ff at
105 °C and others) were run once on each block bench outside sign-off, as recorded in "Crossed
corners". They are not signed off, and what failed there stands in `signoff/pending`.

## 4. Register map

Synchronous port on the word clock `clk125`. The port's inputs are registered first (the slow
Liberty corner's timing), so a write takes effect at the clock edge after the one with `reg_we` high.
A read returns its data four clocks after the address: the address is registered and sent to the
lanes, the selected lane registers its data, `rx_top` registers the OR of each half of the lanes (a
row of the floorplan), and `rx_ctrl` registers the OR of the two (its own registers are read two
clocks earlier and held to match). Unused addresses and bits read 0, and every control
bit resets to 0.

| Address | Name | Access | Bits | Meaning |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0 start | write 1: one-clock pulse that (re)starts training; reads 0 |
| | | | 1 freeze | hold every DLL code, PI code and the scan; judgements already in the checker still count |
| | | | 2 manual | codes from MANUAL for every lane, no training, `rx_valid` = 1 on every lane |
| | | | 3 count clear | write 1: one-clock pulse that clears every lane's WORDS, ERRS and lost-lock flag; reads 0 |
| | | | 4 realign | write 1: one-clock pulse that runs the alignment step again from DONE; reads 0 |
| | | | 5 one lane | with start or realign, act on lane LANE alone |
| | | | 6 no repair | a training's first failure ends it (no unit is taken out) |
| | | | 12:8 LANE | the lane for bit 5 |
| 0x01 | MANUAL | rw | 6:0 DAC code, 13:8 PI code | every lane's codes while CTRL.manual; the PI code walks there one code a word clock |
| 0x02 | STATUS | r | 0 every DLL locked, 1 trained, 2 busy, 3 a lane lost lock, 7:4 failure code, 11:8 failing lane bits 3:0, 14:12 training step, 15 failing lane bit 4 | the failing lane is the lowest that failed |
| 0x03 | TTIME | r | 15:0 | word clocks of the last training, start to DONE or FAIL (saturates) |
| 0x04 | REPAIR | r | 4:0 lane, 7 a unit out, 11:8 its failure code | the unit taken out of service (its first bit-lane) and why (1, 2 DLL range, 4 no passing code, 6 errors at the trained code, 9 stuck); cleared by a start of every lane |
| 0x05 | LPAGE | rw | 0 lane page | the lane window at 0x80 shows lanes 16 + l |
| 0x80 + 8l | LSTAT_l | r | 0 locked, 1 lost lock, 2 in service, 3 range failure at code 0, 4 range failure at code 127, 5 no passing code, 6 errors at the trained code, 7 trained code verified, 8 aligned, 9 stuck, 10 out of service | lane l's state; bit 1 is sticky until the next start or count clear; bits 0, 1, 3, 4 are the clock path's DLL in the pair setting |
| 0x80 + 8l + 1 | CODES_l | r | 6:0 DAC code, 13:8 PI code | lane l's codes now (the path's DAC code in its first bit's CODES in the pair setting) |
| 0x80 + 8l + 2 | ERRS_l | r | 15:0 | lane l's payload words in error since count clear or its start (saturates) |
| 0x80 + 8l + 3 | WORDS_l | r | 15:0 | lane l's payload words judged since count clear or its start (saturates) |
| 0x80 + 8l + 4 | ALIGN_l | r | 3:0 bit-slip, 4 capture on `clk250`'s falling edge | lane l's alignment |
| 0x80 + 8l + 5 | WINDOW_l | r | 4:0 start, 13:8 length | lane l's chosen pass window (PI codes, modulo 32) |
| 0x80 + 8l + 6, + 7 | PMAP_l | r | 15:0, 31:16 | lane l's folded pass map of its last scan |

## 5. Training sequence

A write of CTRL.start trains every lane, and a write with CTRL bit 5 set and a lane in bits 12:8
trains that lane alone while the others carry traffic. `rx_ctrl` broadcasts each step with the lanes
it is for, and moves on only when every named lane answers that it is done. A lane's answer reaches
`rx_ctrl` three word clocks after the step it answers and one more register sorts the answers by
kind (any lane, lowest lane), so `rx_ctrl` reads an answer only once the step and lane selection of
the four clocks back are the ones in force. In a training of every lane the first repairable failure
takes its unit out (Repair, below); any other failure answer, a second failure, or a time-out stops
the sequence in FAIL with a failure code and the lowest failing lane in STATUS. Failures seen at one
clock are taken in order of failure code. TTIME counts the word clocks from start to DONE or FAIL.

| Step | What a named lane does | Answers done when | Failure answers |
|---|---|---|---|
| CLEAR | stops its DLL, idles deskew, clears its flags and counts, leaves service (`rx_valid` = 0) | its DLL has stopped, every flag is down and its words have changed | stuck: its words held one value for 32 word clocks |
| LOCK | `dll_ctrl` walks up from code 0 and locks | locked | range failure at code 0 or at code 127 |
| SCAN | `deskew` scans PI codes 0..63, takes the window's centre and verifies it | the trained code is verified | no passing code; errors at the trained code; lost lock |
| ALIGN | `retime_2to1` finds the word marker and sets the bit-slip | marker found twice at one offset | lost lock |
| SERVE | enters service (`rx_valid` = 1) | in service | — |
| DONE | `trained` = 1 once every lane is in service; PRBS7 words judged and counted | — | — |

The time-outs count word clocks: 600 from the start to the end of LOCK (CLEAR included), 2800 for
SCAN and 200 for ALIGN and SERVE together. The lanes not named keep tracking with their DLLs, keep
their PI codes and stay in service. `trained` is low while a training runs. A realign (CTRL bit 4)
from DONE runs ALIGN and SERVE alone, for every lane or for one. In service a loss of lock is only
flagged (LSTAT bit 1, STATUS bit 3), and tracking runs on.

Two rules keep a retrain from reading the previous run. Every flag a step reads is cleared when its
block restarts, and CLEAR answers done only when that has happened, so LOCK cannot see the last run's
lock or range failure. A freeze holds new checks, the PI code and the settle count, but the
judgements already in the checker's pipeline still count, so a frozen scan resumes where it stopped.

**LOCK** (`dll_ctrl`, one a lane). `late` passes two flops on the word clock; the code moves once every
8 word clocks (64 ns, longer than the loop's delay of about 50 ns). From code 0 it walks up
in steps of 8 while the detector reads early, then down in steps of 1 while it reads late, then tracks
±1. Lock is declared when 8 consecutive updates stay within ±1 of their centre, both detector signs were
seen among them and the code is at neither rail. A code held at a rail while the detector asks beyond it
for 16 consecutive updates, before the first lock of a run, ends in a range failure (code 0: line too
slow; code 127: line too fast). Once locked, the loop dithers ±1, so the detector's sign alternates; 8
consecutive updates of one sign (the code walked 7 codes, about 28 ps of half period, and the detector
still asks for more: the line drifted or stepped, or the code sits at a rail) drop `locked` and set the
lane's LSTAT bit 1 and STATUS bit 3, sticky until the next start or a count clear. Tracking keeps
running, at a rail too, and lock is declared again by the same window rule; no failure code is set in
service. A noise band up to 6 codes wide at the detector never makes the run. The window, lock and
loss decisions are taken one word clock after each update (pipelined for the slow corner's timing).

**SCAN** (`deskew`, one a lane, all named lanes in parallel). The PI code walks 0, 1, ..., 63, at most one code a
word clock, and stays 7 word clocks to settle and 32 to check at each code (39); the capture edge is
chosen again 2 word clocks after each move. A code passes when none of its 32 checked words is in error
(all-zero words count as errors). Codes c and c + 32 sample the same instants with the slicers swapped,
so the map is folded modulo 32 (a code passes only if both do); the trained code is the centre of the
largest circular pass window, ties to the lowest start, centre = start + (length - 1) / 2, modulo 32.
The code walks there and 32 more words verify it.

**ALIGN** (`retime_2to1`). On every word-clock edge each lane registers where the marker's two halves
lie at the 16 offsets 1..16 of its 32-bit history (the newest 16: a word is taken at the first word-clock
edge after it is whole); at the next edge a find at another offset moves its bit-slip there, a find at
the same offset sets `aligned`. A realign from DONE runs this step again (the far end's word boundary moved).

**Capture edge.** The lane's group clock has the common clock's frequency but a phase set by the PI code
and the lane divider's start state. A flop on `clk250q` samples `clk250_lane`: a 1 captures the groups
on `clk250`'s falling edge, a 0 on its rising edge: 1..3 ns after `clk250_lane` rises either way. The choice
is loaded again after every PI code move.

| Code | Name | Meaning |
|---|---|---|
| 0 | FAIL_NONE | no failure |
| 1 | FAIL_RANGE_LO | a DLL pinned at code 0: line too slow at code 0 |
| 2 | FAIL_RANGE_HI | a DLL pinned at code 127: line too fast at code 127 |
| 3 | FAIL_LOCK_TMO | not all DLLs locked before the lock time-out |
| 4 | FAIL_NO_PASS | a lane has no passing PI code: calibration can't succeed |
| 5 | FAIL_SCAN_TMO | deskew scan not finished before its time-out |
| 6 | FAIL_VERIFY | errors at a lane's trained PI code |
| 7 | FAIL_ALIGN_TMO | word marker not found twice at one offset in time |
| 8 | FAIL_LOCK_LOST | a named lane's DLL lost lock after the lock step |
| 9 | FAIL_STUCK | a lane's words held one value through 32 word clocks of the clear step |

Range, no-pass, verify, stuck and lost-lock failures act at once, without waiting for a time-out.

**Repair.** In a training of every lane (repair not turned off by CTRL bit 6) the first unit to fail
by a DLL range failure, a stuck lane, no passing code or errors at its trained code is taken out of
service: for one word clock `rx_ctrl` broadcasts STEP_OUT naming the unit's first bit-lane, the unit
stops (DLL, deskew, service) and the repair mux maps the spare in, and the step goes on with the
other lanes, which are neither restarted nor retrained. The mux sits behind the lanes' word registers
as one 2:1 level: output position i takes bit-lane i, or bit-lane i + `BITS_PER_PATH` when its bit in
a thermometer mask is set, the mask decoded in a register from STEP_OUT (bits of the unit's first
lane and up). REPAIR shows the unit and its failure code, the unit's LSTAT bit 10 that it is out. A
second failure in the same training ends it in FAIL with its own code; a start of every lane clears
the map and retrains every lane, the one taken out included. In the pair setting the unit is the
clock path: a DLL range failure answers on both bits, and the spare pair takes the pair's place.

**The pair setting's retrain.** A step naming one bit moves its clock path's DLL too, unless the
path's other bit is in service: then the DLL keeps running and locked (at code 0 the taps would move
110-267 ps under the partner's traffic), and the bit retrains its own PI code and alignment.

The logic bench drives every failure code and sequence rule:

| Case | What it drives | Ends in |
|---|---|---|
| `pinlow`, `pinhigh` | a DLL pinned at code 0, at code 127, repair off | code 1, code 2, the lane's code at its rail |
| `repair` | each of the 17 lanes failed in turn, every repairable kind (codes 1, 2, 4, 6, 9) at least three times; then two lanes failing at one clock | trained with the spare mapped in, REPAIR as due, every position's words compared through the map; then code 1 on the second lane |
| `pairbit` | pair setting: bit 6 and then bit 7 retrained alone | trained; path 3's DLL never stopped or unlocked, its code within ±2; the other fifteen positions' words compared across it |
| `pairrange` | pair setting: path 4's DLL pinned at code 0 | repair off: code 1 on bit 8, both bits' LSTAT bit 3; repair: the spare pair mapped in, words compared |
| `nocode` | a lane stuck at 0, then a lane with no passing code | the stuck lane taken out (REPAIR: code 9), then code 4 as the second failure |
| `locktmo` | a lane whose DAC and line settle five times slower, so that its code hunts | code 3 at the lock time-out |
| `scantmo` | a lane whose checker never gives a verdict | code 5 |
| `normal` | a lane whose far end sends no marker, after training and 16 realigns | code 7 |
| `retrain` | a retrain after a range failure with the line repaired, and a retrain after DONE | trained; the scan starts only after every DLL has locked again |
| `freeze` | a freeze of a few word clocks inside the scan | trained |
| `scanloss` | a loss of lock inside the scan | code 8 |
| `lanetrain` | one lane retrained while the other fifteen carry traffic | trained; the fifteen lanes' words compared across it, none lost or wrong |
| `lockloss` | 4000 word clocks of noisy detectors (±2 codes), a 12-code step of one lane's T/2 crossing, a 4-code step of another, a line beyond the DAC's range | only the 12-code step and the rail flagged, no failure code |

Each lane of the stand-in carries its own mismatch: the PI phase deviation of ck and ckb of one of
the `pi` bench's 30 seeds on top of the corner's nominal curve, its own slicer-offset draw and a drawn
offset of its line's delay. The `model` bench writes three such draws of 16 lanes at its corner and
the real logic trains each in Icarus (CI):

| Figure, over the three draws | tt | ss | ff |
|---|---|---|---|
| Training, start to DONE (word clocks; row `train_time` is the largest) | 2983 | 2919-2983 | 2983 |
| Every DLL locked (word clocks) | 234 | 202 | 250-258 |
| Trained pass window, least and largest lane (PI codes, modulo 32) | 11-19 | 6-15 | 13-22 |
| Lane 0 of draw 1 (the nominal lane): DAC code, PI code | 76, 1 | 46, 22 | 101, 10 |

The nominal lane's window is 18 / 14 / 22 codes, and the lanes with mismatch lose up to 8 of them:
at ss the worst lane keeps 6 codes (94 ps), the narrowest figure of the training. The seeds' ck and
ckb phases carry a duty error of up to ±140 ps between ck and ckb, which the model takes in and no
row judges yet (pending `ck_duty_mismatch`).

## 6. Latency chain

First bit of a word at the pad to the word register, worst over the 64 deskew codes, the four start
states of the lane's divider and the 16 word boundaries a far end may have against the word clock,
transistors plus RTL (the architecture, "Data path and latency"). Limit 64 UI. Bench `latency`
(benches/latency.py; it does not train):

1. the pi bench's own deck at the corner (DAC preset from the delay curve, the walk on the phase
   detector to the dither pair) steps every second PI code: ck's edge against the forwarded clock at
   the pad for 32 codes, the others interpolated between neighbours (error bound printed, 19-22 ps);
2. a second deck runs the forwarded-clock path to `clk_rx`, a `cml2cmos` and `clk_wdiv`: the common
   clocks' edges against the pad clock;
3. the data path (pad, `rx_pad`, two slicers, two `demux14`, `clk_div`) in transistors, one deck a
   code, at the codes either side of each point where the retime's capture edge flips and at the eye
   centre, with ideal clocks at step 1's phases and ck's measured edge: pad-to-q of every bit position;
4. `retime_2to1` in Icarus for every code, start state and word offset, with q changing at the
   measured times and the common clocks at `clk_wdiv`'s edges plus the clock tree's insertion-delay
   allowance of the flow's constraints (`clock_tree_budget_ns`, 2.7 ns); latency = the word
   clock edge that takes the word, less the start of its first bit's unit interval at the pad.

| Stage (UI), the worst case's own parts | Plan | Limit share | Measured tt / ss / ff |
|---|---|---|---|
| word span: bit 0 to bit 15 at the pad | 15 | 15 | 15.0 / 15.0 / 15.0 |
| sampling instant, slicer and its output latch | 2 | 3 | 0.55 / 0.81 / 0.36 |
| demux: group fill wait and load on clk4/clk4b | 9 | 10 | 9.78 / 10.04 / 9.61 |
| retime to the common 250 MHz | 8 | 10 | 9.74 / 9.67 / 9.77 |
| word register on the 125 MHz clock (word boundary against word clock) | 16 | 16 | 16.00 / 16.00 / 16.00 |
| margin | — | 10 | — |
| total (row `latency`) | ≤ 50 | ≤ 64 | **51.07 / 51.51 / 50.74** (code 27, divider state 2, word offset 4 at tt; codes 21 and 33 at ss and ff) |
| best case over the same sweep | — | — | 28.07 / 28.51 / 27.74 |

The lane bench prints its own pad-to-q at its trained code as a cross-check, by the same definition
(start of the bit's unit interval at the pad to q_k's crossing at that bit's load): the lane at its trained code gave pad_to_q0 5274.9 / 5463.3 / 5148.3 ps and pad_to_q7 2181.3 / 2345.3 / 2073.1 ps at tt / ss / ff; the latency bench at its eye-centre code 5268.9 / 5442.2 / 5160.7 and 2179.3 / 2332.7 / 2078.7 ps (codes 34 / 55 / 44, the lane's trained codes being 1 / 22 / 10: the same sampling instants as codes 33 / 54 / 42 with the slicers swapped).

## 7. Results: every row at every corner

In CI-18 the drawn ring's configuration (`signoff/ring.toml`) ended in `SIGNOFF PASS ring` and the
lane's (`signoff/lane.toml`) in `SIGNOFF PASS lane`: all 22 of the specification's rows were met, the
goal `ring_sigma_ratio` was met, and the ring's and the lane's four planted faults were caught (the
lane's three in 451 s). The pair's configuration is in section 11.
In every bench of the lane configuration `pi_ring` is its capacitance extraction (Magic), and the
other blocks are their transistor schematics. The bench that printed each figure is named beside it.

| Row | Limit | tt | ss | ff | Met? | Run |
|---|---|---|---|---|---|---|
| `prbs_errors` (`prbs_bits`: bits compared) | 0 errors (≥ 127 bits) | 0 (136) | 0 (128) | 0 (136) | met | CI-18, `lane` |
| `eye_width`, slicer input, aggressor at the model's worst skew | ≥ 0.55 UI | 0.779 | 0.716 | 0.831 | met | CI-18, `lane` |
| `energy` (tt only; ss, ff printed, not judged) | ≤ 35 pJ/bit | 7.32 | (5.68) | (9.54) | met | CI-18, `lane` |
| `latency`, pad to word register | ≤ 64 UI | 50.99 | 51.41 | 50.67 | met | CI-18, `latency` |
| `pi_dnl`, 30 seeds at tt (largest) | ≤ 1 LSB | 0.808 | — | — | met | CI-18, `pi` |
| `pi_inl`, 30 seeds at tt (largest) | ≤ 3 LSB | 1.57 | — | — | met | CI-18, `pi` |
| `pi_inl_stretch` (stretch: printed, gates nothing) | ≤ 1.5 LSB | 1.57 | — | — | missed (seed 15 alone over 1.5) | CI-18, `pi` |
| `pi_monotonic`, 30 seeds at tt | 1 | 1 (all 30) | — | — | met | CI-18, `pi` |
| `pi_dnl_pvt`, nominal | ≤ 1 LSB | 0.330 | 0.478 | 0.275 | met | CI-18, `pi` |
| `pi_inl_pvt`, nominal | ≤ 3 LSB | 0.507 | 0.712 | 0.428 | met | CI-18, `pi` |
| `pi_monotonic_pvt`, nominal | 1 | 1 | 1 | 1 | met | CI-18, `pi` |
| `pi_mux_select` (project's row): `pi_mux` at DC, codes routing a wrong ring node or giving a wrong output sign, of 64 | 0 codes | 0 | 0 | 0 | met | design run clean_mux, `mux_select` (not in CI-18) |
| goal `ring_sigma_ratio` = √(ring / tap mean-square phase error), 30 seeds | ≤ 0.6 | 0.454 (tap 77.3, ring 15.9 ps²) | — | — | met | CI-18, `pi` |
| `train_time`, 16 lanes and the spare, RTL on the model, largest of three lane draws | ≤ 4096 word clocks | 2985 | 2985 | 2985 | met | CI-18, `model` |
| `model_eye`, model against transistors | ≤ 20 % | 1.9 | 1.0 | 3.8 | met | CI-18, `lane` |
| `model_margin`, model against transistors | ≤ 20 % | 3.9 | 2.9 | 5.4 | met | CI-18, `lane` |
| `logic_failures` / `logic_checks` (one corner) | 0 / ≥ 1 | 0 / 537 | — | — | met | CI-18, `logic` |
| `reset_unknowns` (one corner) | 0 | 0 | — | — | met | CI-18, `logic` |
| `route_violations`, worse of `rx_lane` and `rx_ctrl` | 0 | 0 | — | — | met | CI-18, `flow` |
| `slow_setup_slack`, 5 % derate, worse block | ≥ 0 ns | 0.068 | — | — | met | CI-18, `flow` |
| `slow_hold_slack`, 5 % derate, worse block | ≥ 0 ns | 0.075 | — | — | met | CI-18, `flow` |
| `fast_setup_slack`, 5 % derate, worse block | ≥ 0 ns | 0.139 | — | — | met | CI-18, `flow` |
| `fast_hold_slack`, 5 % derate, worse block | ≥ 0 ns | 0.059 | — | — | met | CI-18, `flow` |
| `ring_dnl`, drawn ring alone, 64 nodes (ring configuration) | ≤ 0.5 LSB | 0.335 | 0.356 | 0.328 | met | CI-18, `ring` of `signoff/ring.toml` |

The logic rows and the flow rows run at one corner, because the logic bench simulates logic only and
the flow times its own slow and fast Liberty corners. `pi_mux_select` is the project's own row, aimed
at wiring slips in `pi_mux` (the fault `mux_row_swap` reruns it, not the `pi` bench): the 64 ring
nodes held at 64 distinct DC levels, one operating point a code, each code's outp-side and outn-side
levels decoded to the nearest node (within 0.034 / 0.040 / 0.029 mV at tt / ss / ff) and the signs of
outp − outn and ck − ckb; 1.7 / 1.9 / 5.4 CPU-s. The PRBS row compares at least one whole PRBS7
pattern through pads and channel, with the lane at lane 0's trained codes. The model's eye is the
narrower at every corner (model − lane −0.0149 / −0.0073 / −0.0318 UI), so it bounds the lane.

### Other measured figures (not rows)

The `model` bench prints these, the `lane` bench compares, and the `pi` bench sweeps (CI-18).

| Figure | tt | ss | ff |
|---|---|---|---|
| Receiver power, whole lane (mW) | 14.6 | 11.4 | 19.1 |
| Eye width: lane / model (UI) | 0.779 / 0.764 | 0.716 / 0.709 | 0.831 / 0.799 |
| Sampling-phase margin at the trained code: lane / model (ps) | 184 / 177 | 143 / 147 | 201 / 188 |
| Timing budget left each side of the sampling point, model (ps) | 137 | 97 | 155 |
| ck against ckb duty error, model (ps) | 0.8 | 8.4 | 0.3 |
| PI INL of the measured codes, model (LSB) | 0.26 | 0.64 | 0.25 |
| DAC lock code, model | 78 | 48 | 101 |
| Line half-period delay at DAC code 0 / 127 (ps) | 304 / 625 | 393 / 657 | 236 / 570 |
| Line delay step at the lock code, model (ps) | 3.69 | 2.89 | 3.48 |
| Slicer aperture / clk->q at 10 mV / kickback at the pad (ps, ps, mV) | 9 / 128 / 15.2 | 21 / 168 / 11.4 | 3 / 100 / 19.8 |
| Ring common mode (V) / tap and mid-segment swing (V pp), lane's clock deck | 1.49 / 0.399, 0.377 | 1.42 / 0.318, 0.298 | 1.56 / 0.473, 0.447 |
| Delay-cell output swing, differential (V pp) | 0.71 | 0.61 | 0.79 |
| Demux shift hold slack, least (ps) | 74.7 | 97.7 | 57.2 |
| `pi` bench: DAC code the locked DLL is swept at | 77 | 47 | 99 |
| `pi` bench: rising-edge span error of the line / largest tap duty error, nominal (ps) | −9.1 / 0.8 | −8.4 / 0.5 | −9.1 / 0.7 |

The model assumes a slicer offset sigma of 6 mV and a clock random jitter of 1.5 ps rms. Both are the
architecture's allocations, because no block run gives them yet (pending). The lane at ss with four
other PRBS7 and aggressor patterns gave 0 errors in 128 bits each, eye 0.794-0.797 UI ("Lane patterns
at ss", recorded on commit c2dc5a8 with the ring then a schematic). Block benches at the crossed corners
of process, supply, temperature and passives are recorded in "Crossed corners".

### Open items

Every goal, budget and part not met or not built stands in `signoff/pending` with its figure, the run
that made it, its reason and its attempts, and CI prints that list. The causes and the attempts are
also in "Design failures".

## 8. Block characterisation

Each leaf block has its own bench (`signoff sim signoff/lane.toml BENCH --corner CORNER`). The
figures below come from design runs of those benches, named beside each table as the block's design
notes recorded them. They are not CI figures and were not rerun for this page, except where a row
says so. Sections 7 and 9 give the blocks' figures inside the lane.

### bias_dac

The R-2R ladder uses identical res_high_po units (R about 8 kΩ), and each 2R leg is driven by an
inverter of its bit. Ra to vdd and Rb to vss squeeze the ladder's output into the span the corners
need, vctl = 0.282·V_ladder + 0.427·vdd. The output resistance is about 2.3 kΩ, and a 4 pF MOS
capacitor on vctl sets a settling time constant of about 9 ns.

| Figure (`b_biasdac`, runs build/h-bias/fin_biasdac_<corner>) | tt | ss | ff |
|---|---|---|---|
| Monotonic | yes | yes | yes |
| Least step (mV) | 3.09 | 2.97 | 3.28 |
| Mean step (mV) | 3.96 | 3.76 | 4.16 |
| MSB step (LSB) | 0.78 | 0.79 | 0.79 |
| 63 -> 64 step left 10 ns after it | 0.6 % | — | — |

With the four-cell line on vctl (`b_dline`, runs build/h-bias/fin_dline_tt, fin2_dline_ss and
fin_dline_ff):

| Figure | tt | ss | ff |
|---|---|---|---|
| Line delay at code 0, range rule ≤ 425 ps at ss (ps) | — | 414.5 | — |
| Line delay at code 127, range rule ≥ 575 ps at ff (ps) | — | — | 585.8 |
| Delay step at the lock (ps a code) | 3.72 | 2.82 | 3.82 |
| Largest delay step at any code (ps a code) | 3.72 | 3.02 | 4.11 |
| vctl ripple at the lock (mV pp) | 0.97 | 0.60 | 1.49 |
| vctl ripple at code 64 (mV pp) | — | — | 8.8 |

The largest step at ff falls at codes 84-88, away from the lock at codes 96-100. At code 64 the ff
line runs 92 ps a stage, so the four cells' 2 GHz currents on vctl no longer cancel.

### bias_gen

| Figure (`b_biasgen`, vbn loaded by 100 unit gates, runs build/h-bias/fin_biasgen_<corner>) | tt | ss | ff |
|---|---|---|---|
| Unit current at 0.5 V drain (µA) | 48.98 | 39.60 | 61.11 |
| vbn (V) | 0.957 | 0.942 | 0.969 |
| vbn 5 ns after the supply ramp starts, from its final value | +2.0 % | −0.6 % | −1.1 % |
| vbn 8 ns after the supply ramp starts, from its final value | +0.4 % | −0.4 % | +0.1 % |
| Supply current (mA) | 0.37 | 0.30 | 0.47 |

The unit current follows vdd/R_load, with the poly's +17 % / −16 % spread at ss / ff, while the swing
I·R_load holds. At ss and ff it is −21 % and +22 % from the 50 µA unit, inside that unit's ±25 %.

### cml_dcell

The bench runs four cells in a chain and measures the second. Each output carries 30 fF for a
`pi_ring` buffer input plus 10 fF of wiring, and vbn comes from `bias_gen`. Swings are single-ended,
peak to peak.

| Figure (`b_dcell`, runs build/h-bias/fin_dcell_<corner>) | tt | ss | ff |
|---|---|---|---|
| Output swing at vctl = 1.0 V·vdd/1.8 (V) | 0.41 | 0.31 | 0.48 |
| Output swing at the vctl step nearest 125 ps a stage (V) | 0.41 | 0.37 | 0.43 |
| Supply current a cell (mA) | 0.80 | 0.64 | 1.01 |

A run of the same bench at tt on the current netlist (`signoff sim signoff/lane.toml b_dcell
--corner tt --out build/style_dcell`) gave 0.406 V of swing at vctl = 1.0 V and 0.803 mA a cell. Its
delay fell at every vctl step from 0.70 to 1.40 V, by 2.65 ps at the least step.

### clk_div

| Figure (`b_clkdiv`) | tt |
|---|---|
| clk4 rise after a ck rise (ns) | about 0.36 |
| clk4b after clk4 (ps) | 407 |

clk4b is clk4 retimed on ckb, so it follows clk4 by about the 500 ps from ck to ckb. It comes
earlier at tt because the ckb buffer drives one flop and the ck buffer four.

### clk_wdiv

Section 2.2 gives the common clocks' timing from CI. The block's own bench (`b_wdiv`, 50 fF on each
output, ideal ck and ckb with 50 ps edges, runs build/h-wdiv/CORNER) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| ck rise to clk250 / clk250q / clk125 rise (ps) | 389 / 390 / 389 | 506 / 506 / 505 | 313 / 314 / 313 |
| clk250q after clk250 (ps) | 1000.7-1000.9 over the corners | | |
| clk125 rise against clk250 rise (ps) | 0.0 | 0.0 | 0.0 |
| Duty | 49.9-50.4 % over the corners | | |
| First clk250 rise after rstb rises | third ck edge | | |
| Supply current at 1 GHz (µA) | 196-211 over the corners | | |

clk250q is counted from the ck edge after clk250's. The 0.0 ps between clk125 and clk250 holds for
identical flops, loads and buffers, and leaves out mismatch and wiring. ck and ckb were ideal
complements in these runs. While both are high or both low the flops' gates overlap, which is
harmless while the overlap stays well below the ~200 ps after a ck edge before any counter input
moves. Larger overlaps were not simulated.

### demux14

The shift register takes the slicer's held decision on the slicer's own clock edge, so its capture
window must close before the slicer's q moves. In the lane, demux E shifts on ck and loads on clk4b,
and demux O shifts on ckb and loads on clk4, each load 0.67-0.90 ns after its own shift edge.

| Figure (`b_demux`, all devices with junction areas) | tt | ss | ff |
|---|---|---|---|
| Shift capture window after clk (ps, 4 ps steps) | +2..22 | −2..26 | +2..22 |
| Slicer clk->q with full-swing data (ps; run not named in the block's notes) | 74 | 95 | 59 |
| Shift hold slack against that clk->q (ps) | 52 | 69 | 37 |
| Load setup slack, least (ps) | ≥ 532 | ≥ 532 | ≥ 532 |
| Load hold slack, least (ps) | ≥ 321 | ≥ 321 | ≥ 321 |
| ld rise to q (ps) | 192 | 255 | 151 |

With `clk_div`'s retiming flop fed from a, clk4 comes 25 ps later and demux O's load hold slack is
340 ps at tt (`b_demux`). The even and odd bits keep their order at every corner.

### cml2cmos

By design it drives 40 fF on each of ck and ckb from `pi_mux`'s output (common mode vdd − 0.32..0.35 V,
0.40-0.50 V pp differential at ss and tt), and draws a 150 µA tail, two 75 µA legs into the mirror
diodes cA and cB, two 2:1 copies into a and b (150 µA each at the crossing) and a 50 µA reference,
plus the inverters' C·V·f. The 2:1 copies and the tail (were 1:1 and 100 µA) let a and b slew fast
enough at ss that an input offset comes out as 1.6 times its duty error, not 2.5 (design failures,
Interpolator). Its current in the lane is in section 9.

### pi_mux

Two levels of pass gates (level 1 W=0.6, level 2 W=0.6) route ring nodes n(c) and n(c + 32) into a
shared W=2 pair at 50 µA a side into 7.3 kΩ loads (tail 100 µA), DC gain 2.9 / 2.6 / 3.1 at tt / ss /
ff, its output common mode vdd − 0.32..0.35 V. The swing it gives `cml2cmos` (the `pi` bench's
`c2c_input_vpp_min`, one period a code at its read place) and 10 mV at the pair's gate against the ck
to ckb spacing (design review M2; design runs of the swing branch, nominal):

| Corner | cml2cmos input, least / largest (V pp) | Before (W=2 pair at 150 µA, 2.5 kΩ) | Mux tail Vds − Vdsat (V) |
|---|---|---|---|
| tt | 0.683 / 0.761 | 0.411 / 0.461 | 0.32 |
| ss | 0.432 / 0.482 | 0.261 / 0.292 | 0.22 |
| ff | 0.973 / 1.071 | 0.575 / 0.643 | 0.43 |
| ss, 1.71 V, −40 °C | 0.578 / 0.648 | 0.365 / 0.414 | 0.28 |

Runs /work/runs/swing_c3_pi and swing_c3_pi_sscold (before: swing_base_pi, swing_base_pi_sscold). 10
mV at the pair's gate moves the spacing 44-48 ps at ss, 55-62 before (design decks). Over the 30 seeds
at tt the pi rows hold (DNL 0.690, INL 1.548 LSB at worst; run swing_c3_pi30); the whole lane at tt
meets its rows with 7.11 pJ/bit (design run /work/runs/m_swing_lane_tt, 7.32 before).

### rx_pad and vref_path

`rx_pad`'s CDM series resistor is about 1.2 kΩ (res_high_po W=2.85 L=9.5). `vref_path` copies its
series path (the resistor, the two secondary clamps and 5 fF of wire) from vref to both slicers'
inm, so each slicer sees the same source impedance on both inputs and its kickback is common mode
(design review R3).

| Figure (`b_pad`, design run pad4) | tt | ss | ff |
|---|---|---|---|
| CDM resistor (Ω) | 1225 | 1447 | 1024 |
| Pad capacitance at mid-level (fF) | 195.8 | 205.3 | 185.6 |
| in node alone (fF) | 11.4 | 12.2 | 10.6 |
| in node with both slicers (in reset) and vref_path (fF) | 29.9 | 30.9 | 29.2 |

### slicer

The input pair and the latch's nmos are low-Vt (pair W=12 L=0.2): the inputs sit at vdd/2, where a
standard-Vt pair barely conducts at ss, 1.71 V, −40 °C (design review R11). The tail is
standard-Vt. Both slicers' inm take vref through `vref_path`.

| Figure (`b_slicer`, design runs slicer_final and slicer_sscold2) | tt | ss | ff | ss, 1.71 V, −40 °C |
|---|---|---|---|---|
| clk->q at 10 mV, rise / fall (ps) | 123 / 127 | 162 / 174 | 96 / 94 | 165 / 174 |
| clk->q at 400 mV, rise / fall (ps) | 80 / 99 | 102 / 141 | 64 / 70 | 101 / 147 |
| Aperture, full swing (ps) | 9 | 21 | 3 | 24 |
| Kickback at the pad (mV pp) | 15.0 | 11.4 | 19.6 | 11.9 |
| Offset through rx_pad, both slicers firing, even / odd (mV) | +1.5 / +1.25 | +1.0 / +1.0 | +1.5 / +1.75 | +1.0 / +1.0 |
| Kick at din at the other slicer's instant, single-ended / differential (mV) | 23.9 / 1.63 | 25.9 / 1.50 | 19.9 / 1.20 | — / 1.58 |
| Hysteresis, ideal source / through rx_pad (mV) | 2.5 / 9 | 1.5 / 11 | 5.5 / 10 | — |
| Supply current (µA) | 119 | 116 | 123 | 103 |

Before the balanced inputs the trip point through the pad was +20…+45 mV (design review R3).

### clk_rx

Stage 1 takes the rail-to-rail pair straight on an NMOS pair (tail 6 units, 0.3 mA); stage 2 is built
as a `cml_dcell` with its varactors held at vdd/2, so the line's input has a delay stage's edges.
Stage 1's tail is starved at the crossing (design review R7, pending `review_R7`).

| Figure (`b_clkrx`, runs build/h-bias/fin_clkrx_<corner>, as the block's notes recorded them) | tt | ss | ff |
|---|---|---|---|
| Output swing (V) | 0.42 | 0.35 | 0.49 |
| Duty error, 100 ps input edges (ps) | 0.57 | 0.39 | 0.67 |
| Delay, input to output crossing (ps) | 147 | 168 | 126 |
| Output duty error with 10.5 ps of duty error in the input (ps) | 12.5 | 12.0 | 12.2 |

| Stage 1 at its gates' crossing (`b_clkrx`, runs /work/runs/s7/clkrx_old (tt), b_clkrx_ssff (ss, ff)) | tt | ss | ff |
|---|---|---|---|
| Tail Vds / Vdsat (V) | 0.183 / 0.250 | 0.204 / 0.291 | 0.174 / 0.210 |
| Tail current at the crossing (µA) | 227 | 185 | 291 |
| Tail Vds with the far end's supply at 0.95 / 1.05 of vdd (V) | 0.157 / 0.212 | 0.177 / 0.234 | 0.146 / 0.205 |
| Delay, input to output crossing (ps) | 146.5 | 167.9 | 126.0 |

A variant with compensated dividers to vdd at stage 1's gates held the tail in saturation at every
corner (margin 0.112-0.271 V, 0.090 V with the far end's supply 5 % low) but was taken back out:
under mismatch the line's taps then carried up to 61 mV of DC offset (Design failures, "Clock path
and DLL").

### dll_pd

Two identical CML-to-CMOS converters (NMOS pair into a PMOS mirror, PMOS common source, inverter)
race into an arbiter of two cross-coupled NAND2, and a latch takes the result while both are high.
The input pairs sit in triode at the crossing (design review R6, pending `review_R6`).

| Figure (`b_dllpd`, runs /work/runs/s7/dllpd_old (tt) and b_dllpd_ssff (ss, ff): a `clk_rx` and four `cml_dcell` drive it, the line's vctl bisected to the flip) | tt | ss | ff |
|---|---|---|---|
| Flip on the line's own edges (ps) | +6.78 | +10.89 | −1.08 |
| Offset on ideal edges (ps) | −0.54 | −0.60 | −0.47 |
| Least pair Vds − Vdsat at the crossing (V) | −0.091 | −0.097 | −0.082 |
| Tail Vds / Vdsat (V) | 0.546 / 0.255 | 0.502 / 0.293 | 0.597 / 0.217 |
| Line's vctl at the flip (V) | 0.975 | 1.042 | 0.932 |

A variant with low-Vt mirror loads and a 2.9 kΩ output clamp held the pairs in saturation at every
corner but stuck under mismatch (Design failures, "Clock path and DLL").

### tap_dcb

Between the delay line's taps and `pi_ring`'s buffers. Each tap reaches its buffer's gate through a
150 fF MIM capacitor, and each gate is held by 9.3 kΩ to its own tap pair's common mode (two 110 kΩ
res_xhigh_po from the taps). τ is about 1.75 ns, a corner near 90 MHz. A fifth channel on the line
input l0 is a dummy, so that `dll_pd` sees matched loads. About 0.8 of the tap swing reaches the
gate, and each tap sees about a 13 kΩ AC load. Wire loads are estimated (6 fF a tap, 4 fF a gate):
the block is not drawn.

| Figure (`pi` bench, nominal at each corner and 30 seeds at tt, CI) | tt | ss | ff |
|---|---|---|---|
| Residual DC at the buffer inputs at the read, largest (mV) | 0.099 (0.232 over 30 seeds) | 0.311 | 0.027 |
| Ring node-to-complement swing, least of 32 pairs (V pp) | 0.331 | 0.256 | 0.404 |
| Lock half-period error (ps) | −6.31 (−52.8..+82.2 over 30 seeds) | −3.13 | −8.52 |
| DNL / INL (LSB) | 0.338 / 0.537 (0.595 / 1.54 over 30 seeds) | 0.619 / 0.739 | 0.283 / 0.415 |
| Ring-to-tap sigma ratio over 30 seeds (tap / ring mean square, ps²) | 0.511 (77.4 / 20.2) | — | — |

### pi_ring

| Figure (drawn ring, ideal 0.4 V taps, bench `ring` of `signoff/ring.toml`, `make ring`) | tt | ss | ff |
|---|---|---|---|
| Ring common mode (V) | 1.49 | 1.42 | 1.56 |
| Mid-segment / tap-node swing (V pp) | 0.46 / 0.49 | 0.40 / 0.43 | 0.51 / 0.54 |
| Current (mA) | 1.00 | 0.80 | 1.25 |
| Ring-only DNL / INL (LSB) | 0.35 / 0.55 | 0.38 / 0.61 | 0.34 / 0.49 |

Node capacitance from the drawn wiring (Magic, C only): 4.8 / 5.7 / 6.2 fF (least / mean / most) at
the 56 nodes between taps plus 1.6 fF of poly, and 12.6-19.4 fF at the 8 taps; r·C_node is about
0.9 ps between taps.

### pi_sel

Built and benched, not in the lane yet (pending `review_R8`). Two registers on ck's rise: A samples
the code, and B takes A only while the code still equals A, so a half-changed code never reaches
`pi_mux`. `b_pisel` steps 7↔8, 31↔32 and 63↔0 with the select bits 200 ps apart, through `pi_mux`,
`cml2cmos` and `clk_div`.

| Figure (`b_pisel`, design runs f_b_pisel*) | tt | ss | ff | ss, 1.71 V, −40 °C |
|---|---|---|---|---|
| Shortest ck high / low (ps) | 438.8 / 490.1 | 271.6 / 503.1 | 500.9 / 399.4 | 296.2 / 478.3 |
| clk4 periods slipped | 0 of 13 | 6 of 13 | 0 of 13 | 6 of 13 |
| Code to pi_mux switching, after ck's rise (ps) | 303 | 407 | 227 | 397 |
| Latency, code change to new ck (ns) | 1.89 | 2.11 | 1.71 | 2.09 |

## 9. Energy by block

The whole lane draws 14.25 mW at tt, 7.13 pJ/bit, from every IP supply over the whole PRBS record
(`lane` bench, CI). The lane bench reads one 0 V ammeter a block group on the supply, placed in
`spice/lane.spice` at the level `lane`. None sits inside `lane_line`, where they slowed the simulator
("Design failures", "Lane integration"). The split inside the forwarded-clock path (`lane_line`)
therefore comes from one design run of the `lane` bench at tt with an ammeter on each of its blocks,
not from CI. Those ammeters were in `lane_line` from commit bab6edb until commit 45dd0d3 took them out,
and that run had the same trained codes and figures as the CI run of commit 7a22531. The plan is the
architecture's ("Link budget at 2 Gb/s"), at 0.9 pJ/bit a mA (1.8 V, 500 ps).

| Block | Plan (tt) | Measured (tt), pJ/bit (mA) | Run |
|---|---|---|---|
| forwarded-clock path `lane_line`, whole | 8 mA | 5.930 (6.59) | CI |
| of which `clk_rx` | 2 mA | 1.017 (1.13) | design run |
| of which delay line (`cml_dcell` ×4) and `dll_pd` | 4 mA + part of 1 mA | 3.378 (3.75) | design run |
| of which `bias_gen` and `bias_dac` | part of 1 mA | 0.636 (0.71) | design run |
| of which `pi_ring` (its four buffers) | 1 mA | 0.899 (1.00) | design run |
| of which the two forwarded-clock pads | — | 0.000 | design run |
| `pi_mux` | 2 mA with `cml2cmos` | 0.303 (0.34) | CI |
| `cml2cmos` | (above) | 0.489 (0.54) | CI |
| two slicers | 1.5 mA with the demuxes and divider | 0.176 (0.20) | CI |
| two `demux14` and `clk_div` | (above) | 0.229 (0.25) | CI |
| data pad (`rx_pad`) | — | 0.000 | CI |
| total | ≤ 11 pJ/bit (12.5 mA) | 7.127 (7.92); the groups add up to it within 1e-5 % | CI |

`clk_wdiv` (one for 16 lanes, not in the lane's figure) draws 204 / 196 / 211 µA at tt / ss / ff with
50 fF on each output (block bench `b_wdiv`, the design runs of section 2.2). That is 0.37 mW at tt, or
0.011 pJ/bit for each of the 16 lanes.

## 10. Plots

| Plot | What | Made by |
|---|---|---|
| [channel loss](plots/channel_loss.png) | the 10 mm ladder's S21 and far-end crosstalk, 0-6 GHz, 50 Ω ports (ngspice .ac) | `make channel` (channel/fit.py) |
| [eye at tt](plots/eye_tt.png) | eye at the slicer input at tt, aggressor switching, width 0.833 UI | `lane` bench at tt, CI (`make lane` draws it alike) |
| [PI DNL and INL](plots/pi_dnl_inl.png) | DNL and INL against code, tt nominal, 30 mismatch seeds, ss and ff nominal | `pi` bench, CI (`make pi-plot`) |
| [training trace](plots/training_tt.png) | lane 0's DAC and PI codes against word clocks through lock, scan and verify. The plot counts from the bench's write of CTRL.start and marks `trained` rising at 2986; TTIME read 2983 in the same run | `lane` bench at tt, CI (benches/plot_training.py) |
| [ring layout](plots/pi_ring_layout.png) | the drawn `pi_ring`: four rows of 16 units, buffers between the halves | layout/plot_layout.py from the Magic layout |
| [eye at ss](plots/eye_ss.png) | eye at the slicer input at ss, aggressor switching | `lane` bench at ss, CI (`make plots`) |
| [margin scan against PI code](plots/margin_scan.png) | the model's sampling-phase margin and budgeted margin against the 64 codes at tt, ss and ff, the trained code marked | `lane` bench's measure.json at each corner, CI run of commit d962da6 (`make plots`) |
| [routed lane logic](plots/rx_lane_routed.png) | `rx_lane` after detailed routing: cells, clock trees, the pins on its edges | `make flow-plot` (flow/plot_routed.py) from the GDS of a design run of `make flow` on commit 1361276 |

## 11. Pair mode: two bits on one clock path

The pair is the specification's first later mode. One clock path (forwarded-clock pads, `clk_rx`,
delay line, `dll_pd`, DAC, bias, `tap_dcb`, ring) serves two data bits. Each bit has its own pad,
slicers, demultiplexers, `clk_div`, `pi_mux` and `cml2cmos`, so it keeps its own PI code and deskew.
In `spice/lane.spice`, `pair` is one `lane_line`, one `pair_mux` (both bits' muxes on every ring
node, each into its own `cml2cmos`; bit a on select bus sa0..sa5, bit b on sb0..sb5) and two
`pair_bit`s (a bit's data path). The `pair_pi` bench runs `pair_mux` itself, so a slip in the
pair's mux wiring reaches it.

The logic's pair setting is `rx_top` with `BITS_PER_PATH` = 2: 18 bit-lanes on 9 clock paths (16 bits
and the spare pair). Path p carries bit-lanes 2p and 2p+1, each with its own `deskew` and PI code;
the path's DAC code comes from its first bit-lane's `dll_ctrl`. The clock path is the unit of lock,
retrain and repair (design review D3): a one-bit retrain leaves its path's DLL running while the
partner is in service, a DLL range failure answers on both bits, and repair maps the spare pair in
(section 12). The training scans a pair's two bits at once (pending `pair_scan_order`).

For the pair, `pi_mux`'s load on its selected member is a third of the earlier mux's: level-1 pass
gates W=0.6 and level-2 W=0.6 (were 2 and 4), the shared pair W=2 at 50 µA a side into 7.3 kΩ loads (was W=4, 2 kΩ; section 8, pi_mux);
`cml2cmos` has a 150 µA tail with 2:1 copies into its nodes a and b, which keeps the clock's duty
error at ss where it was (design failures, Interpolator). The single lane uses the same mux and
converter. b_mux at tt (design run bmux_tt_a1 of the clock helper; the earlier mux's figures from run
bmux_base of the mux helper): 5.5 fF on each member node (17.3 with the earlier mux), 11.6 fF on n(c)
(37.1), 0.503 V pp out (0.635).

`signoff/pair.toml` (limits locked in `signoff/pair.limits.toml`) is run by `make test` beside the
lane's configuration, on 2 of CI's 8 cores; `make pair` runs it alone. Figures from CI-18, the CI
run of commit a6ae8b6. Every pair row was met; the run ended in `SIGNOFF FAIL pair` only because the
pending row of the fault `pair_mux_adjacent`, a listed miss before, had nothing under it: that fault
is now caught (below), and the row is gone. `make pair` on a clean clone of the commit that removes it (f544afd) ended in
`SIGNOFF OPEN pair`, exit 0, after 1266 s on 8 cores: its one open item is the listed miss
`pair_select_crossed`, since caught by the row `pair_mux_select` (below). The 8-core run of commit
e72d3d4 (`.ci/run` on a clean clone) ended in `SIGNOFF PASS pair`: every pair row met, `ck_spacing_pvt`
included, and the four pair faults caught by `pair_mux_select` in 3.2 CPU-min.

| Row (pair) | Limit | tt | ss | ff |
|---|---|---|---|---|
| `prbs_errors`, both bits (`prbs_bits`, the fewer) | 0 (≥ 127) | 0 (136) | 0 (128) | 0 (136) |
| `eye_width`, the narrower bit | ≥ 0.55 UI | 0.777 | 0.713 | 0.830 |
| `energy`, clock path and both data paths over two bits (tt) | ≤ 35 pJ/bit (stretch 4.5) | 4.37 | (3.43) | (5.64) |
| `train_time`, 16 bits on 8 clock paths and the spare pair, RTL on the model | ≤ 4096 word clocks | 2985 | 2985 | 2985 |
| `pi_dnl_pvt`, second bit's mux swept, first parked at code 7 | ≤ 1 LSB | 0.378 | 0.500 | 0.313 |
| `pi_inl_pvt`, same | ≤ 3 LSB | 0.487 | 0.649 | 0.411 |
| `pi_monotonic_pvt`, same | 1 | 1 | 1 | 1 |
| `pair_mux_select` (project's row, design run clean_pair, not in CI-18): both bits' muxes at DC, 128 steps with the bits at different codes, wrong reads of 256 | 0 reads | 0 | 0 | 0 |

| Other figures (CI-18) | tt | ss | ff |
|---|---|---|---|
| Trained DAC code / PI code bit a / bit b | 78 / 5 / 5 | 48 / 27 / 27 | 101 / 14 / 14 |
| First bit's phase move over the second's 64 codes, peak to peak (LSB; plan ≤ 0.25) | 0.221 | 0.315 | 0.239 |
| Ring swing with both muxes (V pp) | 0.352-0.388 | 0.275-0.304 | 0.421-0.467 |
| Drawn ring's DNL with two whole muxes at codes 7 and 39 / with one (LSB; `ring` bench) | 0.397 / 0.335 | 0.420 / 0.356 | 0.387 / 0.328 |
| Bit 0: model eye / margin error (%) | 1.67 / 0.46 | 0.70 / 12.06 | 3.79 / 4.63 |
| Pair deck / whole bench CPU (s) | 727 / 1131 | 739 / 1144 | 915 / 1368 |
| `pair_pi` CPU (s; budget 180) | 274 | 240 | 350 |

Energy at tt by block group, over two bits (pJ/bit): clock path 2.954, `pi_mux` 0.299, `cml2cmos`
0.705, slicers 0.187, demultiplexers and divider 0.229, pads about 0. The clock path is most of it,
as with one bit (7.32 pJ/bit a bit there).

The pair's two bits run the same trace model and the measured pair has no skew between them, so they
train to the same PI code; the pair bench runs each at its own trained code. Planted faults of the
pair (`signoff/pair.toml`) are wiring slips, and each reruns the short bench `pair_select` (row
`pair_mux_select`): `pair_mux` alone at DC, an operating point a step with bit b at code c + 23 while
bit a is at c and then the other way round, each bit's outp-side and outn-side levels decoded to the
nearest ring node. Wrong reads at tt / ss / ff in design runs of each patch (`signoff sim` in a copy
with the patch applied; design failures, "Sign-off CPU"):

| Fault | Wrong reads (of 256) | In CI-18, rerunning `pair_pi` |
|---|---|---|
| Ring nodes n26 and n29 crossed in a level-1 row of `pi_mux` (`pair_mux_nodes`) | 16 / 16 / 16 | non-monotonic at the three corners |
| Nodes n28 and n29 crossed (`pair_mux_adjacent`) | 16 / 16 / 16 | non-monotonic by a small margin: smallest step −0.013 / −0.008 / −0.013 LSB |
| Bit b's select bits 3 and 4 crossed in `pair_mux` (`pair_select_bits`) | 64 / 64 / 64 | non-monotonic at the three corners |
| The two bits' select buses crossed (`pair_select_crossed`) | 256 / 256 / 256 | a listed miss: `pair_pi`'s read stopped when bit b's clock stood still |

`pair_select` costs 8.5 / 7.1 / 25.0 CPU-s at tt / ss / ff (at ff, −40 °C, every operating point
needs source stepping), against `pair_pi`'s 274 / 240 / 350 in CI-18.

Open (pending): the bits of a pair are scanned at once, not one after the other (`pair_scan_order`);
the partner's move at ss (`pair_cross_move`); the pair deck's CPU (`pair_deck_cpu`; `pair_pi` met its
3 CPU-min a corner in the 8-core run of commit 81a84a2, 158.1-166.6 CPU-s).

## 12. Lane repair

Seventeen hardened lanes carry sixteen bits (eight clock paths and a spare pair in the pair setting).
Training takes the first unit that fails out of service and maps the spare into its place (sections
2.3, 4 and 5: STEP_OUT, the repair mux, REPAIR and LPAGE, CTRL bit 6); the good lanes go on with the
step and are not retrained. Failure kinds that take a unit out: DLL range failure at code 0 or 127,
a stuck lane (checked in the clear step), no passing PI code, errors at the trained code; a second
failure in the same training ends it in its own failure code.

| Figure | Value | Run |
|---|---|---|
| `logic`: every lane failed in turn, every kind (cases `repair_a`, `repair_b`, `pairrange`, `nocode`, `zeroscan`), words through the map compared | 0 failures of 537 checks in both settings (`repair_a` 27 and `repair_b` 26 checks, 158 CPU-s of the bench's 354) | CI-18, `logic` |
| `latency` through the repair mux, worst over 64 codes, 4 divider states and 16 word offsets | 50.99 / 51.41 / 50.67 UI at tt / ss / ff (limit 64) | CI-18, `latency` |
| `flow`: `rx_ctrl` at 17 lanes (148 pins) and `rx_lane` (111) hardened, worse block | 0 route violations; slack at slow setup / hold, fast setup / hold 0.068 / 0.075 / 0.139 / 0.059 ns (`rx_lane`, 2455 cells), `rx_ctrl` (1647 cells) 0.345 / 0.314 / 1.408 / 0.117 | CI-18, `flow` |
| The 17-lane assembly (`make flow-top`, outside CI): route violations, cells; setup at slow, hold at fast | 0, 44321; −0.263 ns, −0.071 ns (pending `flow_top_timing`) | design run build/flow-top2 of the repair helper |

## 13. How to reproduce

The [README](../README.md) ("Set-up and use") lists the tools the project needs and its two commands. `make lane` runs
the whole lane at typical, trained by the logic on the model. `make test` runs what CI runs and ends
with `signoff run` on the ring's, the lane's and the pair's configurations and the pending list. This page ran nothing itself, and
every figure is copied from the run named with it.
