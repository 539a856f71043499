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

The last whole CI run is of commit a6ae8b6 ("CI-18": `.ci/run` on a clean clone with an empty HOME,
4312 s of wall time), the tree of issue 16: the pair mode's circuits and configuration, seventeen
lanes with repair, and `pi_mux` with a third of its earlier load on the ring (its shared pair W=2,
`cml2cmos` with a 150 µA tail). It ended in `SIGNOFF PASS ring` and `SIGNOFF PASS lane`: every row
of the specification holds at its corners, the goal `ring_sigma_ratio` is met (0.454), and the ring's
and the lane's four planted faults were caught. The pair's configuration met all its rows, but its
run ended in `SIGNOFF FAIL pair` and CI in exit 2: the fault `pair_mux_adjacent`, a listed miss
before, is now caught, so its pending row had nothing under it, and signoff fails a stale row. The
row is removed (commit f544afd); `make pair` on a clean clone of that commit ended in
`SIGNOFF OPEN pair`, exit 0, after 1266 s on 8 cores: its one open item is the listed miss
`pair_select_crossed`. Only `SIGNOFF PASS` is signed off. Figures below are from CI-18, except the
rows `pi_mux_select` and `pair_mux_select` and the faults that now rerun them: a short DC bench
(`benches/mux_select.py`) reads which ring node each code routes, and `pair_select_crossed` is caught.

The 8-core run of commit 81a84a2 (`.ci/run` on a clean clone, empty HOME; issue "Sign-off within 200
CPU-minutes") ended in `SIGNOFF PASS ring`, `SIGNOFF PASS pair` (every pair row met, the four pair
faults caught) and `SIGNOFF OPEN lane`: every lane row met, the flow's included, the lane's three
faults caught, and only the locked row `ck_spacing` open in `signoff/pending` (14.0-112.3 ps over the
30 samples, no duty-cycle corrector yet). `ck_spacing_pvt` is met on nominal devices at every corner.
It took 1589 s and 167.8 CPU-min (README, "CI budget").

Every row, budget and part not met or not built stands in `signoff/pending` with its figure, its
reason and its attempts, and CI prints that list.

| Row (specification) | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| Error-free PRBS7, errors (bits compared) | 0 (≥ 127) | 0 (136) | 0 (128) | 0 (136) | met, extracted ring |
| Eye width at the slicer input, aggressor at the model's worst skew | ≥ 0.55 UI | 0.779 | 0.716 | 0.831 | met |
| Receiver energy (tt only) | ≤ 35 pJ/bit | 7.32 | — | (9.54) | met |
| DLL lock and deskew of 16 lanes and the spare, RTL on the model, largest of three lane draws | ≤ 4096 word clocks | 2985 | 2985 | 2985 | met (the plan's figure is pending, `train_time_plan`) |
| Model against transistors: eye width (signed, model − lane, printed) | ≤ 20 % | 1.92 (−0.0149 UI) | 1.01 (−0.0073 UI) | 3.83 (−0.0318 UI) | met; the model's eye is the narrower at every corner |
| Model against transistors: sampling-phase margin | ≤ 20 % | 3.91 | 2.86 | 5.41 | met |
| Logic bench failures / checks, reset unknowns | 0 / ≥ 1, 0 | 0 / 537, 0 | — | — | met (logic only, one corner; both settings) |
| Interpolator DNL, 30 mismatch seeds at tt (largest) | ≤ 1 LSB | 0.808 | — | — | met |
| Interpolator INL, 30 seeds (largest) | ≤ 3 LSB | 1.57 | — | — | met |
| Interpolator INL, stretch (printed, gates nothing) | ≤ 1.5 LSB | 1.57 | — | — | missed by seed 15 alone |
| Interpolator monotonic, 30 seeds | 1 | 1 (all 30) | — | — | met |
| Interpolator DNL / INL / monotonic at each corner, nominal | ≤ 1 LSB, ≤ 3 LSB, 1 | 0.330 / 0.507 / 1 | 0.478 / 0.712 / 1 | 0.275 / 0.428 / 1 | met |
| Ring-to-tap phase-error sigma ratio, 30 seeds (goal) | ≤ 0.6 | 0.454 | — | — | met (tap 77.3, ring 15.9 ps²) |
| Drawn ring alone: DNL of its 64 nodes (ring configuration; printed beside it, with two whole muxes: 0.397 / 0.420 / 0.387) | ≤ 0.5 LSB | 0.335 | 0.356 | 0.328 | met, extracted |
| Latency, first bit at the pad to the word register through the repair mux, worst over 64 codes, 4 divider states and 16 word offsets | ≤ 64 UI | 50.99 | 51.41 | 50.67 | met (the plan's figure is pending, `latency_plan`) |
| Flow, worse of `rx_lane` and `rx_ctrl` (17 lanes): route violations; setup and hold slack at the slow and fast Liberty corners with a 5 % derate (ns) | 0; ≥ 0 | 0; 0.068 and 0.075 slow, 0.139 and 0.059 fast | — | — | met (one run of the flow, its own two corners) |
| Pair mode: PRBS7 errors of both bits (bits, the fewer) | 0 (≥ 127) | 0 (136) | 0 (128) | 0 (136) | met |
| Pair mode: eye width, the narrower bit | ≥ 0.55 UI | 0.777 | 0.713 | 0.830 | met |
| Pair mode: energy over two bits (tt only; stretch 4.5) | ≤ 35 pJ/bit | 4.37 | (3.43) | (5.64) | met, stretch met |
| Pair mode: training, 16 bits on 8 clock paths and the spare pair | ≤ 4096 word clocks | 2985 | 2985 | 2985 | met |
| Pair mode: second bit's interpolator DNL / INL / monotonic, first bit parked at code 7 | ≤ 1 LSB, ≤ 3 LSB, 1 | 0.378 / 0.487 / 1 | 0.500 / 0.649 / 1 | 0.313 / 0.411 / 1 | met |
| Mux select (project's row `pi_mux_select`): `pi_mux` at DC, codes routing a wrong ring node or giving a wrong output sign, of 64 | 0 | 0 | 0 | 0 | met (8-core run of commit 81a84a2) |
| Pair mode: mux select (project's row `pair_mux_select`), both bits at different codes, wrong reads of 256 | 0 | 0 | 0 | 0 | met (8-core run of commit 81a84a2) |
| DLL lock range on the model (project's row `dll_lock_range`): the measured line shifted by −8, 0, +8 mean DAC steps, lines without lock (lock codes) | 0 | 0 (84, 78, 73) | 0 (54, 48, 42) | 0 (107, 101, 96) | met (8-core run of commit 81a84a2) |

The lane runs at the DAC and PI codes that the real logic found. The `model` and `lane` benches
measure the blocks at the corner, the model writes its tables, `rx_top` trains 16 lanes and the
spare on them in Icarus, and the transistor lane then runs at lane 0's trained codes. The `pi` bench
locks the line by its own phase detector and steps all 64 codes (30 mismatch seeds at tt, nominal at
each corner). The `latency` bench joins the transistor clock and data paths with `retime_2to1` and
`repair_mux` in Icarus over every code, and it does not train. The `flow` bench hardens `rx_lane`
and `rx_ctrl` through the stock OpenROAD flow and times each at the slow and fast Liberty corners;
the 17-lane assembly (`make flow-top`) is recorded outside CI and misses timing by small amounts
(datasheet, "Hardened blocks"; pending `flow_top_timing`). The pair's benches do the same for two bits
on one clock path: `pair` trains 16 bits on 8 clock paths and runs the two-bit transistor lane,
`pair_pi` sweeps the second bit's mux with the first one parked (datasheet, "Pair mode"). In every
run of `signoff/lane.toml` and `signoff/pair.toml`, `pi_ring` is its capacitance extraction (Magic)
and the other blocks are their schematics, so signoff's own table calls the rows "on the schematic".

Planted faults. The first three as caught in CI-18; the five wiring slips of `pi_mux`'s rows and
`pair_mux`'s select buses rerun the short select benches since, and their figures (wrong codes or
reads at tt / ss / ff) are from `signoff sim` of the bench in a copy with the patch applied (design
failures, "Sign-off CPU"); the clean tree reads 0 at each corner.

| Fault | Configuration | Caught by |
|---|---|---|
| The DAC's span resistor with a slipped decimal point (`tests/faults/dac_span_decimal.patch`) | lane | every corner's training ends in the DLL's range failure, `train_time` 8192 |
| A PRBS7 checker blind to all-zero words (`tests/faults/chk_zero_blind.patch`) | lane | `logic_failures` 1 (case `zeroscan`: the lane stuck once the scan has started ends in code 7, not 4) |
| A metal strap across one ring unit (`tests/faults/ring_unit_short.patch`) | ring | LVS finds ports n4 and n5 shorted |
| Two member lines crossed in one of `pi_mux`'s level-1 rows (`tests/faults/mux_row_swap.patch`) | lane | `pi_mux_select` 4 / 4 / 4 wrong codes (28, 30, 60, 62); in CI-18, rerunning `pi`: `pi_dnl_pvt` 1.044-1.132 LSB |
| Ring nodes n26 and n29 crossed in a level-1 row of `pi_mux` (`tests/faults/pair_mux_nodes.patch`) | pair | `pair_mux_select` 16 / 16 / 16 wrong reads (codes 26, 29, 58, 61 of both bits, both passes); in CI-18, rerunning `pair_pi`: non-monotonic |
| Bit b's select bits 3 and 4 crossed in `pair_mux` (`tests/faults/pair_select_bits.patch`) | pair | `pair_mux_select` 64 / 64 / 64 (bit b's codes 8-23 and 40-55, both passes); in CI-18: non-monotonic |
| Ring nodes n28 and n29 crossed (`tests/faults/pair_mux_adjacent.patch`) | pair | `pair_mux_select` 16 / 16 / 16 (codes 28, 29, 60, 61); in CI-18: non-monotonic by a small margin (smallest step −0.013 / −0.008 / −0.013 LSB) |
| The two bits' select buses crossed in `pair_mux` (`tests/faults/pair_select_crossed.patch`) | pair | `pair_mux_select` 256 / 256 / 256, every read; in CI-18 a listed miss (`pair_pi` stopped under it) |

The datasheet carries the pins, registers, training, latency chain, the other measured figures and
the plots.

### CI budget

`make test` draws the ring and rebuilds the generated files, then runs side by side the own tests,
the ring's configuration (1 core) and the lane's and the pair's configurations on the cores nproc
gives, split by their measured CPU (the pair's 3 of 8, the lane's the other 5 and one more, since the
ring's run and the tests hold theirs only for the first minutes; below 4 cores the lane's and then the
pair's, each on every core). Every bench runs one simulator at a time (`BENCH_JOBS=1`), so that
signoff's count of cores is the count of processes. The block measurements of a corner are made once
in a `make test` and shared by the lane, model and pair benches (`benches/blocks.py`,
`measure_blocks`), and the DAC-span fault reruns the short `dll` bench. CI ends with the CPU table of
`benches/cpu_table.py`: every bench run's own CPU as it printed it, each fault's reruns, and each
part's total from `/usr/bin/time`.

The 8-core run of commit 81a84a2 (`.ci/run` on a clean clone with an empty HOME: `SIGNOFF PASS ring`,
`SIGNOFF PASS pair`, `SIGNOFF OPEN lane` with only the pending `ck_spacing` open), summed a bench by
`python3 benches/cpu_table.py build --markdown`; 1589 s of wall time in all:

| Configuration | Bench or fault | Runs | CPU-min |
|---|---|---|---|
| ring | ring (DRC, LVS, extraction: rest) | 3 | 1.5 (0.2) |
| lane | lane (measures the blocks for lane, model and pair) | 3 | 30.9 |
| lane | pi (30 seeds at tt, tt, ss, ff) | 33 | 63.9 (105.3-144.9 CPU-s a run) |
| lane | model (the blocks shared) | 3 | 1.1 |
| lane | latency | 3 | 8.7 |
| lane | logic | 1 | 3.0 |
| lane | flow | 1 | 7.5 |
| lane | dll | 3 | 2.6 |
| lane | mux_select | 3 | 0.2 |
| lane | fault dac_span_decimal (reruns `dll`) | 3 | 2.3 |
| lane | fault chk_zero_blind (reruns `logic`) | 1 | 2.9 |
| lane | fault mux_row_swap (reruns `mux_select`) | 3 | 0.2 |
| lane | rest (signoff, extraction) | | 0.5 |
| pair | pair (the blocks shared; the pair deck 515.2 / 502.6 / 664.4 CPU-s) | 3 | 29.0 |
| pair | pair_pi | 3 | 8.1 |
| pair | pair_select | 3 | 0.8 |
| pair | faults pair_mux_adjacent, pair_mux_nodes, pair_select_bits, pair_select_crossed (each reruns `pair_select`) | 4 × 3 | 0.6-0.7 each |
| pair | rest | | 0.3 |
| build, tests | generated files and layout; pytest with Yosys | | 0.2, 1.4 |
| **sum** | | | **167.8** (limit 200) |

Wall time: the ring's run 108 s on 1 core, the lane's 1578 s on 6 (its faults 173 s), the pair's 1370 s
on 3, the tests 71 s. On two cores (`taskset -c 0,1 bash .ci/run` on a clean clone of the same commit, empty
HOME, with three helpers' design runs on cores 2-7 beside it): 4823 s (80.4 min) in all, 156.7 CPU-min;
the tests 133 s and the ring's run 184 s beside the lane's run, 3479 s on 2 cores (`SIGNOFF OPEN lane`,
only `ck_spacing` open), then the pair's, 1333 s (`SIGNOFF PASS pair`). CPU times on this machine move with the host's load: the same lane deck took
135 CPU-s alone at one hour and 404 at another (design failures, "Sign-off CPU").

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
    make test     # what CI runs: generated files rebuilt and the ring's layout drawn, then side by
                  # side the own tests and signoff run on signoff/ring.toml, signoff/lane.toml and
                  # signoff/pair.toml (the lane's and the pair's on the cores nproc gives, split by
                  # their measured CPU; below 4 cores one after the other), the pending list and the
                  # CPU table

While designing, run one bench at one corner, for example
`signoff sim signoff/lane.toml lane --corner tt`. The other benches are `model`, `pi`, `mux_select`,
`latency`, `logic` and the block benches `b_NAME` listed in `signoff/lane.toml`, and `pi` with `--samples 0`
runs the nominal case alone. `make layout` draws the ring into `build/layout/pi_ring.gds`, which those
benches extract, and `make ring` signs it off alone. `make flow` runs the logic's flow alone (both
blocks), `make flow-plot` draws the routed lane, and `make flow-top` takes the 17-lane assembly
through the flow and times it flat (recorded, not in CI: 1887 CPU-s of flow and 862 s of wall in a
design run of the repair helper, build/flow-top2 on branch repair2). `make plots` and `make pi-plot` draw the datasheet's plots
from the last `make test`. Two recorded sweeps run outside CI: `make lane-patterns` (the lane at ss
with four other patterns) and `make crossed` (every block bench at the crossed corners of
`benches/crossed.toml`).

The pair mode (two data bits on one clock path, datasheet "Pair mode") has its own configuration,
`signoff/pair.toml` with the locked `signoff/pair.limits.toml`, and benches `pair`, `pair_pi` and
`pair_select`;
`make test` runs it beside the lane's, and `make pair` alone. Its training runs the logic's pair
setting (`rx_top`'s `BITS_PER_PATH` = 2, `tb/train.py --pair`).

## Tree

| Folder | What |
|---|---|
| `spice/` | the twelve leaf blocks of a lane and the common-clock block `clk_wdiv`, each with the reasons for its sizes beside its devices; `lane.spice` connects a lane's blocks; `beh/` behavioural views used while designing |
| `rtl/` | the receive logic for 16 lanes and a spare: `rx_top` (17 `rx_lane`, `rx_ctrl` and `repair_mux`; `BITS_PER_PATH` 2 for the pair setting); `rx_lane` (`retime_2to1`, `prbs7_chk`, `dll_ctrl`, `deskew`, the lane's status registers); `rx_ctrl` (`train_seq`, `regs`); `rx_pkg` (steps, word marker, failure codes); `sources.f`, the file list |
| `tb/` | the Icarus bench of the logic (`rx_tb.sv`, the per-lane analog stand-in reading the model's tables, the far end's word marker and PRBS7); `train.py` trains 16 lanes for the `model` bench; `latency_tb.sv`, the latency bench's harness around `retime_2to1` and `repair_mux` |
| `model/` | the peak-distortion model: eye against sampling phase from pulse and crosstalk responses, voltage and timing budgets, DLL delay against code, sampling-phase margin, the logic bench's tables, the ring's phase averaging (`model/README.md`) |
| `benches/` | `lane.py` (benches `model` and `lane`) and its decks `lane_*.cir`; `pair.py` and `pair_full.cir` (bench `pair`), `pair_pi.py` (bench `pair_pi`); `pi.py` (bench `pi`); `mux_select.py` (benches `mux_select` and `pair_select`: which ring node each code routes, at DC); `latency.py` (bench `latency`); `flow.py` (bench `flow`); `ring.sp` (bench `ring` of `signoff/ring.toml`); `logic.py` (bench `logic`); block benches `*_tb.spice` (`b_*`); `crossed.toml`; plots; `parts/` far-end driver and reference divider; `gen/` generators of two block decks |
| `flow/` | the logic's stock OpenROAD flow: `constraint.sdc` (the shared budgets: clocks, status bus, the lane's own pins, 5 % derate); `rx_lane/` and `rx_ctrl/` (each block's config and SDC, bench `flow`); `common.mk`, `route.tcl` (pin access once), `post_cts.tcl` (the lane's trees balanced, clk250q's lead); `sta_corner.tcl` (each Liberty corner timed alone); the 17-lane assembly of `make flow-top`: `config.mk`, `rx_top.sdc`, `top_grid.tcl` (the lanes' grid), `top_macros.tcl`, `top_io.tcl`, `extract.tcl`; `plot_routed.py` |
| `layout/` | `pi_ring.tcl` (the drawn ring, Magic) and `plot_layout.py` (its plot); the GDS is built, not committed |
| `channel/` | `fit.py` and the generated 10 mm coupled RLGC ladder `pkg_trace.spice` |
| `signoff/` | `lane.toml` (cells, benches, faults), `ring.toml` (the drawn ring: layout, bench, fault) and `pair.toml` (pair mode: benches `pair`, `pair_pi`, `pair_select`, faults), the locked `lane.limits.toml`, `ring.limits.toml` and `pair.limits.toml`, `pending` |
| `doc/` | `datasheet.md` (what a user of the IP reads), `design_review.rst` (the review table: every finding, its fix and the run that covers it), `failures.md`, `lane-patterns.md`, `crossed-corners.md`, `plots/` |
| `tests/` | own tests (pytest): channel, lane-bench glue, the mux select bench's decoding, latency-bench arithmetic, the pi bench's sweep reads, the flow bench's report reader, the CPU table, devices' junction geometry and mult, model (and the ring's averaging and lane draws), Yosys synthesis of the logic; `cases/` (the model's tt measurement and the three lane draws' tables generated from it, the 30 pi seeds' ck and ckb phase deviations with the command that recorded them, the transistor lane's recorded groups), `faults/` (the planted faults) |
