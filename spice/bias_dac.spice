* bias_dac: 7-bit R-2R DAC for the delay line's vctl (b0..b6 in, b0 LSB; vctl out; vdd, vss)
* vctl = vdd*(0.707 - 0.280*code/127), so the varactors grow and the line slows as the code rises.
* Ra and Rb squeeze the ladder's output into the span the corners need (code 0 fast enough at ss,
* code 127 slow enough at ff), which keeps one code under 4 ps of line delay at the lock. Every level
* is a ratio of vdd, as the delay cells' common mode is.
* junction geometry: spice/README.md
.subckt bias_dac b0 b1 b2 b3 b4 b5 b6 vctl vdd vss

* bit drivers: leg k = NOT bk, each 2R leg at vss when its bit is 1
XP0  d0 b0 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ Ron ~0.1 kohm, < 1 % of 2R: MSB step near 1 LSB
XN0  d0 b0 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ same Ron as the pull-up
XP1  d1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 1 pull-up
XN1  d1 b1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 1 pull-down
XP2  d2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 2 pull-up
XN2  d2 b2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 2 pull-down
XP3  d3 b3 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 3 pull-up
XN3  d3 b3 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 3 pull-down
XP4  d4 b4 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 4 pull-up
XN4  d4 b4 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 4 pull-down
XP5  d5 b5 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 5 pull-up
XN5  d5 b5 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 5 pull-down
XP6  d6 b6 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 6 pull-up
XN6  d6 b6 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 6 pull-down
XNT  dt vdd vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ termination's switch, always on: same Ron as a leg

* ladder: unit R = res_high_po W=1.41 L=33.8 (~8 kohm with heads), 2R = two units
XRT1 dt  tm  vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ termination 2R, first unit
XRT2 tm  l0  vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ termination 2R, second unit
XR0a d0 m0 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 0 2R leg, first unit
XR0b m0 l0 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 0 2R leg, second unit
XS0  l0 l1 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ series R between ladder nodes 0 and 1
XR1a d1 m1 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 1 2R leg, first unit
XR1b m1 l1 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 1 2R leg, second unit
XS1  l1 l2 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ series R between ladder nodes 1 and 2
XR2a d2 m2 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 2 2R leg, first unit
XR2b m2 l2 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 2 2R leg, second unit
XS2  l2 l3 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ series R between ladder nodes 2 and 3
XR3a d3 m3 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 3 2R leg, first unit
XR3b m3 l3 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 3 2R leg, second unit
XS3  l3 l4 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ series R between ladder nodes 3 and 4
XR4a d4 m4 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 4 2R leg, first unit
XR4b m4 l4 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 4 2R leg, second unit
XS4  l4 l5 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ series R between ladder nodes 4 and 5
XR5a d5 m5 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 5 2R leg, first unit
XR5b m5 l5 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 5 2R leg, second unit
XS5  l5 vctl vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ series R between ladder nodes 5 and 6
XR6a d6 m6 vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 6 2R leg, first unit
XR6b m6 vctl vss sky130_fd_pr__res_high_po W=1.41 L=33.8   $ bit 6 2R leg, second unit
* span: Ra (0.661 R) to vdd and Rb (0.971 R) to vss at the ladder output (the MSB node, vctl); lengths
* from R(L) = R*(0.0287 + 0.02874*L/um), the heads' share fitted to the first cut's three lengths
XRA  vdd  vctl vss sky130_fd_pr__res_high_po W=1.41 L=22.0   $ Ra ~5.3 kohm: sets the top of the span (code 0)
XRB  vctl vss  vss sky130_fd_pr__res_high_po W=1.41 L=32.8   $ Rb ~7.8 kohm: sets the bottom of the span (code 127)
XMC  vss  vctl vss vss sky130_fd_pr__nfet_01v8 W=120 L=2 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 m=2 mult=2   $ vctl decoupling: 480 um2, ~4 pF; L=2 so that it still works at 2 GHz
.ends bias_dac
