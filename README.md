# pulseringlane

pulseringlane is the receive side of a die-to-die link between chiplets on an organic package, built
in SKY130 at transistor level for 1.8 V ± 5 % and -40..105 °C. Each lane takes one NRZ data bit at
2 Gb/s against a 1 GHz forwarded clock sampled on both edges. Sixteen lanes deliver 16-bit words at
125 MHz, and latency comes first.

Each lane samples with its own clock. A DLL locks a four-stage CML delay line to half the clock
period, and a ring of 64 res_high_po units averages the line's eight phases and interpolates them
into 64 codes of 15.6 ps. The ring is the one drawn block (`layout/pi_ring.tcl`), and every bench
simulates its extraction. The other blocks are hand-written SPICE. The tree holds one lane in
transistors, a data bit with its whole clock path, and the common clocks of the sixteen lanes. The
receive logic for sixteen lanes is SystemVerilog. In sign-off it trains on a peak-distortion model of
the lane, whose parameters come from block simulations at the same corner. The
[datasheet](doc/datasheet.md) is what a user of the IP reads.

## Block diagram

```
 far end (bench)             package (bench)                  receiver (IP, spice/)
 tx_drv 50 ohm  --> pkg_trace victim  ---> rx_pad --+--> slicer E (ck)  --> demux14 E (shift ck,  load clk4b) --\
 tx_drv aggr.   --> pkg_trace aggressor -> rx_pad   |    vref = vdd/2 (bench divider) --> vref_path --> both slicers' inm  +-> q0..q7
                                        (neighbour) +--> slicer O (ckb) --> demux14 O (shift ckb, load clk4)  --/   o0 e0 o1 e1 o2 e2 o3 e3
 tx_drv clk+/-  --> pkg_trace pair ----> rx_pad x2 --> clk_rx --> cml_dcell x4 (vctl) --+--> dll_pd --> late
                                                                       ^                 |
                                                bias_gen (vbn)    bias_dac <- code b6..b0  |
                                                 taps t0..t3 (45 deg apart) --> tap_dcb (DC block) --> pi_ring (4 buffers, 64-unit ring; drawn)
                                                 64 nodes --> pi_mux <- code s5..s0 --> cml2cmos --> ck, ckb --> slicers, clk_div
                                                 clk_div: ck / 4 --> clk4 (= clk250_lane), clk4b (retimed on ckb)
 common (one for 16 lanes): forwarded clock --> cml2cmos --> clk_wdiv --> clk250 (/4), clk250q (/4, 90 deg), clk125 (/8)
```

`spice/lane.spice` connects the fourteen leaf blocks of a lane (one file each in `spice/`, behavioural views in
`spice/beh/`) and writes down the order of the eight bits a group delivers. The logic (`rtl/`,
SystemVerilog) takes sixteen such lanes:

```
 rx_top = 16 x rx_lane + rx_ctrl + the OR of the lanes' read data
 rx_lane (hardened once): q0..q7 + clk250_lane --> retime_2to1 (capture edge from a clk250q sample, 2:1, bit-slip, word register) --> rx_word, rx_valid
                          late --> dll_ctrl (walk-up, lock, loss of lock, range failure) --> dac_code    prbs7_chk (16-bit, all-zero word = error)
                          deskew (64-code scan, largest window mod 32, centre) --> pi_code              status registers, read bus
 rx_ctrl (hardened once): train_seq (CLEAR -> LOCK -> SCAN -> ALIGN -> SERVE; lanes named, time-outs, failure codes), regs
                          --> step, tsel, controls, read lane and address to every lane;  <-- sts (3 bits a lane), read data
 common clocks clk250, clk250q (90 deg), clk125 from clk_wdiv
```

## Results

The last whole CI run is of commit 626adc6 (`.ci/run` on a clean clone with an empty HOME, issue
"Offsets out of the ring, the slicer balanced, the model a bound, and the clock path's headroom"). It
did not pass: the drawn ring's configuration ended in `SIGNOFF PASS ring`, but at ss the `model` and
`lane` benches stopped in their new crossing-shift deck (a clocked crossing just after the deck's
window start, whose unclocked twin fell just before it), so the rows of those two benches at ss have
no figure, and the run was stopped in its faults stage after about 63 minutes. Commit d90c1a5 fixes
the deck; the `model` bench at ss then ran through it (design run /work/runs/s7/fix/model_ss2). The CI
run of commit d90c1a5 was started at the end of the session and is not read here. Only `SIGNOFF PASS`
is signed off, so the lane is not signed off. Figures below are from the CI run of commit 626adc6
("CI-15"); the planted faults and the CI budget table are still those of the CI run of commit 2b78f87
(an earlier design: no DC block, the unbalanced slicer), since CI-15 stopped in its faults stage.

Every row, budget and part not met or not built stands in `signoff/pending` with its figure, its
reason and its attempts, and CI prints that list.

| Row (specification) | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| Error-free PRBS7, errors (bits compared) | 0 (≥ 127) | 0 (136) | not run in CI-15 | 0 (136) | met at tt and ff, extracted ring (CI-15) |
| Eye width at the slicer input, aggressor at the model's worst skew | ≥ 0.55 UI | 0.777 | not run in CI-15 | 0.831 | met at tt and ff (CI-15) |
| Receiver energy (tt only) | ≤ 35 pJ/bit | 7.12 | — | (9.29) | met (CI-15) |
| DLL lock and deskew of 16 lanes, RTL on the model, largest of three lane draws | ≤ 4096 word clocks | 2983 | not run in CI-15 (2982, design run model_ss2) | 2983 | met at tt and ff (CI-15; the plan's figure is pending, `train_time_plan`) |
| Model against transistors: eye width (signed, model − lane, printed) | ≤ 20 % | 1.66 (−0.0129 UI) | 1.36 (−0.0098 UI; CI run of d90c1a5, its lane bench at ss) | 3.87 (−0.0321 UI) | met at tt and ff (CI-15) |
| Model against transistors: sampling-phase margin | ≤ 20 % | 0.40 | not run in CI-15 | 6.00 | met at tt and ff (CI-15) |
| Logic bench failures / checks, reset unknowns | 0 / ≥ 1, 0 | 0 / 270, 0 | — | — | met (logic only, one corner; CI-15) |
| Interpolator DNL, 30 mismatch seeds at tt (largest) | ≤ 1 LSB | 0.595 | — | — | met (CI-15) |
| Interpolator INL, 30 seeds (largest) | ≤ 3 LSB | 1.54 | — | — | met (CI-15) |
| Interpolator INL, stretch (printed, gates nothing) | ≤ 1.5 LSB | 1.54 | — | — | missed by seed 15 alone (CI-15) |
| Interpolator monotonic, 30 seeds | 1 | 1 (all 30) | — | — | met (CI-15) |
| Interpolator DNL / INL / monotonic at each corner, nominal | ≤ 1 LSB, ≤ 3 LSB, 1 | 0.338 / 0.537 / 1 | 0.619 / 0.739 / 1 | 0.283 / 0.415 / 1 | met (CI-15) |
| Ring-to-tap phase-error sigma ratio, 30 seeds (goal) | ≤ 0.6 | 0.511 | — | — | met with `tap_dcb` (CI-15; tap 77.4, ring 20.2 ps²) |
| Drawn ring alone: DNL of its 64 nodes (ring configuration) | ≤ 0.5 LSB | 0.354 | 0.379 | 0.343 | met, extracted (CI-15) |
| Latency, first bit at the pad to the word register, worst over 64 codes, 4 divider states and 16 word offsets | ≤ 64 UI | 51.10 | 51.56 | 50.75 | met (CI-15; the plan's figure is pending, `latency_plan`) |
| Flow, worse of `rx_lane` and `rx_ctrl`: route violations; setup and hold slack at the slow and fast Liberty corners with a 5 % derate (ns) | 0; ≥ 0 | 0; 0.050 and 0.082 slow, 0.134 and 0.061 fast | — | — | met (one run of the flow, its own two corners) |

The lane runs at the DAC and PI codes that the real logic found. The `model` and `lane` benches
measure the blocks at the corner, the model writes its tables, `rx_top` trains 16 lanes on them in
Icarus, and the transistor lane then runs at lane 0's trained codes. The `pi` bench locks the line by
its own phase detector and steps all 64 codes (30 mismatch seeds at tt, nominal at each corner). The
`latency` bench joins the transistor clock and data paths with `retime_2to1` in Icarus over every
code, and it does not train. The `flow` bench hardens `rx_lane` and `rx_ctrl` through the stock
OpenROAD flow and times each at the slow and fast Liberty corners; the 16-lane assembly (`make
flow-top`) is recorded outside CI and misses timing by small amounts (datasheet, "Hardened blocks";
pending `flow_top_timing`). In
every run of `signoff/lane.toml`, `pi_ring` is its capacitance extraction (Magic) and the other twelve
blocks are their schematics, so signoff's own table calls the rows "on the schematic".

In the CI run of commit 2b78f87 all four planted faults were caught, the lane's three in 694 s (all four patches still apply to the tree; CI-15 stopped before its faults were judged):

| Fault | Configuration | Caught by |
|---|---|---|
| The DAC's span resistor with a slipped decimal point (`tests/faults/dac_span_decimal.patch`) | lane | every corner's training ends in the DLL's range failure, `train_time` 8192 |
| A PRBS7 checker blind to all-zero words (`tests/faults/chk_zero_blind.patch`) | lane | `logic_failures` 1 |
| Two member lines crossed in one of `pi_mux`'s level-1 rows (`tests/faults/mux_row_swap.patch`) | lane | `pi_dnl_pvt` 1.06-1.09 LSB at the three corners |
| A metal strap across one ring unit (`tests/faults/ring_unit_short.patch`) | ring | LVS finds ports n4 and n5 shorted |

The datasheet carries the pins, registers, training, latency chain, the other measured figures and
the plots.

### CI budget

Each bench's CPU time in the CI run of commit 2b78f87 as `benches/cpu_table.py` printed it (CI-15's, higher with this issue's decks, stand in `signoff/pending`) (the simulator and flow runs of the
bench), and the tests from pytest's own timing. Budgets are the architecture's and the issues'.

| Item | Corners × samples | CPU-min measured | Budget |
|---|---|---|---|
| `lane` | tt, ss, ff | 11.9 + 12.8 + 18.9 = 43.6 | 3 × 6 (over: pending `lane_bench_cpu`) |
| `model` | tt, ss, ff | 5.2 + 5.5 + 7.9 = 18.6 | 3 × 3 (over: pending `model_bench_cpu`) |
| `pi` | tt × 30 seeds, tt, ss, ff | 33 runs of 287.1-396.1 CPU-s, 184.5 in all | 33 × 3 (over: pending `pi_bench_cpu`) |
| `latency` | tt, ss, ff | 6.6 + 6.5 + 6.8 = 19.9 | 3 × 4 (over: pending `latency_bench_cpu`) |
| `logic` | one | 3.00 (180.1 CPU-s) | 3 (over by 0.1 s: pending `logic_bench_cpu`) |
| `flow` | one (its own slow and fast corners) | 17.0 (11.4 min wall, the two blocks side by side) | 20 |
| `ring` (`signoff/ring.toml`) | tt, ss, ff | in its 40 s wall (DRC, LVS, extraction and the three ring runs) | 3 × 2 |
| faults `dac_span_decimal` (reruns `model`), `mux_row_swap` (reruns `pi` at three corners), `chk_zero_blind` (reruns `logic`), `ring_unit_short` (LVS) | 3 corners, 3 corners, one, — | not split by signoff: 694 s of wall time for the lane's three | — |
| own tests (pytest, incl. Yosys synthesis of the logic) | — | 94.9 s wall in pytest's own timing, 144 tests (CPU not taken) | — |
| **sum of the benches** | | **43.6 + 18.6 + 184.5 + 19.9 + 3.0 + 17.0 = 286.6** | ≤ 240 |

The whole run took 3378 s of wall time against CI's aim of 30 minutes (pending `ci_wall`). The
benches' 286.6 CPU-min need at least 36 minutes on 8 cores before the faults' 12 minutes. Nothing was
cut in this issue: the flow bench that the flat logic could not finish now runs in 17 CPU-min. What
stays over is the transistor benches, `pi` most of all (two thirds of the CPU). Their decks have not
changed since commit 79bb7b6, whose CI ran the 33 `pi` runs in 128.8-250.7 CPU-s each and the whole
in 1988 s; on this machine one nominal `pi` run alone took 372 CPU-s (a design run of commit
0aa1e1b). The decks run about 1.5 times slower here than in that run, and their budgets stand
pending with today's figures.

## Set-up and use

The project needs these tools:

- ngspice, Icarus Verilog, and Yosys with its built-in read_slang
- Magic and Netgen for the drawn ring, its DRC, LVS and extraction
- KLayout for signoff's DRC deck and the routed block's plot
- OpenROAD with the stock flow under `$FLOW_HOME` for the logic's flow
- Python 3 with numpy, matplotlib and pytest
- the SKY130 kit under `$PDK_ROOT`
- **`signoff`**, the machine's sign-off command, which judges every row of the specification
  (`signoff help`).

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine (`.ci/run` installs the Python packages
and calls the second):

    make lane     # the whole lane at typical, trained by the logic on the model: PRBS7 errors, eye,
                  # energy, model comparison; writes doc/plots/eye_tt.png and training_tt.png
    make test     # what CI runs: generated files rebuilt, own tests, signoff run on signoff/ring.toml
                  # and signoff/lane.toml (the ring's layout drawn first), the pending list

While designing, run one bench at one corner, for example
`signoff sim signoff/lane.toml lane --corner tt`. The other benches are `model`, `pi`, `latency`,
`logic` and the block benches `b_NAME` listed in `signoff/lane.toml`, and `pi` with `--samples 0`
runs the nominal case alone. `make layout` draws the ring into `build/layout/pi_ring.gds`, which those
benches extract, and `make ring` signs it off alone. `make flow` runs the logic's flow alone (both
blocks), `make flow-plot` draws the routed lane, and `make flow-top` takes the 16-lane assembly
through the flow and times it flat (recorded, not in CI: 48 CPU-min and 25 minutes on 3
threads in its run 7 on commit 430810a). `make plots` and `make pi-plot` draw the datasheet's plots
from the last `make test`. Two recorded sweeps run outside CI: `make lane-patterns` (the lane at ss
with four other patterns) and `make crossed` (every block bench at the crossed corners of
`benches/crossed.toml`).

## Tree

| Folder | What |
|---|---|
| `spice/` | the twelve leaf blocks of a lane and the common-clock block `clk_wdiv`, each with the reasons for its sizes beside its devices; `lane.spice` connects a lane's blocks; `beh/` behavioural views used while designing |
| `rtl/` | the receive logic for 16 lanes: `rx_top` (16 `rx_lane` and `rx_ctrl`); `rx_lane` (`retime_2to1`, `prbs7_chk`, `dll_ctrl`, `deskew`, the lane's status registers); `rx_ctrl` (`train_seq`, `regs`); `rx_pkg` (steps, word marker, failure codes); `sources.f`, the file list |
| `tb/` | the Icarus bench of the logic (`rx_tb.sv`, the per-lane analog stand-in reading the model's tables, the far end's word marker and PRBS7); `train.py` trains 16 lanes for the `model` bench; `latency_tb.sv`, the latency bench's harness around `retime_2to1` |
| `model/` | the peak-distortion model: eye against sampling phase from pulse and crosstalk responses, voltage and timing budgets, DLL delay against code, sampling-phase margin, the logic bench's tables, the ring's phase averaging (`model/README.md`) |
| `benches/` | `lane.py` (benches `model` and `lane`) and its decks `lane_*.cir`; `pi.py` (bench `pi`); `latency.py` (bench `latency`); `flow.py` (bench `flow`); `ring.sp` (bench `ring` of `signoff/ring.toml`); `logic.py` (bench `logic`); block benches `*_tb.spice` (`b_*`); `crossed.toml`; plots; `parts/` far-end driver and reference divider; `gen/` generators of two block decks |
| `flow/` | the logic's stock OpenROAD flow: `constraint.sdc` (the shared budgets: clocks, status bus, the lane's own pins, 5 % derate); `rx_lane/` and `rx_ctrl/` (each block's config and SDC, bench `flow`); `common.mk`, `route.tcl` (pin access once), `post_cts.tcl` (the lane's trees balanced, clk250q's lead); `sta_corner.tcl` (each Liberty corner timed alone); the 16-lane assembly of `make flow-top`: `config.mk`, `rx_top.sdc`, `top_grid.tcl` (the lanes' grid), `top_macros.tcl`, `top_io.tcl`, `extract.tcl`; `plot_routed.py` |
| `layout/` | `pi_ring.tcl` (the drawn ring, Magic) and `plot_layout.py` (its plot); the GDS is built, not committed |
| `channel/` | `fit.py` and the generated 10 mm coupled RLGC ladder `pkg_trace.spice` |
| `signoff/` | `lane.toml` (cells, benches, faults) and `ring.toml` (the drawn ring: layout, bench, fault), the locked `lane.limits.toml`, `ring.limits.toml` and `pair.limits.toml` (the pair mode's rows, not built yet), `pending` |
| `doc/` | `datasheet.md` (what a user of the IP reads), `design_review.rst` (the review table: every finding, its fix and the run that covers it), `failures.md`, `lane-patterns.md`, `crossed-corners.md`, `plots/` |
| `tests/` | own tests (pytest): channel, lane-bench glue, latency-bench arithmetic, the flow bench's report reader, devices' junction geometry and mult, model (and the ring's averaging and lane draws), Yosys synthesis of the logic; `cases/` (the model's tt measurement and the three lane draws' tables generated from it, the 30 pi seeds' ck and ckb phase deviations with the command that recorded them, the transistor lane's recorded groups), `faults/` (the planted faults) |
