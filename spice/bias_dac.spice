* bias_dac: 7-bit DAC for the delay line's control voltage vctl.
*
* Function: code = b6..b0 (b0 = LSB, CMOS levels) sets vctl; vctl falls as the code rises, so the
* cml_dcell varactors grow and the line delay rises monotonically with code.
*     vctl = vdd * (0.707 - 0.280 * code/127)  (1.27 V at code 0 .. 0.77 V at code 127, at 1.8 V)
* Only the part of the varactors' C-V curve that the corners need is spanned (code 0 fast enough at
* ss, code 127 slow enough at ff), so that where the lock sits one code moves the four-stage line by
* less than 4 ps. The span was set from the line bench (b_dline): with the first span, 0.75..0.43
* vdd, and the present cells, ss code 0 sat 32 ps inside its 425 ps and ff code 127 at 583 ps (runs
* build/h-bias/w16_dline_ss, _ff); with 0.707..0.427 vdd ss code 0 is 414.5 ps and ff code 127
* 585.8 ps, each ~10 ps inside the range rule, and the step at the lock is 3.72 / 2.82 / 3.82 ps
* a code at tt / ss / ff (runs build/h-bias/fin_dline_tt, fin2_dline_ss, fin_dline_ff; the largest
* step anywhere is 3.72 / 3.02 / 4.11 ps, the last at ff codes 84-88, away from its lock at codes
* 96-100).
* Topology: an R-2R ladder of identical res_high_po units (R = 8 kohm), each 2R leg driven by a
* CMOS inverter of its bit (leg at vss when the bit is 1), the LSB end terminated by 2R on an
* always-low inverter so that every 2R leg carries the same switch resistance. The ladder output
* (vdd*(127-code)/128, source resistance R) is compressed into the wanted span by Ra to vdd and Rb
* to vss: vctl = 0.282*Vladder + 0.427*vdd. Everything is a ratio of vdd, so vctl follows the supply
* as the delay cells' output common mode (vdd - 0.2 V) does. The output resistance is about 2.3 kohm;
* a 4 pF MOS capacitor holds vctl against the line's switching (the varactors' common-mode charge)
* and sets the settling: tau ~ 9 ns. Ripple: each delay cell's varactors put a 2 GHz current on
* vctl (about 0.18 mA at ff); the four cells' currents cancel when a stage is T/8, their second
* harmonics then 90 deg apart. At the lock vctl ripples 0.97 / 0.60 / 1.49 mV pp at tt / ss / ff;
* at code 64, where the ff line runs 92 ps a stage (66 deg steps), 8.8 mV (b_dline, runs
* build/h-bias/fin_dline_tt, fin2_dline_ss, fin_dline_ff; the cells' vctl currents split in a
* scratch run of the same line at ff). Capacitor fingers of L=2 or L=10 made no difference to it.
* R-2R is monotonic by construction when the legs match; the switch resistance (~0.1 kohm, < 1 % of 2R)
* is the same in every leg (the terminating leg has its own always-on switch).
* Measured (b_biasdac, runs build/h-bias/fin_biasdac_<corner>), tt / ss / ff: monotonic, least step
* 3.09 / 2.97 / 3.28 mV against a mean of 3.96 / 3.76 / 4.16 mV, MSB step 0.78 / 0.79 / 0.79 LSB;
* 0.6 % of the 63 -> 64 step left 10 ns after it at tt.
* Junction geometry of every MOS device: the drawn fingers' diffusions, 0.29 um long (for nf fingers
* of width Wf = W/nf: ad = ceil(nf/2)*Wf*0.29, pd = 2*ceil(nf/2)*(Wf + 0.29), as =
* (floor(nf/2)+1)*Wf*0.29, ps = 2*(floor(nf/2)+1)*(Wf + 0.29)); mult=N beside m=N.
.subckt bias_dac b0 b1 b2 b3 b4 b5 b6 vctl vdd vss
* bit inverters: leg k = NOT bk (W 10/24 um: on-resistance ~0.1 kohm, < 1 % of a 2R leg, so the MSB step stays near 1 LSB)
XP0  d0 b0 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 0 leg driver, pull-up (bit low)
XN0  d0 b0 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 0 leg driver, pull-down (bit high)
XP1  d1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 1 leg driver, pull-up (bit low)
XN1  d1 b1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 1 leg driver, pull-down (bit high)
XP2  d2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 2 leg driver, pull-up (bit low)
XN2  d2 b2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 2 leg driver, pull-down (bit high)
XP3  d3 b3 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 3 leg driver, pull-up (bit low)
XN3  d3 b3 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 3 leg driver, pull-down (bit high)
XP4  d4 b4 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 4 leg driver, pull-up (bit low)
XN4  d4 b4 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 4 leg driver, pull-down (bit high)
XP5  d5 b5 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 5 leg driver, pull-up (bit low)
XN5  d5 b5 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 5 leg driver, pull-down (bit high)
XP6  d6 b6 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ bit 6 leg driver, pull-up (bit low)
XN6  d6 b6 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ bit 6 leg driver, pull-down (bit high)
XNT  dt vdd vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ terminating leg's switch: always on to vss, same Ron as a leg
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
* span: Ra (0.661 R) to vdd and Rb (0.971 R) to vss at the ladder output (the MSB node, vctl); lengths
* from R(L) = R*(0.0287 + 0.02874*L/um), the heads' share fitted to the first cut's three lengths
XRA  vdd  vctl vss sky130_fd_pr__res_high_po W=1.41 L=22.0   $ Ra ~5.3 kohm: sets the top of the span (code 0)
XRB  vctl vss  vss sky130_fd_pr__res_high_po W=1.41 L=32.8   $ Rb ~7.8 kohm: sets the bottom of the span (code 127)
XMC  vss  vctl vss vss sky130_fd_pr__nfet_01v8 W=120 L=2 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 m=2 mult=2   $ vctl decoupling: 480 um2, ~4 pF; L=2 so that it still works at 2 GHz
.ends bias_dac
