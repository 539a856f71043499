* b_dllpd: dll_pd's flip point on the delay line's own edges and on ideal edges, its input pairs' headroom.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias_gen.spice
.include ../spice/clk_rx.spice
.include ../spice/cml_dcell.spice
.include ../spice/dll_pd.spice
*
* Line (xpl): the forwarded clock (0..vdd, 100 ps edges, 50 ohm and 200 fF a leg) into clk_rx and four
* cml_dcell, each tap loaded as in the lane (40 fF); xpl compares the line input l0 with stage 3's
* output inverted, as in the lane. vctl is a DC source: a bisection of 13 short transients (5 ns each,
* late read as its mean over the last ns) finds the vctl where late flips. At the two vctl values that
* bracket it, the skew of t3's falling crossing against the l0 rising crossing it meets (fb after ref
* when > 0) is read in the last period; the flip point is their mean (0 for a detector with no offset
* on these edges; the DLL locks there).
* Ideal (xpi): the same detector on tanh-shaped CML pairs (high at vdd, 0.45 V swing), fb lagging ref by
* a DC skew sk, bisected in the same transients: its offset on ideal edges.
* Small swing (xs1, xs2): fb at 0.2 V swing with slow edges (the line's smallest tap swing is
* 0.31 V), +50 ps late (late should read 1) and -100 ps early (late should read 0).
* Headroom: in the last transient, Vds and Vdsat of xpl's four input devices at the crossing that
* turns them (ref pair at l0's rising crossing, fb pair at t3's falling crossing), and the tails' Vds.
vdd   vdd   0 {vdd}
vddp  vddp  0 {vdd}
vsp ckp_s 0 pulse(0 {vdd} 0.2n 100p 100p 400p 1n)
vsn ckn_s 0 pulse({vdd} 0 0.2n 100p 100p 400p 1n)
rsp ckp_s ckp 50
rsn ckn_s ckn 50
cpp ckp 0 200f
cpn ckn 0 200f
xbg  vbn vdd 0 bias_gen
xrx  ckp ckn l0p l0n vbn vdd 0 clk_rx
xd0  l0p l0n t0p t0n vctl vbn vdd 0 cml_dcell
xd1  t0p t0n t1p t1n vctl vbn vdd 0 cml_dcell
xd2  t1p t1n t2p t2n vctl vbn vdd 0 cml_dcell
xd3  t2p t2n t3p t3n vctl vbn vdd 0 cml_dcell
xpl  l0p l0n t3n t3p late vddp 0 dll_pd
vvc  vctl 0 dc 1.0
c0p t0p 0 40f
c0n t0n 0 40f
c1p t1p 0 40f
c1n t1n 0 40f
c2p t2p 0 40f
c2n t2n 0 40f
c3p t3p 0 40f
c3n t3n 0 40f
clp l0p 0 10f
cln l0n 0 10f
* ideal edges: skew sk (V = s), bisected
vsk sk 0 dc 0
brp rp 0 V = v(vdd)-0.225+0.225*tanh(3*sin(6.283185307e9*(time-0.25n)))
brn rn 0 V = v(vdd)-0.225-0.225*tanh(3*sin(6.283185307e9*(time-0.25n)))
bfp fp 0 V = v(vdd)-0.225+0.225*tanh(3*sin(6.283185307e9*(time-0.25n-v(sk))))
bfn fn 0 V = v(vdd)-0.225-0.225*tanh(3*sin(6.283185307e9*(time-0.25n-v(sk))))
xpi rp rn fp fn lti vdd 0 dll_pd
* small swing, slow edges: +50 ps (xs1) and -100 ps (xs2)
bgp gp 0 V = v(vdd)-0.1+0.1*tanh(1.5*sin(6.283185307e9*(time-0.25n-50p)))
bgn gn 0 V = v(vdd)-0.1-0.1*tanh(1.5*sin(6.283185307e9*(time-0.25n-50p)))
bhp hp 0 V = v(vdd)-0.1+0.1*tanh(1.5*sin(6.283185307e9*(time-0.25n+100p)))
bhn hn 0 V = v(vdd)-0.1-0.1*tanh(1.5*sin(6.283185307e9*(time-0.25n+100p)))
xs1 rp rn gp gn lts1 vdd 0 dll_pd
xs2 rp rn hp hn lts2 vdd 0 dll_pd
* loads: the synchroniser flop's input and wiring
cl  late 0 5f
cli lti  0 5f
cs1 lts1 0 5f
cs2 lts2 0 5f
bl0 l0 0 V = v(l0p) - v(l0n)
bt3 t3 0 V = v(t3p) - v(t3n)
bri ri 0 V = v(rp) - v(rn)
.control
* kept vectors live in the const plot (made before the first analysis), written by index
let nb = 13
let st = vector(16)
* st: 0 vctl lo (late = 1), 1 vctl hi (late = 0), 2 skew at lo, 3 skew at hi, 4 sk lo (late = 0), 5 sk hi,
*     6 small late (+50 ps), 7 small early (-100 ps), 8 vsup, 9 idd_pd
let hr = vector(12)
let st[0] = 0.40*1.8
let st[1] = 0.76*1.8
let st[4] = -20e-12
let st[5] = 20e-12
save all @m.xpl.xr1.msky130_fd_pr__nfet_01v8[vds] @m.xpl.xr1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpl.xr2.msky130_fd_pr__nfet_01v8[vds] @m.xpl.xr2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpl.xf1.msky130_fd_pr__nfet_01v8[vds] @m.xpl.xf1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpl.xf2.msky130_fd_pr__nfet_01v8[vds] @m.xpl.xf2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpl.xr1.msky130_fd_pr__nfet_01v8[vgs] @m.xpl.xr1.msky130_fd_pr__nfet_01v8[vth]
+ @m.xpl.xr5.msky130_fd_pr__nfet_01v8[vds] @m.xpl.xr5.msky130_fd_pr__nfet_01v8[vdsat]
let k = 0
while k < nb
  if k = 0
    let vm = st[0]
  else
    let vm = (st[0] + st[1])/2
  end
  let sm = (st[4] + st[5])/2
  alter vvc dc = vm
  alter vsk dc = sm
  tran 5p 5n
  let vsup = v(vdd)[0]
  let st[8] = vsup
  meas tran lavg avg v(late) from=4n to=5n
  meas tran liavg avg v(lti) from=4n to=5n
  meas tran tr0 when l0=0 rise=1 td=3.6n
  let tw = tr0 - 0.4e-9
  meas tran tf3 when t3=0 fall=1 td=$&tw
  let dd = tf3 - tr0
  if k = 0
    * the slow end must read late; else the range is wrong (reported as skew_lo_ps = -1e12)
    if lavg < vsup/2
      let st[2] = -1
    end
  else
    if lavg > vsup/2
      let st[0] = vm
      let st[2] = dd
    else
      let st[1] = vm
      let st[3] = dd
    end
  end
  if liavg > vsup/2
    let st[5] = sm
  else
    let st[4] = sm
  end
  if k = 1
    meas tran s1avg avg v(lts1) from=4n to=5n
    meas tran s2avg avg v(lts2) from=4n to=5n
    let st[6] = s1avg
    let st[7] = s2avg
    meas tran ipd avg i(vddp) from=4n to=5n
    let st[9] = -ipd
  end
  let k = k + 1
end
* headroom at the crossings of the last transient
meas tran trx when l0=0 rise=1 td=3.6n
let tw = trx - 0.4e-9
meas tran tfx when t3=0 fall=1 td=$&tw
let vr1 = @m.xpl.xr1.msky130_fd_pr__nfet_01v8[vds]
let sr1 = @m.xpl.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let vr2 = @m.xpl.xr2.msky130_fd_pr__nfet_01v8[vds]
let sr2 = @m.xpl.xr2.msky130_fd_pr__nfet_01v8[vdsat]
let vf1 = @m.xpl.xf1.msky130_fd_pr__nfet_01v8[vds]
let sf1 = @m.xpl.xf1.msky130_fd_pr__nfet_01v8[vdsat]
let vf2 = @m.xpl.xf2.msky130_fd_pr__nfet_01v8[vds]
let sf2 = @m.xpl.xf2.msky130_fd_pr__nfet_01v8[vdsat]
let gr1 = @m.xpl.xr1.msky130_fd_pr__nfet_01v8[vgs]
let hr1 = @m.xpl.xr1.msky130_fd_pr__nfet_01v8[vth]
let vt5 = @m.xpl.xr5.msky130_fd_pr__nfet_01v8[vds]
let st5 = @m.xpl.xr5.msky130_fd_pr__nfet_01v8[vdsat]
meas tran vds_ref_p find vr1 at=$&trx
meas tran vdsat_ref_p find sr1 at=$&trx
meas tran vds_ref_n find vr2 at=$&trx
meas tran vdsat_ref_n find sr2 at=$&trx
meas tran vds_fb_p find vf1 at=$&tfx
meas tran vdsat_fb_p find sf1 at=$&tfx
meas tran vds_fb_n find vf2 at=$&tfx
meas tran vdsat_fb_n find sf2 at=$&tfx
meas tran vgs_ref_p find gr1 at=$&trx
meas tran vth_ref_p find hr1 at=$&trx
meas tran vds_tail_ref find vt5 at=$&trx
meas tran vdsat_tail_ref find st5 at=$&trx
meas tran l0_cross_v find v(l0p) at=$&trx
let mg = vector(4)
let mg[0] = vds_ref_p - vdsat_ref_p
let mg[1] = vds_ref_n - vdsat_ref_n
let mg[2] = vds_fb_p - vdsat_fb_p
let mg[3] = vds_fb_n - vdsat_fb_n
let pair_margin_min = vecmin(mg)
let vctl_flip = (st[0] + st[1])/2
let vctl_bracket_mv = (st[1] - st[0])*1e3
let skew_lo_ps = st[2]*1e12
let skew_hi_ps = st[3]*1e12
let pd_line_flip_ps = (st[2] + st[3])/2*1e12
let pd_ideal_offset_ps = (st[4] + st[5])/2*1e12
let small_late = st[6]
let small_early = st[7]
let idd_pd_ua = st[9]*1e6
print pair_margin_min vctl_flip vctl_bracket_mv skew_lo_ps skew_hi_ps pd_line_flip_ps pd_ideal_offset_ps
print small_late small_early idd_pd_ua
rusage all
.endc
.end
