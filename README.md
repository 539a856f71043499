# pulseringlane

The receive side of a die-to-die lane between chiplets on an organic package, in SKY130 at
transistor level, 1.8 V ± 5 %, -40..105 °C: 2 Gb/s NRZ a data bit against a 1 GHz forwarded clock
sampled on both edges, delivered as 16-bit words at 125 MHz, latency first. The sampling clock
comes from a DLL-locked four-stage CML delay line whose eight phases a res_high_po resistor ring
averages and interpolates into 64 codes of 15.6 ps. This tree holds one lane (one data bit with
its whole clock path) as hand-written SPICE blocks, the package channel it is judged through, the
receive logic for sixteen lanes in SystemVerilog, the peak-distortion model that the logic trains
on, and the benches that run them; the interpolator's linearity bench, the drawn ring, the flow and
the latency chain come in later issues (see "Not built yet").

## Block diagram

```
 far end (bench)             package (bench)                  receiver (IP, spice/)
 tx_drv 50 ohm  --> pkg_trace victim  ---> rx_pad --+--> slicer E (ck)  --> demux14 E (shift ck,  load clk4b) --\
 tx_drv aggr.   --> pkg_trace aggressor -> rx_pad   |    vref = vdd/2 (bench divider)                           +-> q0..q7
                                        (neighbour) +--> slicer O (ckb) --> demux14 O (shift ckb, load clk4)  --/   o0 e0 o1 e1 o2 e2 o3 e3
 tx_drv clk+/-  --> pkg_trace pair ----> rx_pad x2 --> clk_rx --> cml_dcell x4 (vctl) --+--> dll_pd --> late
                                                                       ^                 |
                                                bias_gen (vbn)    bias_dac <- code b6..b0  |
                                                 taps t0..t3 (45 deg apart) --> pi_ring (4 buffers, 64-unit ring)
                                                 64 nodes --> pi_mux <- code s5..s0 --> cml2cmos --> ck, ckb --> slicers, clk_div
                                                 clk_div: ck / 4 --> clk4 (= clk250_lane), clk4b (retimed on ckb)
```

`spice/lane.spice` connects the twelve leaf blocks (one file each in `spice/`, behavioural views in
`spice/beh/`) and writes down the order of the eight bits a group delivers. The logic (`rtl/`,
SystemVerilog) takes sixteen such lanes:

```
 per lane: q0..q7 + clk250_lane --> retime_2to1 (capture edge from a clk250q sample, 2:1, bit-slip, word register) --> rx_word
           late --> dll_ctrl (walk-up, lock, range failure) --> dac_code          prbs7_chk (16-bit, all-zero word = error)
                    deskew (64-code scan, largest window mod 32, centre) --> pi_code
 common:   train_seq (lock -> deskew -> word-marker alignment -> done; time-outs, failure codes), regs
           clocks clk250, clk250q (90 deg), clk125 as inputs (their block clk_wdiv comes with the latency issue)
```

## Results

Figures from the CI run of commit c2dc5a8 (`.ci/run` on a clean clone with an empty HOME, exit 0,
last line of `signoff run signoff/lane.toml`: `SIGNOFF OPEN`: every failing item stands in
`signoff/pending`; only `SIGNOFF PASS` is signed off). The lane runs at the DAC and PI codes that the
real logic found: the `model` and `lane` benches measure the blocks at the corner, the model writes
its tables, `rx_top` trains 16 lanes on them in Icarus, and the transistor lane then runs at lane 0's
trained codes. All twelve blocks are transistors; nothing was extracted yet (the ring is still its
schematic with estimated wire loads). `.ci/run` on a clean clone of commit 2411951 (c2dc5a8 plus
docs and the pending list's wording), with the shared lock beside it and an empty HOME, printed the
same figures of every row at every corner, `PASS lock`, both faults caught and `SIGNOFF OPEN`, in
1083 s wall on an otherwise idle machine (lane bench 677 / 708 / 829 CPU-s, model 235 / 252 / 297,
logic 62).

| Row (specification) | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| Error-free PRBS7, errors (bits compared) | 0 (≥ 127) | 0 (136) | 0 (128) | 0 (136) | met on the schematic ring; the extracted ring does not exist yet |
| Eye width at the slicer input, aggressor switching | ≥ 0.55 UI | 0.834 | 0.794 | 0.878 | met |
| Receiver energy (tt only) | ≤ 35 pJ/bit | 7.12 | (5.52) | (9.24) | met at tt |
| DLL lock and deskew of 16 lanes, RTL on the model | ≤ 4096 word clocks | 2979 | 2915 | 2979 | met |
| Model against transistors: eye width | ≤ 20 % | 4.9 | 6.9 | 3.4 | met |
| Model against transistors: sampling-phase margin | ≤ 20 % | 19.2 | 18.4 | 1.3 | met, close at tt and ss |
| Logic bench failures / checks; reset unknowns | 0 / ≥ 1; 0 | 0 / 61; 0 | — | — | met (one corner: logic only) |
| Latency, pad to word register | ≤ 64 UI | — | — | — | not built (latency issue) |
| Interpolator DNL, INL, monotonic; sigma ratio | ≤ 1, ≤ 3 LSB, 1; ≤ 0.6 | — | — | — | not built (pi bench, interpolator issue) |
| Flow: route violations, slacks | 0, ≥ 0 | — | — | — | not built (flow issue) |

Trained codes and the model (same runs; `model` bench prints, `lane` bench compares):

| Figure | tt | ss | ff |
|---|---|---|---|
| DAC code, lane 0 (model's lock code) | 72 (73) | 44 (43) | 96 (95) |
| PI code, lane 0 (model's eye-centre code) | 2 (3) | 23 (24) | 12 (12) |
| Lock of all 16 DLLs (word clocks) | 219 | 187 | 227 |
| Line half-period delay at DAC code 0 / 127 (ps) | 298 / 645 | 389 / 699 | 230 / 582 |
| Line delay step at the lock code, model (ps) | 3.99 | 3.17 | 4.09 |
| Eye width: lane / model (UI) | 0.834 / 0.875 | 0.794 / 0.849 | 0.878 / 0.908 |
| Sampling-phase margin at the trained code: lane / model (ps) | 147 / 175 | 116 / 137 | 193 / 196 |
| Timing budget left each side of the sampling point, model (ps) | 135 | 87 | 162 |
| Slicer aperture / clk->q at 10 mV / kickback at the pad (ps, ps, mV) | 39 / 182 / 21.8 | 63 / 242 / 16.5 | 21 / 135 / 28.1 |
| Ring common mode (V) / tap and mid-segment swing (V pp) | 1.49 / 0.44, 0.41 | 1.42 / 0.36, **0.33** | 1.56 / 0.50, 0.47 |
| Delay-cell output swing, differential (V pp) | 0.77 | 0.67 | 0.85 |
| Demux shift hold slack, least (ps) | 80.5 | 106.0 | 61.5 |
| Receiver power (mW) | 14.2 | 11.0 | 18.5 |

Two of the model's terms are the architecture's allocations and not runs (slicer offset sigma 6 mV,
clock jitter 1.5 ps rms): no block run gives them yet (pending). Figures in bold, and the block
budgets the first cut still misses (slicer clk->q, aperture and kickback, ck/ckb duty error at ss,
bench CPU, ...), stand in `signoff/pending` with their figures. The lane at ss with four other PRBS7
and aggressor patterns: 0 errors each (`docs/lane-patterns.md`). The crossed corners of process,
supply, temperature and passives: `docs/crossed-corners.md`. The eye at the slicer input at tt,
`docs/plots/eye_tt.png`, and the training trace, `docs/plots/training_tt.png`, are drawn from the
same CI run's tt lane bench; the channel's loss and crosstalk, `docs/plots/channel_loss.png`.

Both planted faults were caught in the same run: the DAC's span resistor with a slipped decimal point
(`tests/faults/dac_span_decimal.patch`) ends every corner's training in the DLL's range failure
(`train_time` fails), and a PRBS7 checker blind to all-zero words (`tests/faults/chk_zero_blind.patch`)
lets a stuck lane train (`logic_failures` fails).

### CI budget

Measured in the CI run of commit c2dc5a8: each bench's CPU time as `benches/cpu_table.py` printed it
(ngspice and Icarus runs of the bench), the tests from pytest's own timing. The run took 1079 s wall
(983 s of it `signoff run`) on 8 cores, while four extra lane runs at nice 19 shared the machine.

| Item | Corners × samples | CPU-min measured | Budget |
|---|---|---|---|
| `lane` | tt, ss, ff | 11.0 + 11.4 + 13.5 = 35.9 | 3 × 6 (over: pending `lane_bench_cpu`) |
| `model` | tt, ss, ff | 4.0 + 4.3 + 5.0 = 13.2 | 3 × 3 (over: pending `lane_bench_cpu`) |
| `logic` | one | 1.1 | 2 |
| fault `dac_span_decimal` (reruns `model`) | tt, ss, ff | 3.2 + 3.4 + 4.1 = 10.7 | — |
| fault `chk_zero_blind` (reruns `logic`) | one | 0.8 | — |
| own tests (pytest, incl. Yosys synthesis of rx_top) | — | 78 s wall in pytest's own timing (CPU not taken) | — |
| generated files rebuilt (channel fit, two decks, the model's tables) | — | not timed | — |
| **sum of the measured benches and faults** | | **61.7** | ≤ 240 |

## Set-up and use

Tools this project needs: ngspice, Icarus Verilog, Yosys (with its built-in read_slang), Python 3
with numpy, matplotlib and pytest, the SKY130 kit under `$PDK_ROOT`, and **`signoff`**, the machine's
sign-off command, which judges every row of the specification (`signoff help`). Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Two commands do all the set-up and work on a fresh machine (`.ci/run` installs the Python packages
and calls the second):

    make lane     # the whole lane at typical, trained by the logic on the model: PRBS7 errors, eye,
                  # energy, model comparison; writes docs/plots/eye_tt.png and training_tt.png
    make test     # what CI runs: generated files rebuilt, own tests, signoff run, the pending list

While designing, one bench at one corner: `signoff sim signoff/lane.toml lane --corner tt` (or
`model`, `logic`, or a block bench `b_NAME`, listed in `signoff/lane.toml`). Recorded sweeps outside
CI: `make lane-patterns` (the lane at ss with four other patterns, `docs/lane-patterns.md`) and
`make crossed` (every block bench at the crossed corners of `benches/crossed.toml`).

## Tree

| Folder | What |
|---|---|
| `spice/` | the twelve leaf blocks, each with the reasons for its sizes beside its devices; `lane.spice` connects them; `beh/` behavioural views used while designing |
| `rtl/` | the receive logic for 16 lanes: `rx_top`, `retime_2to1`, `dll_ctrl`, `deskew`, `prbs7_chk`, `train_seq`, `regs`, `rx_pkg` (word marker, failure codes) |
| `tb/` | the Icarus bench of the logic (`rx_tb.sv`, the per-lane analog stand-in reading the model's tables, the far end's word marker and PRBS7); `train.py` trains 16 lanes for the `model` bench |
| `model/` | the peak-distortion model: eye against sampling phase from pulse and crosstalk responses, voltage and timing budgets, DLL delay against code, sampling-phase margin, the logic bench's tables (`model/README.md`) |
| `benches/` | `lane.py` (benches `model` and `lane`) and its decks `lane_*.cir`; `logic.py` (bench `logic`); block benches `*_tb.spice` (`b_*`); `crossed.toml`; plots; `parts/` far-end driver and reference divider; `gen/` generators of two block decks |
| `channel/` | `fit.py` and the generated 10 mm coupled RLGC ladder `pkg_trace.spice` |
| `signoff/` | `lane.toml` (cells, benches, faults), the locked `lane.limits.toml` and `ring.limits.toml`, `pending` |
| `docs/` | `review.md` (every review finding and the run that shows it), `failures.md`, `lane-patterns.md`, `crossed-corners.md`, `plots/` |
| `tests/` | own tests (pytest): channel, lane-bench glue, devices' junction geometry and mult, model, Yosys synthesis of the logic; `cases/` (the model's tt measurement and the tables generated from it, the transistor lane's recorded groups), `faults/` (the planted faults) |

## Not built yet

The `pi` bench (30-seed interpolator linearity and the ring-against-taps sigma ratio), the drawn and
extracted `pi_ring` with its configuration `ring.toml`, the common-clock block `clk_wdiv`, the latency
bench, the OpenROAD flow of `rx_top`, the datasheet, and the two remaining faults (one aimed at the pi
rows in a block that stays schematic, one in the layout). Each is a row of `signoff/pending` with its
reason, as are the block budgets not met yet.
