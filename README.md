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
SystemVerilog) takes sixteen such lanes and a spare (or, in the pair setting, eight clock paths of two
bits and a spare pair):

```
 rx_top = 17 x rx_lane (16 + spare) + rx_ctrl + repair_mux (words by output position) + the OR of the lanes' read data
 rx_lane (hardened once): q0..q7 + clk250_lane --> retime_2to1 (capture edge from a clk250q sample, 2:1, bit-slip, word register) --> rx_word, rx_valid
                          late --> dll_ctrl (walk-up, lock, loss of lock, range failure) --> dac_code    prbs7_chk (16-bit, all-zero word = error)
                          deskew (64-code scan, largest window mod 32, centre) --> pi_code              status registers, read bus
 rx_ctrl (hardened once): train_seq (CLEAR -> LOCK -> SCAN -> ALIGN -> SERVE; lanes named, time-outs, failure codes,
                          the first failed unit taken out: STEP_OUT), regs (REPAIR: the map and why)
                          --> step, tsel, controls, read lane and address to every lane;  <-- sts (3 bits a lane), read data
 repair_mux: rx_word/rx_valid position i <- lane i, or lane i+1 from the failed unit up (a thermometer mask, one 2:1 level)
 common clocks clk250, clk250q (90 deg), clk125 from clk_wdiv
```

## Results

The last whole CI run is of commit 26ed9b6 ("CI-16": `.ci/run` on a clean clone with an empty HOME,
4929 s of wall time, exit 0), the tree with issue 16's lighter `pi_mux` (a third of its load on
the ring, for the pair mode). It ended in `SIGNOFF PASS ring` and `SIGNOFF PASS lane`: every row of the specification holds at its corners, the goal `ring_sigma_ratio` is met (0.451), and the four planted faults were caught. Only `SIGNOFF PASS` is signed off. Figures below are from
that run. The lighter mux left every row met but took timing budget at ss: the model's duty error
there is 46.1 ps (15.0 with the earlier mux in CI-15, the CI run of commit 8ebbeef) and 42 ps of
timing budget is left each side of the sampling point (87 before; pending `mux_ss_clock`).

Every row, budget and part not met or not built stands in `signoff/pending` with its figure, its
reason and its attempts, and CI prints that list.

| Row (specification) | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| Error-free PRBS7, errors (bits compared) | 0 (≥ 127) | 0 (136) | 0 (128) | 0 (136) | met, extracted ring |
| Eye width at the slicer input, aggressor at the model's worst skew | ≥ 0.55 UI | 0.779 | 0.717 | 0.831 | met |
| Receiver energy (tt only) | ≤ 35 pJ/bit | 7.12 | — | (9.29) | met |
| DLL lock and deskew of 16 lanes, RTL on the model, largest of three lane draws | ≤ 4096 word clocks | 2983 | 2983 | 2983 | met (the plan's figure is pending, `train_time_plan`) |
| Model against transistors: eye width (signed, model − lane, printed) | ≤ 20 % | 1.85 (−0.0144 UI) | 1.13 (−0.0081 UI) | 3.88 (−0.0323 UI) | met; the model's eye is the narrower at every corner |
| Model against transistors: sampling-phase margin | ≤ 20 % | 3.78 | 5.11 | 4.72 | met |
| Logic bench failures / checks, reset unknowns | 0 / ≥ 1, 0 | 0 / 270, 0 | — | — | met (logic only, one corner) |
| Interpolator DNL, 30 mismatch seeds at tt (largest) | ≤ 1 LSB | 0.782 | — | — | met |
| Interpolator INL, 30 seeds (largest) | ≤ 3 LSB | 1.64 | — | — | met |
| Interpolator INL, stretch (printed, gates nothing) | ≤ 1.5 LSB | 1.64 | — | — | missed by seed 15 alone |
| Interpolator monotonic, 30 seeds | 1 | 1 (all 30) | — | — | met |
| Interpolator DNL / INL / monotonic at each corner, nominal | ≤ 1 LSB, ≤ 3 LSB, 1 | 0.346 / 0.490 / 1 | 0.737 / 0.760 / 1 | 0.251 / 0.386 / 1 | met |
| Ring-to-tap phase-error sigma ratio, 30 seeds (goal) | ≤ 0.6 | 0.451 | — | — | met (tap 77.2, ring 15.7 ps²) |
| Drawn ring alone: DNL of its 64 nodes (ring configuration; printed beside it, with two whole muxes: 0.387 / 0.411 / 0.379) | ≤ 0.5 LSB | 0.335 | 0.356 | 0.328 | met, extracted |
| Latency, first bit at the pad to the word register, worst over 64 codes, 4 divider states and 16 word offsets | ≤ 64 UI | 51.10 | 51.56 | 50.75 | met (the plan's figure is pending, `latency_plan`) |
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

In CI-16 all four planted faults were caught, the lane's three in 829 s of wall time (`mux_row_swap` with the lighter mux: `pi_dnl_pvt` 1.085 / 1.210 / 1.104 LSB at tt / ss / ff in a design run, /work/runs/s8/mrs):

| Fault | Configuration | Caught by |
|---|---|---|
| The DAC's span resistor with a slipped decimal point (`tests/faults/dac_span_decimal.patch`) | lane | every corner's training ends in the DLL's range failure, `train_time` 8192 |
| A PRBS7 checker blind to all-zero words (`tests/faults/chk_zero_blind.patch`) | lane | `logic_failures` 1 |
| Two member lines crossed in one of `pi_mux`'s level-1 rows (`tests/faults/mux_row_swap.patch`) | lane | `pi_dnl_pvt` above 1 LSB at the three corners |
| A metal strap across one ring unit (`tests/faults/ring_unit_short.patch`) | ring | LVS finds ports n4 and n5 shorted |

The datasheet carries the pins, registers, training, latency chain, the other measured figures and
the plots.

### CI budget

Each bench's CPU time in CI-16 as `benches/cpu_table.py` printed it (the simulator and flow runs of
the bench), and the tests from pytest's own timing. Budgets are the architecture's and the issues'.
The pair mode's benches are not in CI yet (datasheet, "Pair mode": `pair` 1462 / 1719 / 1927 and
`pair_pi` 462 / 436 / 501 CPU-s at tt / ss / ff in design runs).

| Item | Corners × samples | CPU-min measured | Budget |
|---|---|---|---|
| `lane` | tt, ss, ff | 20.7 + 20.7 + 26.1 = 67.6 | 3 × 6 (over: pending `lane_bench_cpu`) |
| `model` | tt, ss, ff | 10.1 + 9.8 + 11.7 = 31.6 | 3 × 3 (over: pending `model_bench_cpu`) |
| `pi` | tt × 30 seeds, tt, ss, ff | 33 runs of 411.2-508.9 CPU-s, 252.1 in all | 33 × 3 (over: pending `pi_bench_cpu`) |
| `latency` | tt, ss, ff | 8.5 + 8.1 + 9.1 = 25.7 | 3 × 4 (over: pending `latency_bench_cpu`) |
| `logic` | one | 3.11 (186.7 CPU-s) | 3 (over: pending `logic_bench_cpu`) |
| `flow` | one (its own slow and fast corners) | 18.0 | 20 |
| `ring` (`signoff/ring.toml`) | tt, ss, ff | in its ring run (DRC, LVS, extraction and the three ring runs with the two-mux copy) | 3 × 2 |
| faults `dac_span_decimal` (reruns `model`), `mux_row_swap` (reruns `pi` at three corners), `chk_zero_blind` (reruns `logic`), `ring_unit_short` (LVS) | 3 corners, 3 corners, one, — | not split by signoff: 829 s of wall time for the lane's three | — |
| own tests (pytest, incl. Yosys synthesis of the logic) | — | 133.43 s wall in pytest's own timing, 175 tests (CPU not taken) | — |
| **sum of the benches** | | **67.6 + 31.6 + 252.1 + 25.7 + 3.1 + 18.0 = 398.1** | ≤ 240 |

The whole run took 4929 s of wall time against CI's aim of 30 minutes (pending `ci_wall`): the
benches' 398.1 CPU-min need at least 50 minutes on 8 cores. `pi` is 63 % of the CPU: its sweep is
206.5 ns of the whole clock path at a 10 ps largest step. A 20 ps step saves about 30 % of a run but
moves the line's half-period by about 1.2 ps, while 5 ps and 10 ps agree within 0.4 ps and 0.01 LSB
of DNL and INL (design runs /work/runs/s8/ts5p, ts10p, ts20p on one seed), so the step stays at
10 ps. In the CI run of commit d2e58f8 the last nine `pi` seeds and its nominal corners passed the
bench's 10-minute time-out on a full machine; the time-out is now 25 minutes (design failures,
"Interpolator").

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
    make test     # what CI runs: generated files rebuilt, own tests, signoff run on signoff/ring.toml,
                  # then on signoff/lane.toml and signoff/pair.toml side by side on 6 and 2 cores
                  # (the ring's layout drawn first), the pending list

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

The pair mode (two data bits on one clock path, datasheet "Pair mode") has its own configuration,
`signoff/pair.toml` with the locked `signoff/pair.limits.toml`, and benches `pair` and `pair_pi`;
`make test` runs it beside the lane's, and `make pair` alone. Its training runs the logic's pair
setting (`rx_top`'s `BITS_PER_PATH` = 2, `tb/train.py --pair`).

## Tree

| Folder | What |
|---|---|
| `spice/` | the twelve leaf blocks of a lane and the common-clock block `clk_wdiv`, each with the reasons for its sizes beside its devices; `lane.spice` connects a lane's blocks; `beh/` behavioural views used while designing |
| `rtl/` | the receive logic for 16 lanes and a spare: `rx_top` (17 `rx_lane`, `rx_ctrl` and `repair_mux`; `BITS_PER_PATH` 2 for the pair setting); `rx_lane` (`retime_2to1`, `prbs7_chk`, `dll_ctrl`, `deskew`, the lane's status registers); `rx_ctrl` (`train_seq`, `regs`); `rx_pkg` (steps, word marker, failure codes); `sources.f`, the file list |
| `tb/` | the Icarus bench of the logic (`rx_tb.sv`, the per-lane analog stand-in reading the model's tables, the far end's word marker and PRBS7); `train.py` trains 16 lanes for the `model` bench; `latency_tb.sv`, the latency bench's harness around `retime_2to1` and `repair_mux` |
| `model/` | the peak-distortion model: eye against sampling phase from pulse and crosstalk responses, voltage and timing budgets, DLL delay against code, sampling-phase margin, the logic bench's tables, the ring's phase averaging (`model/README.md`) |
| `benches/` | `lane.py` (benches `model` and `lane`) and its decks `lane_*.cir`; `pair.py` and `pair_full.cir` (bench `pair`), `pair_pi.py` (bench `pair_pi`); `pi.py` (bench `pi`); `latency.py` (bench `latency`); `flow.py` (bench `flow`); `ring.sp` (bench `ring` of `signoff/ring.toml`); `logic.py` (bench `logic`); block benches `*_tb.spice` (`b_*`); `crossed.toml`; plots; `parts/` far-end driver and reference divider; `gen/` generators of two block decks |
| `flow/` | the logic's stock OpenROAD flow: `constraint.sdc` (the shared budgets: clocks, status bus, the lane's own pins, 5 % derate); `rx_lane/` and `rx_ctrl/` (each block's config and SDC, bench `flow`); `common.mk`, `route.tcl` (pin access once), `post_cts.tcl` (the lane's trees balanced, clk250q's lead); `sta_corner.tcl` (each Liberty corner timed alone); the 16-lane assembly of `make flow-top`: `config.mk`, `rx_top.sdc`, `top_grid.tcl` (the lanes' grid), `top_macros.tcl`, `top_io.tcl`, `extract.tcl`; `plot_routed.py` |
| `layout/` | `pi_ring.tcl` (the drawn ring, Magic) and `plot_layout.py` (its plot); the GDS is built, not committed |
| `channel/` | `fit.py` and the generated 10 mm coupled RLGC ladder `pkg_trace.spice` |
| `signoff/` | `lane.toml` (cells, benches, faults), `ring.toml` (the drawn ring: layout, bench, fault) and `pair.toml` (pair mode: benches `pair`, `pair_pi`, faults), the locked `lane.limits.toml`, `ring.limits.toml` and `pair.limits.toml`, `pending` |
| `doc/` | `datasheet.md` (what a user of the IP reads), `design_review.rst` (the review table: every finding, its fix and the run that covers it), `failures.md`, `lane-patterns.md`, `crossed-corners.md`, `plots/` |
| `tests/` | own tests (pytest): channel, lane-bench glue, latency-bench arithmetic, the flow bench's report reader, devices' junction geometry and mult, model (and the ring's averaging and lane draws), Yosys synthesis of the logic; `cases/` (the model's tt measurement and the three lane draws' tables generated from it, the 30 pi seeds' ck and ckb phase deviations with the command that recorded them, the transistor lane's recorded groups), `faults/` (the planted faults) |
