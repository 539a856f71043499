* cml_dcell: CML delay cell of the DLL line, x4 a lane (inp, inn in; outp, outn out; vctl, vbn; vdd, vss)
* MOS varactors from the outputs to vctl set the load, and so the delay (about 0.7*R_load*C_out) at
* constant swing and current. vctl low inverts their channels (full oxide C, slow) and vctl high
* leaves depletion and overlap C only (fast), so the delay falls as vctl rises. 125 ps a stage at lock.
* junction geometry: spice/README.md
.subckt cml_dcell inp inn outp outn vctl vbn vdd vss
XRp  vdd  outn vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ ~620 ohm: 16 x 49 uA x 620 ohm = 0.49 V swing; W=2.85 keeps the head ~20 %
XRn  vdd  outp vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ matched load
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   $ W=16: steers the tail fully with the small swing at ss; L min for speed
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   $ matched half
XMT  tail vbn  vss  vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16   $ 16 unit sinks at vbn, ~0.78 mA at tt
XV1  vctl outp vctl vss sky130_fd_pr__nfet_01v8 W=40 L=1.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   $ 60 um2 of gate, ~500 fF inverted; L=1.5 cuts the fixed overlap C; junctions on vctl
XV2  vctl outn vctl vss sky130_fd_pr__nfet_01v8 W=40 L=1.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   $ matched varactor on outn
.ends cml_dcell
