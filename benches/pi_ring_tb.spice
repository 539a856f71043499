pi_ring_tb: 4 isolation buffers + 64-node ring from eight ideal CML taps at 1 GHz
* Bench b_ring. Eight ideal differential CML taps (high level vdd-0.05, 0.4 V single-ended swing,
* 250 ps 0-100 % edges), tap k true side at its midpoint at (k+1)*125 ps, complement 500 ps later.
* vbn from bias_gen (the lane's replica bias, so the buffers' tails follow the corner as in the lane).
* Each ring node carries a 4 fF stand-in for pi_mux (its off pass gate and wiring into the mux; the
* mux bench prints its real node load).
* Prints: ring common mode, node-to-complement swing (pp) at tap and mid-segment nodes, the phase of
* every node's differential zero crossing (node i against node i+32) against i*LSB (LSB = 15.625 ps),
* as ring DNL/INL in LSB (offset best fit, slope fixed at the LSB), the buffers' headroom (tail Vds,
* input-pair Vds, each less its Vdsat, worst over the cycle) and the ring's supply current.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias_gen.spice
.include ../spice/pi_ring.spice

.param T=1n tr=250p sw=0.4
.param vhi={vdd-0.05} vlo={vdd-0.05-sw}
Vdr vddr 0 {vdd}            $ ring supply (measured)
Vdl vddl 0 {vdd}            $ bias supply
Xbg vbn vddl 0 bias_gen     $ the lane's tail bias

Vt0p t0p 0 PULSE({vlo} {vhi} {125p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt0n t0n 0 PULSE({vlo} {vhi} {625p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt1p t1p 0 PULSE({vlo} {vhi} {250p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt1n t1n 0 PULSE({vlo} {vhi} {750p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt2p t2p 0 PULSE({vlo} {vhi} {375p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt2n t2n 0 PULSE({vlo} {vhi} {875p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt3p t3p 0 PULSE({vlo} {vhi} {500p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt3n t3n 0 PULSE({vlo} {vhi} {1000p-tr/2} {tr} {tr} {T/2-tr} {T})
Xring t0p t0n t1p t1n t2p t2n t3p t3n
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26
+ n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51
+ n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 vbn vddr 0 pi_ring
* pi_mux stand-in: 4 fF a node
Cm0 n0 0 4f
Cm1 n1 0 4f
Cm2 n2 0 4f
Cm3 n3 0 4f
Cm4 n4 0 4f
Cm5 n5 0 4f
Cm6 n6 0 4f
Cm7 n7 0 4f
Cm8 n8 0 4f
Cm9 n9 0 4f
Cm10 n10 0 4f
Cm11 n11 0 4f
Cm12 n12 0 4f
Cm13 n13 0 4f
Cm14 n14 0 4f
Cm15 n15 0 4f
Cm16 n16 0 4f
Cm17 n17 0 4f
Cm18 n18 0 4f
Cm19 n19 0 4f
Cm20 n20 0 4f
Cm21 n21 0 4f
Cm22 n22 0 4f
Cm23 n23 0 4f
Cm24 n24 0 4f
Cm25 n25 0 4f
Cm26 n26 0 4f
Cm27 n27 0 4f
Cm28 n28 0 4f
Cm29 n29 0 4f
Cm30 n30 0 4f
Cm31 n31 0 4f
Cm32 n32 0 4f
Cm33 n33 0 4f
Cm34 n34 0 4f
Cm35 n35 0 4f
Cm36 n36 0 4f
Cm37 n37 0 4f
Cm38 n38 0 4f
Cm39 n39 0 4f
Cm40 n40 0 4f
Cm41 n41 0 4f
Cm42 n42 0 4f
Cm43 n43 0 4f
Cm44 n44 0 4f
Cm45 n45 0 4f
Cm46 n46 0 4f
Cm47 n47 0 4f
Cm48 n48 0 4f
Cm49 n49 0 4f
Cm50 n50 0 4f
Cm51 n51 0 4f
Cm52 n52 0 4f
Cm53 n53 0 4f
Cm54 n54 0 4f
Cm55 n55 0 4f
Cm56 n56 0 4f
Cm57 n57 0 4f
Cm58 n58 0 4f
Cm59 n59 0 4f
Cm60 n60 0 4f
Cm61 n61 0 4f
Cm62 n62 0 4f
Cm63 n63 0 4f

.tran 1p 12n
.save all @m.xring.xmt0.msky130_fd_pr__nfet_01v8[vdsat] @m.xring.xma0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xring.xmb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xring.xmt0.msky130_fd_pr__nfet_01v8[vds]
+ @m.xring.xma0.msky130_fd_pr__nfet_01v8[vds] @m.xring.xmb0.msky130_fd_pr__nfet_01v8[vds]
.meas tran ring_cm avg par('(v(n4)+v(n36))/2') from=9n to=11n
.meas tran ring_cm_tap avg par('(v(n8)+v(n40))/2') from=9n to=11n
.meas tran ring_swing_n8 pp par('v(n8)-v(n40)') from=9n to=11n
.meas tran ring_swing_n4 pp par('v(n4)-v(n36)') from=9n to=11n
.meas tran ring_swing_n12 pp par('v(n12)-v(n44)') from=9n to=11n
.meas tran ring_swing_n1 pp par('v(n1)-v(n33)') from=9n to=11n
.meas tran ring_node_max max v(n8) from=9n to=11n
.meas tran ring_node_min min v(n8) from=9n to=11n
.meas tran i_ring_ua avg par('-i(Vdr)*1e6') from=9n to=11n
.meas tran tail_vds_min min v(xring.s0) from=9n to=11n

.control
run
let per = 1e-9
let lsb = per/64
let tw = 10e-9
* buffer 0 headroom: Vds less Vdsat of tail and input pair, worst over two periods
let mt = @m.xring.xmt0.msky130_fd_pr__nfet_01v8[vds] - @m.xring.xmt0.msky130_fd_pr__nfet_01v8[vdsat]
let ma = @m.xring.xma0.msky130_fd_pr__nfet_01v8[vds] - @m.xring.xma0.msky130_fd_pr__nfet_01v8[vdsat]
let mb = @m.xring.xmb0.msky130_fd_pr__nfet_01v8[vds] - @m.xring.xmb0.msky130_fd_pr__nfet_01v8[vdsat]
meas tran tail_margin min mt from=9n to=11n
meas tran pair_margin_a min ma from=9n to=11n
meas tran pair_margin_b min mb from=9n to=11n
let ph = vector(64)
* zero crossing of node i against node i+32, rising, in the 10th period
let dd = v(n0)-v(n32)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[0] = tz - tw
let dd = v(n1)-v(n33)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[1] = tz - tw
let dd = v(n2)-v(n34)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[2] = tz - tw
let dd = v(n3)-v(n35)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[3] = tz - tw
let dd = v(n4)-v(n36)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[4] = tz - tw
let dd = v(n5)-v(n37)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[5] = tz - tw
let dd = v(n6)-v(n38)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[6] = tz - tw
let dd = v(n7)-v(n39)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[7] = tz - tw
let dd = v(n8)-v(n40)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[8] = tz - tw
let dd = v(n9)-v(n41)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[9] = tz - tw
let dd = v(n10)-v(n42)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[10] = tz - tw
let dd = v(n11)-v(n43)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[11] = tz - tw
let dd = v(n12)-v(n44)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[12] = tz - tw
let dd = v(n13)-v(n45)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[13] = tz - tw
let dd = v(n14)-v(n46)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[14] = tz - tw
let dd = v(n15)-v(n47)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[15] = tz - tw
let dd = v(n16)-v(n48)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[16] = tz - tw
let dd = v(n17)-v(n49)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[17] = tz - tw
let dd = v(n18)-v(n50)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[18] = tz - tw
let dd = v(n19)-v(n51)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[19] = tz - tw
let dd = v(n20)-v(n52)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[20] = tz - tw
let dd = v(n21)-v(n53)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[21] = tz - tw
let dd = v(n22)-v(n54)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[22] = tz - tw
let dd = v(n23)-v(n55)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[23] = tz - tw
let dd = v(n24)-v(n56)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[24] = tz - tw
let dd = v(n25)-v(n57)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[25] = tz - tw
let dd = v(n26)-v(n58)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[26] = tz - tw
let dd = v(n27)-v(n59)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[27] = tz - tw
let dd = v(n28)-v(n60)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[28] = tz - tw
let dd = v(n29)-v(n61)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[29] = tz - tw
let dd = v(n30)-v(n62)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[30] = tz - tw
let dd = v(n31)-v(n63)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[31] = tz - tw
let dd = v(n32)-v(n0)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[32] = tz - tw
let dd = v(n33)-v(n1)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[33] = tz - tw
let dd = v(n34)-v(n2)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[34] = tz - tw
let dd = v(n35)-v(n3)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[35] = tz - tw
let dd = v(n36)-v(n4)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[36] = tz - tw
let dd = v(n37)-v(n5)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[37] = tz - tw
let dd = v(n38)-v(n6)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[38] = tz - tw
let dd = v(n39)-v(n7)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[39] = tz - tw
let dd = v(n40)-v(n8)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[40] = tz - tw
let dd = v(n41)-v(n9)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[41] = tz - tw
let dd = v(n42)-v(n10)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[42] = tz - tw
let dd = v(n43)-v(n11)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[43] = tz - tw
let dd = v(n44)-v(n12)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[44] = tz - tw
let dd = v(n45)-v(n13)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[45] = tz - tw
let dd = v(n46)-v(n14)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[46] = tz - tw
let dd = v(n47)-v(n15)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[47] = tz - tw
let dd = v(n48)-v(n16)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[48] = tz - tw
let dd = v(n49)-v(n17)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[49] = tz - tw
let dd = v(n50)-v(n18)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[50] = tz - tw
let dd = v(n51)-v(n19)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[51] = tz - tw
let dd = v(n52)-v(n20)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[52] = tz - tw
let dd = v(n53)-v(n21)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[53] = tz - tw
let dd = v(n54)-v(n22)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[54] = tz - tw
let dd = v(n55)-v(n23)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[55] = tz - tw
let dd = v(n56)-v(n24)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[56] = tz - tw
let dd = v(n57)-v(n25)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[57] = tz - tw
let dd = v(n58)-v(n26)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[58] = tz - tw
let dd = v(n59)-v(n27)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[59] = tz - tw
let dd = v(n60)-v(n28)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[60] = tz - tw
let dd = v(n61)-v(n29)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[61] = tz - tw
let dd = v(n62)-v(n30)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[62] = tz - tw
let dd = v(n63)-v(n31)
meas tran tz when dd=0 rise=1 td=$&tw
let ph[63] = tz - tw
* unwrap, then errors against i*LSB, offset removed (mean)
let u = ph
let k = 1
while k < 64
  let d = ph[k] - ph[k-1]
  if d < -per/2
    let d = d + per
  end
  let u[k] = u[k-1] + d
  let k = k + 1
end
let e = vector(64)
let dnl = vector(64)
let k = 0
while k < 64
  let e[k] = (u[k] - u[0])/lsb - k
  let k = k + 1
end
let k = 0
while k < 63
  let dnl[k] = e[k+1] - e[k]
  let k = k + 1
end
let dnl[63] = (u[0] + per - u[63])/lsb - 1
let inl = e - mean(e)
let ring_dnl_max = vecmax(abs(dnl))
let ring_inl_max = vecmax(abs(inl))
let ring_delay_ps = (mean(u - vector(64)*lsb) - 0)*1e12
print ring_dnl_max ring_inl_max ring_delay_ps
.endc
.end
