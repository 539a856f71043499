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
* Current: 6 + 16 units of vbn = 1.1 mA at tt, plus 40 uA in the vfix divider (budget 2 mA). The
* units follow bias_gen, which holds I_unit*R_load, so both stages' swings hold over corners.
* Measured (b_clkrx, runs build/h-bias/fin_clkrx_<corner>), tt / ss / ff: output swing 0.42 / 0.35 /
* 0.49 V (0.43 / 0.33 / 0.52 V with the first bias and a W=8 stage 2); duty error 0.57 / 0.39 /
* 0.67 ps with 100 ps input edges; input-to-output delay 147 / 168 / 126 ps; with unequal input
* edges (10.5 ps of duty error in the input itself) 12.5 / 12.0 / 12.2 ps at the output, against
* 7.4 ps at tt with the W=8 stage 2, whose lighter gates let stage 1 turn faster edges.
* Junction geometry of every MOS device: the drawn fingers' diffusions, 0.29 um long (for nf fingers
* of width Wf = W/nf: ad = ceil(nf/2)*Wf*0.29, pd = 2*ceil(nf/2)*(Wf + 0.29), as =
* (floor(nf/2)+1)*Wf*0.29, ps = 2*(floor(nf/2)+1)*(Wf + 0.29)); mult=N beside m=N.
.subckt clk_rx inp inn outp outn vbn vdd vss
* stage 1: input squarer
XR1p vdd  an   vss sky130_fd_pr__res_high_po W=1.41 L=5.6      $ load ~1.5 kohm: 0.3 mA x 1.5 k = 0.45 V into stage 2
XR1n vdd  ap   vss sky130_fd_pr__res_high_po W=1.41 L=5.6      $ matched load
XM1  an   inp  t1  vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ input pair: 1.8 V overdrive steers fully; small W keeps the pad load ~10 fF
XM2  ap   inn  t1  vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ matched pair half
XMT1 t1   vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6   $ tail 6 units = 0.3 mA
* stage 2: CML buffer to the line
XR2p vdd  outn vss sky130_fd_pr__res_high_po W=2.85 L=4.2      $ load ~620 ohm at tt, as the delay cell: 16 units x ~49 uA x 620 = 0.49 V DC swing
XR2n vdd  outp vss sky130_fd_pr__res_high_po W=2.85 L=4.2      $ matched load
XM3  outn ap   t2  vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   $ pair as the delay cell's (W=16)
XM4  outp an   t2  vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   $ matched pair half
XMT2 t2   vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16  $ tail 16 units = 0.8 mA, same as a delay cell
XV1  vfix outp vfix vss sky130_fd_pr__nfet_01v8 W=40 L=1.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ varactor as the delay cell's, held at the lock point: lock-like edges
XV2  vfix outn vfix vss sky130_fd_pr__nfet_01v8 W=40 L=1.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ matched varactor on outn
XRF1 vdd  vfix vss sky130_fd_pr__res_high_po W=0.69 L=46.9     $ vfix divider top, ~22.5 kohm
XRF2 vfix vss  vss sky130_fd_pr__res_high_po W=0.69 L=46.9     $ vfix divider bottom, equal: vfix = vdd/2 (~40 uA)
XMF  vss  vfix vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ vfix decoupling, ~0.85 pF: absorbs the varactors' charge
.ends clk_rx
