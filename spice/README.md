# Blocks

Each file holds one leaf block of the lane as a hand-written SPICE subcircuit in SKY130 devices.
`lane.spice` only connects them (`lane_line` for the forwarded-clock path up to the ring, `lane` for
the whole lane). Its only elements of its own are the 0 V ammeters on each block group's supply. `beh/` holds a behavioural view of each block, with
the same name and ports, used only while the lane is closed on behavioural blocks.

| File | Block |
|---|---|
| `rx_pad.spice` | receive pad with ESD, data and forwarded-clock legs alike |
| `vref_path.spice` | vref to the slicers' inm through a copy of the pad's series path (kickback common mode) |
| `slicer.spice` | StrongARM data slicer with its output latch |
| `demux14.spice` | 1:4 demultiplexer of one slicer's decisions |
| `clk_div.spice` | divide-by-4 of the sampling clock (clk4, clk4b) with a reset synchroniser |
| `clk_rx.spice` | CML receiver of the forwarded clock |
| `cml_dcell.spice` | CML delay cell of the DLL's line, delay set by vctl |
| `dll_pd.spice` | bang-bang phase detector of the DLL |
| `bias_dac.spice` | 7-bit R-2R DAC for the line's vctl |
| `bias_gen.spice` | replica bias of the CML tails (vbn) |
| `tap_dcb.spice` | DC block from the line's taps to the ring's buffers, each gate at its tap pair's common mode |
| `pi_ring.spice` | four isolation buffers into a closed ring of 64 resistors (the drawn block) |
| `pi_sel.spice` | PI code retimer on ck (built and benched, not in `lane` yet) |
| `pi_mux.spice` | 64:1 multiplexer of the ring nodes into one shared pair |
| `cml2cmos.spice` | CML to rail-to-rail CMOS, complementary ck and ckb |
| `clk_wdiv.spice` | the common clocks clk250, clk250q and clk125 for all lanes (not in `lane`) |

## Junction geometry

Every MOS device carries the drain and source areas and perimeters of its drawn fingers. The kit's
models take zero junction capacitance when `ad as pd ps` are left out. The diffusion is 0.29 um
beside each gate, as the kit's xschem symbols draw it. For nf fingers of width Wf = W/nf, one unit has

| Parameter | Value (um2, um) |
|---|---|
| ad | ceil(nf/2) · Wf · 0.29 |
| pd | 2 · ceil(nf/2) · (Wf + 0.29) |
| as | (floor(nf/2) + 1) · Wf · 0.29 |
| ps | 2 · (floor(nf/2) + 1) · (Wf + 0.29) |

For example W=16 nf=8 gives ad=2.32 pd=18.32 as=2.9 ps=22.9.

A device of N parallel units is written `m=N mult=N`. The kit divides the Vth mismatch by
sqrt(l·w·mult) with mult = 1 unless written, so `m=N` alone would give N units one unit's mismatch.

`tests/test_devices.py` checks every MOS device of every block here for `ad as pd ps` and for
`mult` beside `m`.
