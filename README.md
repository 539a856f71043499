# pulseringlane

The receive side of a die-to-die lane between chiplets on an organic package, in SKY130 at
transistor level, 1.8 V ± 5 %, -40..105 °C: 2 Gb/s NRZ a data bit against a 1 GHz forwarded clock
sampled on both edges, delivered as 16-bit words at 125 MHz, latency first. The sampling clock
comes from a DLL-locked four-stage CML delay line whose eight phases a res_high_po resistor ring
averages and interpolates into 64 codes of 15.6 ps. This tree holds one lane (one data bit with
its whole clock path) as hand-written SPICE blocks, the package channel it is judged through, and
the benches that run it; the logic, model and layout come in later issues (see "Not built yet").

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
`spice/beh/`) and writes down the order of the eight bits a group delivers.

## Results

Figures from `signoff sim signoff/lane.toml lane --corner tt,ss,ff` (run of 2026-12-19 on this
tree, logs under `build/signoff/lane.sim.lane/`). `.ci/run` on a clean clone of commit 521f658, with
an empty HOME, then ran `signoff run signoff/lane.toml` whole: it printed the same row figures at
every corner (prbs_errors 0/0/0, prbs_bits 128/128/128, eye_width 0.834/0.796/0.880 UI at tt/ss/ff,
energy 6.847 pJ/bit at tt) and `SIGNOFF OPEN` (all that failed stands in `signoff/pending`). That CI
run took 2160 s wall; the lane bench used 1831/1934/2195 CPU-s and the model bench 458/455/580 CPU-s
at tt/ss/ff, over the issue's budgets of 6 and 3 CPU-min (pending `lane_bench_cpu`). All twelve blocks are transistors in these runs; nothing was extracted yet.

| Row (specification) | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| Error-free PRBS7, errors | 0 | 0 | 0 | 0 | met on the schematic; the extracted ring does not exist yet |
| PRBS7 bits compared | ≥ 127 | 128 | 128 | 128 | met |
| Eye width at the slicer input, aggressor switching | ≥ 0.55 UI | 0.834 | 0.796 | 0.880 | met |
| Receiver energy (tt only) | ≤ 35 pJ/bit | 6.85 | (5.18) | (9.34) | met at tt |
| Latency, pad to word register | ≤ 64 UI | — | — | — | not built (needs the RTL) |
| Interpolator DNL, INL, monotonic (30 seeds; each corner) | ≤ 1, ≤ 3 LSB, 1 | — | — | — | not built (pi bench) |
| Phase-error sigma ratio, ring against taps | ≤ 0.6 | — | — | — | not built (pi bench) |
| DLL lock and deskew of 16 lanes | ≤ 4096 word clocks | — | — | — | not built (logic and model) |
| Model against transistors, eye and margin | ≤ 20 % | — | — | — | not built (model) |
| Logic bench, reset unknowns, flow slacks and violations | 0 / ≥ 0 | — | — | — | not built (RTL, flow) |

Lane figures of the same runs (bench `lane`; the `model` bench prints the first group too):

| Figure | tt | ss | ff |
|---|---|---|---|
| Half-period line delay at DAC code 0 / 127 (ps) | 289 / 651 | 366 / 699 | 228 / 592 |
| DAC code chosen (delay nearest 500 ps), delay measured in the lane (ps) | 79, 487 | 54, 491 | 100, 487 |
| Eye width at the pad's in-node, slicers on ideal clocks as load (UI) | 0.825 | 0.787 | 0.874 |
| PI code chosen (ck edge at the eye centre) | 3 | 24 | 12 |
| Ring common mode (V) / node-to-complement swing (V pp) | 1.48 / 0.42 | 1.42 / **0.27** | 1.54 / 0.52 |
| Ring buffer 0: least tail Vds / least pair Vds (V) | 0.60 / 0.72 | 0.57 / 0.75 | 0.64 / 0.69 |
| Demux shift: slicer clk->q after the shift edge, least (ps) | 70 | 91 | 54 |
| Demux load edge to next shift edge, least, E / O (ps) | 284 / 220 | 210 / 131 | 333 / 282 |
| Receiver power (mW) | 13.7 | 10.4 | 18.7 |

The DAC code is chosen from a deck that runs one clock path a code side by side on ideal clock edges;
inside the lane the chosen code gives 487-491 ps, 9-13 ps short of T/2, which the PI code absorbs
here and the DLL logic will close once it exists. The ring swing at ss (bold) misses the architecture's 0.35 V pp; it and the other block budgets not
met yet (DAC step, slicer aperture and kickback, bench CPU time, ...) stand in `signoff/pending`
with their figures. The eye at the slicer input at tt: `docs/plots/eye_tt.png`; the channel's loss
and crosstalk: `docs/plots/channel_loss.png`.

Codes: there is no logic and no model yet, so the lane bench chooses its own codes at the corner:
the DAC code whose measured half-period delay is nearest 500 ps, and the PI code (0..31) whose ck
edge lands at the centre of the eye measured at the pad. Nothing is trained yet; the rows that need
training, the model, the logic, the flow or the 30-seed interpolator bench stand in
`signoff/pending`, which CI prints.

## Set-up and use

Tools this project needs: ngspice, Python 3 with numpy, matplotlib and pytest, the SKY130 kit under
`$PDK_ROOT`, and **`signoff`**, the machine's sign-off command, which judges every row of the
specification (`signoff help`). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine (`.ci/run` installs the Python packages
and calls the second):

    make lane     # the whole lane at typical: PRBS7 errors, eye, energy; writes docs/plots/eye_tt.png
    make test     # what CI runs: generated files rebuilt, own tests, signoff run, the pending list

While designing, one bench at one corner: `signoff sim signoff/lane.toml lane --corner tt` (or
`model`, or a block bench `b_NAME`, listed in `signoff/lane.toml`).

## Tree

| Folder | What |
|---|---|
| `spice/` | the twelve leaf blocks, each with the reasons for its sizes beside its devices; `lane.spice` connects them; `beh/` behavioural views used while designing |
| `benches/` | `lane.py` (benches `model` and `lane`) and its decks `lane_*.cir`; `plot_eye.py`; `cpu_table.py` (each bench's CPU time, printed by CI); block benches `*_tb.spice` (`b_*`); `parts/` far-end driver and reference divider; `gen/` generators of two block decks |
| `channel/` | `fit.py` and the generated 10 mm coupled RLGC ladder `pkg_trace.spice` |
| `signoff/` | `lane.toml` (cells, benches), the locked `lane.limits.toml`, `pending` |
| `docs/` | `review.md` (design-review findings and their tests), `failures.md`, `plots/` (channel loss, eye at tt) |
| `tests/` | own tests (pytest): the channel against its specification |

## Not built yet

The RTL (retime, 2:1 stage, word register, DLL controller, deskew, PRBS checker, registers,
training sequencer), the peak-distortion model, the 30-seed interpolator bench, the latency bench,
the OpenROAD flow, the drawn `pi_ring` and the four planted faults. Each is a row of
`signoff/pending` with its reason; the second review's cases for the parts not built are written
as rules in `docs/review.md`.
