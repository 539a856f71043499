* clk_rx: receiver of the 1 GHz forwarded clock; ports inp inn (0..vdd pair from the pads), outp outn (CML, to the line and dll_pd), vbn, vdd, vss.
* Stage 1 squares the rail-to-rail pair on an NMOS pair, fully differential, so both edges turn alike; stage 2 is a
* cml_dcell with its varactors held at vdd/2, near the line's lock point, so the line input's edges are those of a
* delay stage at lock and dll_pd compares two edges of the same shape.
* Stage 1's tail is starved at the crossing (design review R7, pending review_R7): the divider fix raised its
* headroom but made the line's taps carry tens of mV of DC offset under mismatch, and was taken back out.
* junction geometry: spice/README.md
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
