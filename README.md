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

RESULTS_TABLE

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
| `benches/` | `lane.py` (benches `model` and `lane`) and its decks `lane_*.cir`; block benches `*_tb.spice` (`b_*`); `parts/` far-end driver and reference divider; `gen/` generators of two block decks |
| `channel/` | `fit.py` and the generated 10 mm coupled RLGC ladder `pkg_trace.spice` |
| `signoff/` | `lane.toml` (cells, benches), the locked `lane.limits.toml`, `pending` |
| `docs/` | `review.md` (design-review findings and their tests), `failures.md`, `plots/` |
| `tests/` | own tests (pytest): the channel against its specification |

## Not built yet

The RTL (retime, 2:1 stage, word register, DLL controller, deskew, PRBS checker, registers,
training sequencer), the peak-distortion model, the 30-seed interpolator bench, the latency bench,
the OpenROAD flow, the drawn `pi_ring` and the four planted faults. Each is a row of
`signoff/pending` with its reason; the second review's cases for the parts not built are written
as rules in `docs/review.md`.
