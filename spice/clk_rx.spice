* clk_rx: CML receiver of the 1 GHz forwarded clock; drives the delay line and the DLL phase detector.
*
* Function: the forwarded clock arrives as a differential pair swinging nearly rail to rail
* (0..vdd, 80..150 ps edges after the package trace and the 200 fF pad). clk_rx squares it into CML
* levels (high at vdd, low at vdd - ~0.45 V) for the first cml_dcell and the dll_pd reference input.
* Topology: two CML stages, both tails from vbn, loads res_high_po to vdd.
*   Stage 1 takes the rail-to-rail pair directly on an NMOS pair: a fully differential pair turns
*   both edges alike (duty error set by matching only). Near the crossing (common mode vdd/2) the
*   tail drops into triode for a few ps and the current dips on both edges alike; away from it
*   one gate is at vdd and the tail sits ~1 V, so the pair tolerates the whole 0..vdd input.
*   Stage 2 is built as a cml_dcell (same load, pair, tail and varactors) with its varactors held
*   at a fixed vfix = vdd/2, near the line's lock point (vctl ~0.98 V at tt): its output edges are
*   then those of a delay stage at lock. That matters twice: the first cell sees the same input edge
*   as the others (equal stage delays, so equal tap spacing), and dll_pd compares two edges of the
*   same shape, so its converters' slope-dependent delays cancel (with a fast ref edge the PD
*   switched 28 ps short of T/2 in the line bench at tt; with this stage, within 6 ps).
* Current: 6 + 16 units of vbn = 1.1 mA, plus 40 uA in the vfix divider (budget 2 mA).
.subckt clk_rx inp inn outp outn vbn vdd vss
* stage 1: input squarer
XR1p vdd  an   vss sky130_fd_pr__res_high_po W=1.41 L=5.6      $ load ~1.5 kohm: 0.3 mA x 1.5 k = 0.45 V into stage 2
XR1n vdd  ap   vss sky130_fd_pr__res_high_po W=1.41 L=5.6      $ matched load
XM1  an   inp  t1  vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2   $ input pair: 1.8 V overdrive steers fully; small W keeps the pad load ~10 fF
XM2  ap   inn  t1  vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2   $ matched pair half
XMT1 t1   vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=6   $ tail 6 units = 0.3 mA
* stage 2: CML buffer to the line
XR2p vdd  outn vss sky130_fd_pr__res_high_po W=2.85 L=4.2      $ load ~575 ohm, as the delay cell: 0.8 mA x 575 = 0.46 V swing
XR2n vdd  outp vss sky130_fd_pr__res_high_po W=2.85 L=4.2      $ matched load
XM3  outn ap   t2  vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4   $ pair as the delay cell's: steers 0.8 mA with 0.3 V input
XM4  outp an   t2  vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4   $ matched pair half
XMT2 t2   vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=16  $ tail 16 units = 0.8 mA, same as a delay cell
XV1  vfix outp vfix vss sky130_fd_pr__nfet_01v8 W=40 L=1.5 nf=8  $ varactor as the delay cell's, held at the lock point: lock-like edges
XV2  vfix outn vfix vss sky130_fd_pr__nfet_01v8 W=40 L=1.5 nf=8  $ matched varactor on outn
XRF1 vdd  vfix vss sky130_fd_pr__res_high_po W=0.69 L=46.9     $ vfix divider top, ~22.5 kohm
XRF2 vfix vss  vss sky130_fd_pr__res_high_po W=0.69 L=46.9     $ vfix divider bottom, equal: vfix = vdd/2 (~40 uA)
XMF  vss  vfix vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1    $ vfix decoupling, ~0.85 pF: absorbs the varactors' charge
.ends clk_rx
