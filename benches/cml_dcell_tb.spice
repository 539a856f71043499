* b_dcell: cml_dcell delay against vctl, output levels and current.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias_gen.spice
.include ../spice/cml_dcell.spice
*
* Four cells in a chain, as in the line: xa shapes the ideal CML source's edges, xb is measured, xc
* and xd load it as the next stage does. Each output carries 30 fF (a pi_ring buffer input) plus
* 10 fF of wiring. vbn from bias_gen. vctl (ideal source) steps through 0.70, 0.80 .. 1.40 V scaled
* by vdd/1.8 (bias_dac's output is a ratio of vdd), 20 ns each.
* Measures (rising edges from 0.2 ns, falling from 0.7 ns into a period, so that each finds its
* own edge pair): stage delay d<mV> (mean of rising and falling, xb input to xb output) at each vctl,
* the smallest step between neighbours (dstep_min > 0: delay falls monotonically as vctl rises),
* output high and low levels and swing at vctl = 1.0 V, the cell's supply current, the output swing
* (pp, single-ended) at every vctl step, and at the step whose delay is nearest 125 ps (the lock:
* the DLL holds four stages at T/2 at every corner) that swing, its delay and its vctl.
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
xbg vbn vdd 0 bias_gen
vctl vctl 0 pwl(0 {0.70*vdd/1.8} 20.0n {0.70*vdd/1.8} 20.1n {0.80*vdd/1.8} 40.0n
+ {0.80*vdd/1.8} 40.1n {0.90*vdd/1.8} 60.0n {0.90*vdd/1.8} 60.1n {1.00*vdd/1.8} 80.0n
+ {1.00*vdd/1.8} 80.1n {1.10*vdd/1.8} 100.0n {1.10*vdd/1.8} 100.1n {1.20*vdd/1.8} 120.0n
+ {1.20*vdd/1.8} 120.1n {1.30*vdd/1.8} 140.0n {1.30*vdd/1.8} 140.1n {1.40*vdd/1.8})
vip ip 0 pulse({vdd-0.45} {vdd} 0.2n 60p 60p 440p 1n)
vin in 0 pulse({vdd} {vdd-0.45} 0.2n 60p 60p 440p 1n)
xa ip in ap an vctl vbn vdd  0 cml_dcell
xb ap an bp bn vctl vbn vddb 0 cml_dcell
xc bp bn cp cn vctl vbn vdd  0 cml_dcell
xd cp cn dp dn vctl vbn vdd  0 cml_dcell
ca1 ap 0 40f
ca2 an 0 40f
cb1 bp 0 40f
cb2 bn 0 40f
cc1 cp 0 40f
cc2 cn 0 40f
cd1 dp 0 40f
cd2 dn 0 40f
ba a 0 V = v(ap) - v(an)
bb b 0 V = v(bp) - v(bn)
.tran 5p 160n
.meas tran r070 trig v(a) val=0 td=17n rise=1 targ v(b) val=0 td=17n rise=1
.meas tran f070 trig v(a) val=0 td=17.7n fall=1 targ v(b) val=0 td=17.7n fall=1
.meas tran d070 param='(r070+f070)/2'
.meas tran r080 trig v(a) val=0 td=37n rise=1 targ v(b) val=0 td=37n rise=1
.meas tran f080 trig v(a) val=0 td=37.7n fall=1 targ v(b) val=0 td=37.7n fall=1
.meas tran d080 param='(r080+f080)/2'
.meas tran r090 trig v(a) val=0 td=57n rise=1 targ v(b) val=0 td=57n rise=1
.meas tran f090 trig v(a) val=0 td=57.7n fall=1 targ v(b) val=0 td=57.7n fall=1
.meas tran d090 param='(r090+f090)/2'
.meas tran r100 trig v(a) val=0 td=77n rise=1 targ v(b) val=0 td=77n rise=1
.meas tran f100 trig v(a) val=0 td=77.7n fall=1 targ v(b) val=0 td=77.7n fall=1
.meas tran d100 param='(r100+f100)/2'
.meas tran r110 trig v(a) val=0 td=97n rise=1 targ v(b) val=0 td=97n rise=1
.meas tran f110 trig v(a) val=0 td=97.7n fall=1 targ v(b) val=0 td=97.7n fall=1
.meas tran d110 param='(r110+f110)/2'
.meas tran r120 trig v(a) val=0 td=117n rise=1 targ v(b) val=0 td=117n rise=1
.meas tran f120 trig v(a) val=0 td=117.7n fall=1 targ v(b) val=0 td=117.7n fall=1
.meas tran d120 param='(r120+f120)/2'
.meas tran r130 trig v(a) val=0 td=137n rise=1 targ v(b) val=0 td=137n rise=1
.meas tran f130 trig v(a) val=0 td=137.7n fall=1 targ v(b) val=0 td=137.7n fall=1
.meas tran d130 param='(r130+f130)/2'
.meas tran r140 trig v(a) val=0 td=157n rise=1 targ v(b) val=0 td=157n rise=1
.meas tran f140 trig v(a) val=0 td=157.7n fall=1 targ v(b) val=0 td=157.7n fall=1
.meas tran d140 param='(r140+f140)/2'
.meas tran dstep_min param='min(min(min(min(min(min(d070-d080,d080-d090),d090-d100),d100-d110),d110-d120),d120-d130),d130-d140)'
.meas tran vhi_v100 max v(bp) from=77n to=80n
.meas tran vlo_v100 min v(bp) from=77n to=80n
.meas tran swing_v100 param='vhi_v100-vlo_v100'
.meas tran idd_cell avg i(vddb) from=77n to=80n
.meas tran sw070 pp v(bp) from=17n to=20n
.meas tran sw080 pp v(bp) from=37n to=40n
.meas tran sw090 pp v(bp) from=57n to=60n
.meas tran sw100 pp v(bp) from=77n to=80n
.meas tran sw110 pp v(bp) from=97n to=100n
.meas tran sw120 pp v(bp) from=117n to=120n
.meas tran sw130 pp v(bp) from=137n to=140n
.meas tran sw140 pp v(bp) from=157n to=160n
.meas tran ne070 param='abs(d070-125p)'
.meas tran nsw070 param='sw070'
.meas tran nd070 param='d070'
.meas tran nv070 param='0.70*vdd/1.8'
.meas tran nsw080 param='abs(d080-125p) < ne070 ? sw080 : nsw070'
.meas tran nd080 param='abs(d080-125p) < ne070 ? d080 : nd070'
.meas tran nv080 param='abs(d080-125p) < ne070 ? 0.80*vdd/1.8 : nv070'
.meas tran ne080 param='min(abs(d080-125p), ne070)'
.meas tran nsw090 param='abs(d090-125p) < ne080 ? sw090 : nsw080'
.meas tran nd090 param='abs(d090-125p) < ne080 ? d090 : nd080'
.meas tran nv090 param='abs(d090-125p) < ne080 ? 0.90*vdd/1.8 : nv080'
.meas tran ne090 param='min(abs(d090-125p), ne080)'
.meas tran nsw100 param='abs(d100-125p) < ne090 ? sw100 : nsw090'
.meas tran nd100 param='abs(d100-125p) < ne090 ? d100 : nd090'
.meas tran nv100 param='abs(d100-125p) < ne090 ? 1.00*vdd/1.8 : nv090'
.meas tran ne100 param='min(abs(d100-125p), ne090)'
.meas tran nsw110 param='abs(d110-125p) < ne100 ? sw110 : nsw100'
.meas tran nd110 param='abs(d110-125p) < ne100 ? d110 : nd100'
.meas tran nv110 param='abs(d110-125p) < ne100 ? 1.10*vdd/1.8 : nv100'
.meas tran ne110 param='min(abs(d110-125p), ne100)'
.meas tran nsw120 param='abs(d120-125p) < ne110 ? sw120 : nsw110'
.meas tran nd120 param='abs(d120-125p) < ne110 ? d120 : nd110'
.meas tran nv120 param='abs(d120-125p) < ne110 ? 1.20*vdd/1.8 : nv110'
.meas tran ne120 param='min(abs(d120-125p), ne110)'
.meas tran nsw130 param='abs(d130-125p) < ne120 ? sw130 : nsw120'
.meas tran nd130 param='abs(d130-125p) < ne120 ? d130 : nd120'
.meas tran nv130 param='abs(d130-125p) < ne120 ? 1.30*vdd/1.8 : nv120'
.meas tran ne130 param='min(abs(d130-125p), ne120)'
.meas tran nsw140 param='abs(d140-125p) < ne130 ? sw140 : nsw130'
.meas tran nd140 param='abs(d140-125p) < ne130 ? d140 : nd130'
.meas tran nv140 param='abs(d140-125p) < ne130 ? 1.40*vdd/1.8 : nv130'
.meas tran ne140 param='min(abs(d140-125p), ne130)'
.meas tran swing_lock param='nsw140'
.meas tran d_lock param='nd140'
.meas tran vctl_lock param='nv140'
.end
