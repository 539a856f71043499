b_slicer: slicer clk->q, offset and hysteresis, aperture, kickback at the pad, offset through the pad, supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/rx_pad.spice
.include ../spice/slicer.spice
.include ../spice/vref_path.spice
*
* Clocks: 1 GHz CMOS, 50 % duty, 30 ps edges. ck's rising edge crosses vdd/2 at t0 + n ns,
* t0 = 1.015 ns; ckb is its complement from 0.5 ns on (both start low: all slicers in reset at the
* operating point, none balanced on its regenerative point).
.param t0=1.015n
Vck   ck  0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
Vckb  ckb 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
* vref = vdd/2 from a divider, decoupled on chip (2 pF); each group of slicers below has its own,
* so one group's kickback does not move another's threshold
Vdd   vdd 0 {vdd}
Rv1   vdd vref 10k
Rv2   vref 0 10k
Cvr   vref 0 2p
*
* 1) clk->q at 10 mV and 400 mV overdrive: inp alternates +-od each cycle, changing at mid clock-low
*    (+ at the edges of odd ns, - at even ns). Own supply for the current figure.
Vdds  vdds 0 {vdd}
Vd10  d10 0 pulse({vdd/2-10m} {vdd/2+10m} 0.75n 20p 20p 980p 2n)
Vd400 d400 0 pulse({vdd/2-400m} {vdd/2+400m} 0.75n 20p 20p 980p 2n)
Rv3   vdd vr1 10k
Rv4   vr1 0 10k
Cvr1  vr1 0 2p
Xs10  d10  vr1 ck q10  q10b  vdds 0 slicer
Xs400 d400 vr1 ck q400 q400b vdd 0 slicer
Cl1   q10  0 4f
Cl2   q10b 0 4f
Cl3   q400 0 4f
Cl4   q400b 0 4f
.meas tran tcq_r10  trig v(ck) val={vdd/2} td=4.9n rise=1 targ v(q10)  val={vdd/2} td=4.9n rise=1
.meas tran tcq_f10  trig v(ck) val={vdd/2} td=5.9n rise=1 targ v(q10)  val={vdd/2} td=5.9n fall=1
.meas tran tcq_r400 trig v(ck) val={vdd/2} td=4.9n rise=1 targ v(q400) val={vdd/2} td=4.9n rise=1
.meas tran tcq_f400 trig v(ck) val={vdd/2} td=5.9n rise=1 targ v(q400) val={vdd/2} td=5.9n fall=1
* supply current of one slicer deciding every cycle (toggling output, 4 fF loads), uA
.meas tran idds avg i(Vdds) from=4n to=12n
.meas tran idd_slicer_ua param='-idds*1e6'
*
* 2) Offset and hysteresis: inp ramps 0.5 mV a cycle through vref, up in Xsu and down in Xsd;
*    the cycle whose decision first changes gives the trip point (midway between two cycles).
Rv5   vdd vr2 10k
Rv6   vr2 0 10k
Cvr2  vr2 0 2p
Bru   ru 0 V = v(vr2) - 15m + 0.5m*(time - {t0})*1e9
Brd   rd 0 V = v(vr2) + 15m - 0.5m*(time - {t0})*1e9
Xsu   ru vr2 ck qu qub vdd 0 slicer
Xsd   rd vr2 ck qd qdb vdd 0 slicer
.meas tran tqu when v(qu)={vdd/2} rise=1 td=2n
.meas tran tqd when v(qd)={vdd/2} fall=1 td=2n
.meas tran vtrip_up_mv param='-15 + 0.5*(floor((tqu-t0)*1e9) - 0.5)'
.meas tran vtrip_dn_mv param='15 - 0.5*(floor((tqd-t0)*1e9) - 0.5)'
.meas tran offset_mv   param='(vtrip_up_mv + vtrip_dn_mv)/2'
.meas tran hyst_mv     param='vtrip_up_mv - vtrip_dn_mv'
*
* 3) Aperture, swept in time: in cycle n (clock edge at t0 + n ns) the input steps at
*    tau_n = -30 ps + 3 ps*n relative to the clock's mid crossing (30 ps linear edge; to +192 ps by
*    the run's end, wide enough for the flip at ss, 1.71 V, -40 C), and returns
*    400 ps after the edge (evaluation is over). The decision flips once along the sweep; reference: an ideal
*    vdd/2 source, so the figure is the slicer's window and not its reference's kickback.
*    fr / ff: full-swing rising / falling steps (0.1 <-> vdd-0.1): flip points t_r, t_f;
*             aperture_fs = |t_r - t_f| (the setup-plus-hold window of a data eye).
*    w10 / w90: the sampling weight, from small steps vref+v0 -> vref+v0-k*v0 (v0 = 50 mV):
*             the decision flips where the weight left after tau is 1/k; k = 10/9 and 10 give its
*             10 % and 90 % points; aperture_w = t90 - t10 (10-90 % width of the sampling window).
.param tau0=-30p dtau=3p tre=30p
.func apph(t) {t - t0 + 0.5n - floor((t - t0 + 0.5n)*1e9)*1n - 0.5n}
.func aptau(t) {tau0 + dtau*floor((t - t0 + 0.5n)*1e9)}
.func apstep(t) {min(max((apph(t) - aptau(t))/tre + 0.5, 0), 1)*min(max((0.4n - apph(t))/tre + 0.5, 0), 1)}
Bfr   afr 0 V = 0.1 + ({vdd}-0.2)*apstep(time)
Bff   aff 0 V = {vdd} - 0.1 - ({vdd}-0.2)*apstep(time)
Vri   vri 0 {vdd/2}
Bw10  aw1 0 V = v(vri) + 50m - (10/9)*50m*apstep(time)
Bw90  aw9 0 V = v(vri) + 50m - 10*50m*apstep(time)
Xafr  afr vri ck qfr qfrb vdd 0 slicer
Xaff  aff vri ck qff qffb vdd 0 slicer
Xaw1  aw1 vri ck qw1 qw1b vdd 0 slicer
Xaw9  aw9 vri ck qw9 qw9b vdd 0 slicer
.meas tran tfr when v(qfr)={vdd/2} fall=1 td=1.5n
.meas tran tff when v(qff)={vdd/2} rise=1 td=1.5n
.meas tran tw1 when v(qw1)={vdd/2} rise=1 td=1.5n
.meas tran tw9 when v(qw9)={vdd/2} rise=1 td=1.5n
.meas tran t_r_ps   param='(tau0 + dtau*(floor((tfr-t0)*1e9) - 0.5))*1e12'
.meas tran t_f_ps   param='(tau0 + dtau*(floor((tff-t0)*1e9) - 0.5))*1e12'
.meas tran t10_ps   param='(tau0 + dtau*(floor((tw1-t0)*1e9) - 0.5))*1e12'
.meas tran t90_ps   param='(tau0 + dtau*(floor((tw9-t0)*1e9) - 0.5))*1e12'
.meas tran aperture_fs_ps param='abs(t_r_ps - t_f_ps)'
.meas tran aperture_w_ps  param='t90_ps - t10_ps'
*
* 4) Kickback at the pad: a 50 ohm source holds the pad at a DC level; rx_pad (200 fF) and two
*    slicers (even on ck, odd on ckb, as in the lane) on in, their inm on vrs through vref_path from
*    an own vref divider each (as spice/lane.spice wires them).
*    Levels: 0.1 V, vref + 10 mV, vdd - 0.1 V. Figures: largest excursion from the DC level and
*    peak-to-peak at the pad (and peak-to-peak at in, at the vref node, and of in - vrs, the
*    differential part the slicers see).
.subckt kbcell ck ckb vdd lvl=0.9
Vs   src 0 {lvl}
Rs   src pad 50
Xp   pad in vdd 0 rx_pad
Rk1  vdd vr 10k
Rk2  vr 0 10k
Ck   vr 0 2p
Xvp  vr vrs vdd 0 vref_path
Xe   in vrs ck  qe qeb vdd 0 slicer
Xo   in vrs ckb qo qob vdd 0 slicer
.ends kbcell
Xk1  ck ckb vdd kbcell lvl=0.1
Xk2  ck ckb vdd kbcell lvl={vdd/2+10m}
Xk3  ck ckb vdd kbcell lvl={vdd-0.1}
.meas tran kpl pp v(xk1.pad) from=4n to=8n
.meas tran kpm pp v(xk2.pad) from=4n to=8n
.meas tran kph pp v(xk3.pad) from=4n to=8n
.meas tran kim pp v(xk2.in)  from=4n to=8n
.meas tran kvr pp v(xk2.vr)  from=4n to=8n
.meas tran kdf pp par('v(xk2.in) - v(xk2.vrs)') from=4n to=8n
.meas tran kminl min v(xk1.pad) from=4n to=8n
.meas tran kmaxl max v(xk1.pad) from=4n to=8n
.meas tran kminm min v(xk2.pad) from=4n to=8n
.meas tran kmaxm max v(xk2.pad) from=4n to=8n
.meas tran kminh min v(xk3.pad) from=4n to=8n
.meas tran kmaxh max v(xk3.pad) from=4n to=8n
* largest excursion from the pad's DC level (the source's, no DC current flows), mV
.meas tran kick_pk_lo_mv  param='1e3*max(0.1-kminl, kmaxl-0.1)'
.meas tran kick_pk_mid_mv param='1e3*max(vdd/2+10m-kminm, kmaxm-vdd/2-10m)'
.meas tran kick_pk_hi_mv  param='1e3*max(vdd-0.1-kminh, kmaxh-vdd+0.1)'
.meas tran kick_pad_lo_mv  param='kpl*1e3'
.meas tran kick_pad_mid_mv param='kpm*1e3'
.meas tran kick_pad_hi_mv  param='kph*1e3'
.meas tran kick_in_mid_mv  param='kim*1e3'
.meas tran kick_vref_mv    param='kvr*1e3'
.meas tran kick_diff_mid_mv param='kdf*1e3'
*
* 5) Offset through the pad, both slicers firing: the pad ramps 0.5 mV a cycle through vdd/2 behind
*    50 ohm, up in Xou and down in Xod; rx_pad, vref_path from an own divider, even (ck) and odd
*    (ckb) slicers as in the lane. The even slicer samples the ramp at t0 + n ns, the odd one at
*    t0 + n ns - 0.5 ns; each one's first changed decision gives its trip point (midway).
.subckt ofcell ck ckb vdd dir=1
Bs   src 0 V = {vdd/2} + dir*(-20m + 0.5m*(time - 1.015n)*1e9)
Rs   src pad 50
Xp   pad in vdd 0 rx_pad
Rk1  vdd vr 10k
Rk2  vr 0 10k
Ck   vr 0 2p
Xvp  vr vrs vdd 0 vref_path
Xe   in vrs ck  qe qeb vdd 0 slicer
Xo   in vrs ckb qo qob vdd 0 slicer
.ends ofcell
Xou  ck ckb vdd ofcell dir=1
Xod  ck ckb vdd ofcell dir=-1
.meas tran tpeu when v(xou.qe)={vdd/2} rise=1 td=2n
.meas tran tpou when v(xou.qo)={vdd/2} rise=1 td=2n
.meas tran tped when v(xod.qe)={vdd/2} fall=1 td=2n
.meas tran tpod when v(xod.qo)={vdd/2} fall=1 td=2n
.meas tran pad_trip_up_e_mv param='-20 + 0.5*(floor((tpeu-t0)*1e9) - 0.5)'
.meas tran pad_trip_dn_e_mv param='20 - 0.5*(floor((tped-t0)*1e9) - 0.5)'
.meas tran pad_trip_up_o_mv param='-20 + 0.5*(floor((tpou-t0+0.5n)*1e9) - 1)'
.meas tran pad_trip_dn_o_mv param='20 - 0.5*(floor((tpod-t0+0.5n)*1e9) - 1)'
.meas tran pad_offset_e_mv param='(pad_trip_up_e_mv + pad_trip_dn_e_mv)/2'
.meas tran pad_offset_o_mv param='(pad_trip_up_o_mv + pad_trip_dn_o_mv)/2'
*
.ic v(q10)=0 v(q10b)={vdd} v(q400)=0 v(q400b)={vdd} v(qu)=0 v(qub)={vdd} v(qd)={vdd} v(qdb)=0
+ v(qfr)=0 v(qfrb)={vdd} v(qff)=0 v(qffb)={vdd} v(qw1)=0 v(qw1b)={vdd} v(qw9)=0 v(qw9b)={vdd}
+ v(xk1.qe)=0 v(xk1.qeb)={vdd} v(xk1.qo)=0 v(xk1.qob)={vdd} v(xk2.qe)=0 v(xk2.qeb)={vdd}
+ v(xk2.qo)=0 v(xk2.qob)={vdd} v(xk3.qe)=0 v(xk3.qeb)={vdd} v(xk3.qo)=0 v(xk3.qob)={vdd}
+ v(xou.qe)=0 v(xou.qeb)={vdd} v(xou.qo)=0 v(xou.qob)={vdd} v(xod.qe)={vdd} v(xod.qeb)=0
+ v(xod.qo)={vdd} v(xod.qob)=0
.tran 5p 75n
.end
