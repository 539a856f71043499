* bias_dac: 7-bit DAC for the delay line's control voltage vctl.
*
* Function: code = b6..b0 (b0 = LSB, CMOS levels) sets vctl; vctl falls as the code rises, so the
* cml_dcell varactors grow and the line delay rises monotonically with code.
*     vctl = vdd * (0.75 - 0.32 * code/127)    (1.35 V at code 0 .. 0.77 V at code 127, at 1.8 V)
* Only the part of the varactors' C-V curve that the corners need is spanned (code 0 fast enough at
* ss, code 127 slow enough at ff), so one code moves the four-stage line by less than 4 ps.
* Topology: an R-2R ladder of identical res_high_po units (R = 8 kohm), each 2R leg driven by a
* CMOS inverter of its bit (leg at vss when the bit is 1), the LSB end terminated by 2R on an
* always-low inverter so that every 2R leg carries the same switch resistance. The ladder output
* (vdd*(127-code)/128, source resistance R) is compressed into the wanted span by Ra to vdd and Rb
* to vss: vctl = 0.3225*Vladder + 0.43*vdd. Everything is a ratio of vdd, so vctl follows the supply
* as the delay cells' output common mode (vdd - 0.2 V) does. The output resistance is about 2.6 kohm;
* a 4 pF MOS capacitor holds vctl against the line's switching (the varactors' common-mode charge)
* and sets the settling: tau ~ 10 ns, one code settled to 0.1 LSB in about 25 ns. (With L=10
* fingers the capacitor's channel resistance left 10 mV of 2 GHz ripple on vctl at ff.)
* R-2R is monotonic by construction when the legs match; the switch resistance (~0.1 kohm, < 1 % of 2R)
* is the same in every leg (the terminating leg has its own always-on switch).
.subckt bias_dac b0 b1 b2 b3 b4 b5 b6 vctl vdd vss
* bit inverters: leg k = NOT bk (W 10/24 um: on-resistance ~0.1 kohm, < 1 % of a 2R leg, so the MSB step stays near 1 LSB)
XP0  d0 b0 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4   $ bit 0 leg driver, pull-up (bit low)
XN0  d0 b0 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2   $ bit 0 leg driver, pull-down (bit high)
XP1  d1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4   $ bit 1 leg driver, pull-up (bit low)
XN1  d1 b1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2   $ bit 1 leg driver, pull-down (bit high)
XP2  d2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4   $ bit 2 leg driver, pull-up (bit low)
XN2  d2 b2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2   $ bit 2 leg driver, pull-down (bit high)
XP3  d3 b3 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4   $ bit 3 leg driver, pull-up (bit low)
XN3  d3 b3 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2   $ bit 3 leg driver, pull-down (bit high)
XP4  d4 b4 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4   $ bit 4 leg driver, pull-up (bit low)
XN4  d4 b4 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2   $ bit 4 leg driver, pull-down (bit high)
XP5  d5 b5 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4   $ bit 5 leg driver, pull-up (bit low)
XN5  d5 b5 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2   $ bit 5 leg driver, pull-down (bit high)
XP6  d6 b6 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4   $ bit 6 leg driver, pull-up (bit low)
XN6  d6 b6 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2   $ bit 6 leg driver, pull-down (bit high)
XNT  dt vdd vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2     $ terminating leg's switch: always on to vss, same Ron as a leg
* ladder: unit R = res_high_po W=1.41 L=33.8 (~8 kohm incl. heads); 2R = two units in series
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
* span: Ra (0.75 R) to vdd and Rb (1.30 R) to vss at the ladder output (the MSB node, vctl)
XRA  vdd  vctl vss sky130_fd_pr__res_high_po W=1.41 L=25.1   $ Ra ~6.0 kohm: sets the top of the span (code 0)
XRB  vctl vss  vss sky130_fd_pr__res_high_po W=1.41 L=44.4   $ Rb ~10.4 kohm: sets the bottom of the span (code 127)
XMC  vss  vctl vss vss sky130_fd_pr__nfet_01v8 W=120 L=2 nf=24 m=2   $ vctl decoupling: 480 um2, ~4 pF; L=2 so that it still works at 2 GHz
.ends bias_dac
