* bias_gen: replica bias of the CML tails, one a lane (vbn out; vdd, vss)
* A loop on vbn holds a 1/8-scale replica of a delay-cell half one cell swing (0.273*vdd) below vdd,
* so the CML swing stays a ratio of vdd at every corner while the unit current follows the poly.
* vbn is one diode-connected unit fed from vdd, so it comes up with the supply and has no
* zero-current state. The correction pair takes back one of R1's two units at the operating point.
* junction geometry: spice/README.md
.subckt bias_gen vbn vdd vss

* reference
XRA  vdd  vref vss sky130_fd_pr__res_high_po W=0.69 L=40   $ ~20 kohm: vref = 0.727*vdd, one width so the ratio holds
XRB  vref vss  vss sky130_fd_pr__res_high_po W=0.69 L=108   $ ~53 kohm: ~25 uA in the divider

* replica of a cell half at 1/8: x = vdd - 16*I_unit*R_load
XRr1 vdd  x1   vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ 8 x the cell's R_load, same pieces: heads and body scale alike
XRr2 x1   x2   vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ load unit 2
XRr3 x2   x3   vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ load unit 3
XRr4 x3   x4   vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ load unit 4
XRr5 x4   x5   vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ load unit 5
XRr6 x5   x6   vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ load unit 6
XRr7 x6   x7   vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ load unit 7
XRr8 x7   x    vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ load unit 8
XMri x    vdd  y   vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ on side, gate at vdd; 1/8 of the first W=8 pair, so tail Vds a little below a cell's
XMrt y    vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2   $ 2 unit sinks, 1/8 of a cell's 16

* vbn node: one unit sink (W=2 L=0.5), the unit of every tail here
XR1  vdd  vbn  vss sky130_fd_pr__res_high_po W=2.85 L=72   $ ~8.5 kohm: ~98 uA, two units; the correction takes one back
XMD  vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit sink, diode-connected: vbn is its own Vgs

* preamplifier, x against vref
XMp1 oa   x    sp  vss sky130_fd_pr__nfet_01v8 W=10 L=0.8 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ 8 um2 a side: ~2 mV sigma, 0.4 % of the swing; L=0.8, the L=1 bin warns at ss
XMp2 ob   vref sp  vss sky130_fd_pr__nfet_01v8 W=10 L=0.8 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ matched half
XMpt sp   vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2   $ 2 unit sinks
XRLa vdd  oa   vss sky130_fd_pr__res_high_po W=0.69 L=10   $ ~5 kohm: loop gain ~5, no ringing at ff; outputs ~0.25 V below vdd
XRLb vdd  ob   vss sky130_fd_pr__res_high_po W=0.69 L=10   $ matched load

* correction pair: x below vref takes more from vbn
XMc1 vbn  oa   s   vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ W=20 for gm at ~50 uA; drain on vbn
XMc2 vdd  ob   s   vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ other half, drain to vdd
XMct s    vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2   $ 2 unit sinks: +-1 unit around the half-way point
XMC  vss  vbn  vss vss sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ ~0.4 pF beside the tails' ~1.2 pF: one dominant pole at vbn
.ends bias_gen
