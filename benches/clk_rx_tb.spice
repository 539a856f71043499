* b_clkrx: clk_rx duty-cycle error, delay, output levels and current.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias_gen.spice
.include ../spice/clk_rx.spice
.include ../spice/cml_dcell.spice
.include ../spice/dll_pd.spice
*
* The forwarded clock: 1 GHz, 0..vdd, complementary legs, each through 50 ohm and 200 fF (bench
* stand-in for the package trace's source and the pad). xrx1 gets 100 ps edges, xrx2 150 ps edges,
* xrx3 unequal edges (80 ps rise, 150 ps fall on each leg). Each clk_rx drives what it drives in the
* lane: the first cml_dcell (vctl at 1.0 V) and dll_pd's ref input, plus 10 fF of wiring a side.
* Measures (outp - outn, after 20 ns): duty error = (high time - low time)/2, delay from the input
* crossing to the output crossing (rising), output high/low levels, supply current of xrx1.
vdd   vdd   0 {vdd}
vdd1  vdd1  0 {vdd}
vctl  vctl  0 1.0
xbg vbn vdd 0 bias_gen
* case 1: 100 ps edges
v1p s1p 0 pulse(0 {vdd} 0.2n 100p 100p 400p 1n)
v1n s1n 0 pulse({vdd} 0 0.2n 100p 100p 400p 1n)
r1p s1p i1p 50
r1n s1n i1n 50
c1p i1p 0 200f
c1n i1n 0 200f
xrx1 i1p i1n o1p o1n vbn vdd1 0 clk_rx
xd1  o1p o1n d1p d1n vctl vbn vdd 0 cml_dcell
xp1  o1p o1n d1n d1p lt1 vdd 0 dll_pd
cw1p o1p 0 10f
cw1n o1n 0 10f
* case 2: 150 ps edges
v2p s2p 0 pulse(0 {vdd} 0.175n 150p 150p 350p 1n)
v2n s2n 0 pulse({vdd} 0 0.175n 150p 150p 350p 1n)
r2p s2p i2p 50
r2n s2n i2n 50
c2p i2p 0 200f
c2n i2n 0 200f
xrx2 i2p i2n o2p o2n vbn vdd 0 clk_rx
xd2  o2p o2n d2p d2n vctl vbn vdd 0 cml_dcell
xp2  o2p o2n d2n d2p lt2 vdd 0 dll_pd
cw2p o2p 0 10f
cw2n o2n 0 10f
* case 3: 80 ps rise, 150 ps fall on each leg
v3p s3p 0 pulse(0 {vdd} 0.2n 80p 150p 385p 1n)
v3n s3n 0 pulse({vdd} 0 0.2n 150p 80p 385p 1n)
r3p s3p i3p 50
r3n s3n i3n 50
c3p i3p 0 200f
c3n i3n 0 200f
xrx3 i3p i3n o3p o3n vbn vdd 0 clk_rx
xd3  o3p o3n d3p d3n vctl vbn vdd 0 cml_dcell
xp3  o3p o3n d3n d3p lt3 vdd 0 dll_pd
cw3p o3p 0 10f
cw3n o3n 0 10f
bi1 i1 0 V = v(i1p) - v(i1n)
bi3 i3 0 V = v(i3p) - v(i3n)
bo1 o1 0 V = v(o1p) - v(o1n)
bo2 o2 0 V = v(o2p) - v(o2n)
bo3 o3 0 V = v(o3p) - v(o3n)
.tran 2p 26n
.meas tran hi1 trig v(o1) val=0 td=20n rise=1 targ v(o1) val=0 td=20n fall=1
.meas tran lo1 trig v(o1) val=0 td=20n fall=1 targ v(o1) val=0 td=20n rise=2
.meas tran duty_err_100ps param='(hi1-lo1)/2'
.meas tran hi2 trig v(o2) val=0 td=20n rise=1 targ v(o2) val=0 td=20n fall=1
.meas tran lo2 trig v(o2) val=0 td=20n fall=1 targ v(o2) val=0 td=20n rise=2
.meas tran duty_err_150ps param='(hi2-lo2)/2'
.meas tran hi3 trig v(o3) val=0 td=20n rise=1 targ v(o3) val=0 td=20n fall=1
.meas tran lo3 trig v(o3) val=0 td=20n fall=1 targ v(o3) val=0 td=20n rise=2
.meas tran duty_err_uneq param='(hi3-lo3)/2'
.meas tran in_hi3 trig v(i3) val=0 td=20n rise=1 targ v(i3) val=0 td=20n fall=1
.meas tran in_lo3 trig v(i3) val=0 td=20n fall=1 targ v(i3) val=0 td=20n rise=2
.meas tran duty_in_uneq param='(in_hi3-in_lo3)/2'
.meas tran tpd_rx trig v(i1) val=0 td=20n rise=1 targ v(o1) val=0 td=20n rise=1
.meas tran vhi_rx max v(o1p) from=20n to=26n
.meas tran vlo_rx min v(o1p) from=20n to=26n
.meas tran swing_rx param='vhi_rx-vlo_rx'
.meas tran idd_rx avg i(vdd1) from=20n to=26n
.end
