* b_clkrx: clk_rx duty-cycle error, delay, output levels, current, and stage 1's headroom at the crossing.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias_gen.spice
.include ../spice/clk_rx.spice
.include ../spice/cml_dcell.spice
.include ../spice/dll_pd.spice
*
* The forwarded clock: 1 GHz, complementary legs, each through 50 ohm and 200 fF (bench stand-in for the
* package trace's source and the pad). xrx1 gets 0..vdd with 100 ps edges, xrx2 150 ps edges, xrx3
* unequal edges (80 ps rise, 150 ps fall on each leg); xrx4 and xrx5 100 ps edges from a far end whose
* supply is 0.95 and 1.05 of the receiver's (0..0.95 vdd, 0..1.05 vdd). Each clk_rx drives what it drives
* in the lane: the first cml_dcell (vctl at 1.0 V) and dll_pd's ref input, plus 10 fF of wiring a side.
* Measures (outp - outn, after 20 ns): duty error = (high time - low time)/2, delay from the input
* crossing to the output crossing (rising), output high/low levels, supply current of xrx1; at the
* rising crossing of stage 1's gates (the pair balanced), for xrx1 and xrx4/xrx5: stage 1's tail Vds and Vdsat and current,
* each pair device's Vds, Vdsat and Vgs - Vth.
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
* cases 4 and 5: the far end's supply at 0.95 and 1.05 of vdd, 100 ps edges
v4p s4p 0 pulse(0 {0.95*vdd} 0.2n 100p 100p 400p 1n)
v4n s4n 0 pulse({0.95*vdd} 0 0.2n 100p 100p 400p 1n)
r4p s4p i4p 50
r4n s4n i4n 50
c4p i4p 0 200f
c4n i4n 0 200f
xrx4 i4p i4n o4p o4n vbn vdd 0 clk_rx
xd4  o4p o4n d4p d4n vctl vbn vdd 0 cml_dcell
xp4  o4p o4n d4n d4p lt4 vdd 0 dll_pd
cw4p o4p 0 10f
cw4n o4n 0 10f
v5p s5p 0 pulse(0 {1.05*vdd} 0.2n 100p 100p 400p 1n)
v5n s5n 0 pulse({1.05*vdd} 0 0.2n 100p 100p 400p 1n)
r5p s5p i5p 50
r5n s5n i5n 50
c5p i5p 0 200f
c5n i5n 0 200f
xrx5 i5p i5n o5p o5n vbn vdd 0 clk_rx
xd5  o5p o5n d5p d5n vctl vbn vdd 0 cml_dcell
xp5  o5p o5n d5n d5p lt5 vdd 0 dll_pd
cw5p o5p 0 10f
cw5n o5n 0 10f
.tran 2p 26n
* Every measure is in .control after run: a .meas line here would make batch mode run the transient twice.
.control
save all
+ @m.xrx1.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xrx1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrx1.xm1.msky130_fd_pr__nfet_01v8[vgs] @m.xrx1.xm1.msky130_fd_pr__nfet_01v8[vth]
+ @m.xrx1.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xrx1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrx1.xm2.msky130_fd_pr__nfet_01v8[vgs] @m.xrx1.xm2.msky130_fd_pr__nfet_01v8[vth]
+ @m.xrx1.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xrx1.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrx1.xmt1.msky130_fd_pr__nfet_01v8[id]
+ @m.xrx4.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xrx4.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrx4.xm1.msky130_fd_pr__nfet_01v8[vgs] @m.xrx4.xm1.msky130_fd_pr__nfet_01v8[vth]
+ @m.xrx4.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xrx4.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrx4.xmt1.msky130_fd_pr__nfet_01v8[id]
+ @m.xrx5.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xrx5.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrx5.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xrx5.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
run
let i1 = v(i1p) - v(i1n)
let i3 = v(i3p) - v(i3n)
let i4 = v(i4p) - v(i4n)
let i5 = v(i5p) - v(i5n)
let o1 = v(o1p) - v(o1n)
let o2 = v(o2p) - v(o2n)
let o3 = v(o3p) - v(o3n)
let o4 = v(o4p) - v(o4n)
let o5 = v(o5p) - v(o5n)
meas tran hi1 trig o1 val=0 td=20n rise=1 targ o1 val=0 td=20n fall=1
meas tran lo1 trig o1 val=0 td=20n fall=1 targ o1 val=0 td=20n rise=2
let duty_err_100ps = (hi1-lo1)/2
meas tran hi2 trig o2 val=0 td=20n rise=1 targ o2 val=0 td=20n fall=1
meas tran lo2 trig o2 val=0 td=20n fall=1 targ o2 val=0 td=20n rise=2
let duty_err_150ps = (hi2-lo2)/2
meas tran hi3 trig o3 val=0 td=20n rise=1 targ o3 val=0 td=20n fall=1
meas tran lo3 trig o3 val=0 td=20n fall=1 targ o3 val=0 td=20n rise=2
let duty_err_uneq = (hi3-lo3)/2
meas tran in_hi3 trig i3 val=0 td=20n rise=1 targ i3 val=0 td=20n fall=1
meas tran in_lo3 trig i3 val=0 td=20n fall=1 targ i3 val=0 td=20n rise=2
let duty_in_uneq = (in_hi3-in_lo3)/2
meas tran hi4 trig o4 val=0 td=20n rise=1 targ o4 val=0 td=20n fall=1
meas tran lo4 trig o4 val=0 td=20n fall=1 targ o4 val=0 td=20n rise=2
let duty_err_far095 = (hi4-lo4)/2
meas tran hi5 trig o5 val=0 td=20n rise=1 targ o5 val=0 td=20n fall=1
meas tran lo5 trig o5 val=0 td=20n fall=1 targ o5 val=0 td=20n rise=2
let duty_err_far105 = (hi5-lo5)/2
meas tran tpd_rx trig i1 val=0 td=20n rise=1 targ o1 val=0 td=20n rise=1
meas tran tpd_far095 trig i4 val=0 td=20n rise=1 targ o4 val=0 td=20n rise=1
meas tran tpd_far105 trig i5 val=0 td=20n rise=1 targ o5 val=0 td=20n rise=1
meas tran vhi_rx max v(o1p) from=20n to=26n
meas tran vlo_rx min v(o1p) from=20n to=26n
let swing_rx = vhi_rx - vlo_rx
meas tran swing_far095 pp v(o4p) from=20n to=26n
meas tran swing_far105 pp v(o5p) from=20n to=26n
meas tran idd1 avg i(vdd1) from=20n to=26n
let idd_rx = -idd1
* stage 1 at its gates' rising crossing
let g1 = v(i1p) - v(i1n)
let g4 = v(i4p) - v(i4n)
let g5 = v(i5p) - v(i5n)
meas tran tx1 when g1=0 rise=1 td=20n
meas tran tx4 when g4=0 rise=1 td=20n
meas tran tx5 when g5=0 rise=1 td=20n
let a1 = @m.xrx1.xm1.msky130_fd_pr__nfet_01v8[vds]
let b1 = @m.xrx1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let c1 = @m.xrx1.xm1.msky130_fd_pr__nfet_01v8[vgs] - @m.xrx1.xm1.msky130_fd_pr__nfet_01v8[vth]
let a2 = @m.xrx1.xm2.msky130_fd_pr__nfet_01v8[vds]
let b2 = @m.xrx1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let c2 = @m.xrx1.xm2.msky130_fd_pr__nfet_01v8[vgs] - @m.xrx1.xm2.msky130_fd_pr__nfet_01v8[vth]
let at = @m.xrx1.xmt1.msky130_fd_pr__nfet_01v8[vds]
let bt = @m.xrx1.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let it = @m.xrx1.xmt1.msky130_fd_pr__nfet_01v8[id]*1e6
let a4 = @m.xrx4.xm1.msky130_fd_pr__nfet_01v8[vds]
let b4 = @m.xrx4.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let c4 = @m.xrx4.xm1.msky130_fd_pr__nfet_01v8[vgs] - @m.xrx4.xm1.msky130_fd_pr__nfet_01v8[vth]
let at4 = @m.xrx4.xmt1.msky130_fd_pr__nfet_01v8[vds]
let bt4 = @m.xrx4.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let it4 = @m.xrx4.xmt1.msky130_fd_pr__nfet_01v8[id]*1e6
let a5 = @m.xrx5.xm1.msky130_fd_pr__nfet_01v8[vds]
let b5 = @m.xrx5.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let at5 = @m.xrx5.xmt1.msky130_fd_pr__nfet_01v8[vds]
let bt5 = @m.xrx5.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran pair_p_vds find a1 at=$&tx1
meas tran pair_p_vdsat find b1 at=$&tx1
meas tran pair_p_vov find c1 at=$&tx1
meas tran pair_n_vds find a2 at=$&tx1
meas tran pair_n_vdsat find b2 at=$&tx1
meas tran pair_n_vov find c2 at=$&tx1
meas tran tail_vds find at at=$&tx1
meas tran tail_vdsat find bt at=$&tx1
meas tran tail_id_ua find it at=$&tx1
meas tran tail_id_mean_ua avg it from=20n to=26n
meas tran far095_pair_vds find a4 at=$&tx4
meas tran far095_pair_vdsat find b4 at=$&tx4
meas tran far095_pair_vov find c4 at=$&tx4
meas tran far095_tail_vds find at4 at=$&tx4
meas tran far095_tail_vdsat find bt4 at=$&tx4
meas tran far095_tail_id_ua find it4 at=$&tx4
meas tran far105_pair_vds find a5 at=$&tx5
meas tran far105_pair_vdsat find b5 at=$&tx5
meas tran far105_tail_vds find at5 at=$&tx5
meas tran far105_tail_vdsat find bt5 at=$&tx5
meas tran gate_cross find v(i1p) at=$&tx1
meas tran gate_cross_far095 find v(i4p) at=$&tx4
let tail_margin = tail_vds - tail_vdsat
let far095_tail_margin = far095_tail_vds - far095_tail_vdsat
let far105_tail_margin = far105_tail_vds - far105_tail_vdsat
print duty_err_100ps duty_err_150ps duty_err_uneq duty_in_uneq duty_err_far095 duty_err_far105
print swing_rx idd_rx tail_margin far095_tail_margin far105_tail_margin
rusage all
.endc
.end
