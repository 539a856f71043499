ring: pi_ring alone (drawn and extracted) from eight ideal 45-degree CML phases at 1 GHz, ring DNL
* Bench `ring` of signoff/ring.toml (row ring_dnl). signoff supplies the models, the corner, pi_ring (its
* extracted netlist) and, through [spice] include, bias_gen and pi_mux (for its level-1 cells).
* Inputs: eight ideal differential CML taps as the delay line's (high level vdd-0.05, 0.4 V single-ended
* swing, 250 ps 0-100 % edges as bench b_pi), tap k true side at its midpoint at (k+1)*125 ps, its
* complement 500 ps later.
* vbn from bias_gen, so the buffers' tails follow the lane's bias at each corner.
* Mux load: every node drives the pass gate of pi_mux's own level-1 cell (pi_mux_l1) with its member
* line off (gate at vdd), i.e. the load of an unselected node. The group buses are held at the ring's
* nominal common mode (vdd-0.31 V) by an ideal source, so each node sees its off gate to a quiet bus.
* Figures, read over the last three periods (8.5-11.5 ns, bias and ring settled):
*   dnl_lsb   the largest |step - LSB| / LSB over the 64 steps of the circle (63 -> 0 included) of the
*             node phases; LSB = 1 ns / 64. The 32 differential signals n(i) - n(i+32) give them: the
*             rising zero crossing is the phase of n(i), the falling one that of n(i+32), each the mean
*             over three periods.
*   inl_lsb   the largest |phase - (i*LSB + offset)| / LSB, offset the mean (best fit, slope fixed).
*   ring_cm, swing_mid_pp, swing_tap_pp  ring common mode (n4, n36) and node-to-complement swing at a
*             mid-segment node (n4 - n36) and at a tap (n8 - n40), V.
*   i_ring_ua the ring's supply current; vbn_v, vbn_ripple_pp  the bias and its ripple.
*   ring_cpu_s  this ngspice run's own CPU time (user + system, from /proc, at the end of the run).
* Pair mode (printed beside ring_dnl, no row of its own): a second copy of the ring from the same taps,
* nodes m0..m63, loaded by two whole pi_mux at codes 7 and 39 (outputs on 15 fF, cml2cmos's input as in
* b_mux), the pair of codes an RC solve of the ring (model/ring.py's ring, 9.2 fF a node, the mux's
* loads from b_mux) gives the largest DNL: both muxes on member 7, n7 and n39 routed by each.
*   dnl2_lsb, inl2_lsb, step2_min_lsb, step2_max_lsb  the same figures for that ring.

.param T=1n tr=250p sw=0.4
.param vhi={vdd-0.05} vlo={vdd-0.05-sw}
Vdr vddr 0 {vdd}            $ ring supply (its current is measured)
Vdl vddl 0 {vdd}            $ bias_gen and the mux cells' wells and member lines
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

* the mux's level-1 row: one off pass gate on every node (member lines at vdd)
Vbus bus 0 {vdd-0.31}
XL0 n0 n1 n2 n3 n4 n5 n6 n7 bus vddl vddl vddl vddl vddl vddl vddl vddl vddl pi_mux_l1
XL1 n8 n9 n10 n11 n12 n13 n14 n15 bus vddl vddl vddl vddl vddl vddl vddl vddl vddl pi_mux_l1
XL2 n16 n17 n18 n19 n20 n21 n22 n23 bus vddl vddl vddl vddl vddl vddl vddl vddl vddl pi_mux_l1
XL3 n24 n25 n26 n27 n28 n29 n30 n31 bus vddl vddl vddl vddl vddl vddl vddl vddl vddl pi_mux_l1
XL4 n32 n33 n34 n35 n36 n37 n38 n39 bus vddl vddl vddl vddl vddl vddl vddl vddl vddl pi_mux_l1
XL5 n40 n41 n42 n43 n44 n45 n46 n47 bus vddl vddl vddl vddl vddl vddl vddl vddl vddl pi_mux_l1
XL6 n48 n49 n50 n51 n52 n53 n54 n55 bus vddl vddl vddl vddl vddl vddl vddl vddl vddl pi_mux_l1
XL7 n56 n57 n58 n59 n60 n61 n62 n63 bus vddl vddl vddl vddl vddl vddl vddl vddl vddl pi_mux_l1

* pair mode: the ring again, two whole muxes at codes 7 (bit 1) and 39 (bit 2)
Xring2 t0p t0n t1p t1n t2p t2n t3p t3n
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26
+ m27 m28 m29 m30 m31 m32 m33 m34 m35 m36 m37 m38 m39 m40 m41 m42 m43 m44 m45 m46 m47 m48 m49 m50 m51
+ m52 m53 m54 m55 m56 m57 m58 m59 m60 m61 m62 m63 vbn vddr2 0 pi_ring
Vdr2 vddr2 0 {vdd}          $ the second ring's supply, apart so that i_ring_ua stays the first's
Vhi hi 0 {vdd}
Xmx1 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26
+ m27 m28 m29 m30 m31 m32 m33 m34 m35 m36 m37 m38 m39 m40 m41 m42 m43 m44 m45 m46 m47 m48 m49 m50 m51
+ m52 m53 m54 m55 m56 m57 m58 m59 m60 m61 m62 m63 hi hi hi 0 0 0 o1p o1n vddl 0 pi_mux
Xmx2 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26
+ m27 m28 m29 m30 m31 m32 m33 m34 m35 m36 m37 m38 m39 m40 m41 m42 m43 m44 m45 m46 m47 m48 m49 m50 m51
+ m52 m53 m54 m55 m56 m57 m58 m59 m60 m61 m62 m63 hi hi hi 0 0 hi o2p o2n vddl 0 pi_mux
Co1p o1p 0 15f
Co1n o1n 0 15f
Co2p o2p 0 15f
Co2n o2n 0 15f

* 5 ps largest step: node phases within 0.021 ps of 1 ps steps at tt, ss, ff, a quarter of the CPU
* (design failures, "Sign-off CPU")
.tran 5p 11.5n

.control
run
let per = 1e-9
let lsb = per/64
let tw = 8.5e-9
let tend = 11.5e-9
* levels over the window
let cm = (v(n4) + v(n36))/2
meas tran ring_cm avg cm from=8.5n to=11.5n
let dmid = v(n4) - v(n36)
meas tran swing_mid_pp pp dmid from=8.5n to=11.5n
let dtap = v(n8) - v(n40)
meas tran swing_tap_pp pp dtap from=8.5n to=11.5n
let iring = -i(Vdr)*1e6
meas tran i_ring_ua avg iring from=8.5n to=11.5n
meas tran vbn_v avg v(vbn) from=8.5n to=11.5n
meas tran vbn_ripple_pp pp v(vbn) from=8.5n to=11.5n
* phases: ph[i] of n(i), from the crossings of n(i) - n(i+32) in three periods after tw
let ph = vector(64)
let k = 0
while k < 32
  let kc = k + 32
  set ii = "$&k"
  set jj = "$&kc"
  let d = v(n$ii) - v(n$jj)
  meas tran r1 when d=0 rise=1 td=8.5n
  meas tran r2 when d=0 rise=2 td=8.5n
  meas tran r3 when d=0 rise=3 td=8.5n
  meas tran f1 when d=0 fall=1 td=8.5n
  meas tran f2 when d=0 fall=2 td=8.5n
  meas tran f3 when d=0 fall=3 td=8.5n
  let ph[k] = (r1 + r2 + r3 - 3*per)/3 - tw
  let ph[kc] = (f1 + f2 + f3 - 3*per)/3 - tw
  let k = k + 1
end
* steps around the circle, each wrapped into (-T/2, T/2]
let step = vector(64)
let k = 0
while k < 64
  let kn = k + 1
  if kn >= 64
    let kn = 0
  end
  let s = ph[kn] - ph[k]
  if s > per/2
    let s = s - per
  end
  if s <= -per/2
    let s = s + per
  end
  let step[k] = s
  let k = k + 1
end
let dnl_lsb = vecmax(abs(step - lsb))/lsb
let step_min_lsb = vecmin(step)/lsb
let step_max_lsb = vecmax(step)/lsb
* unwrapped phases against i*LSB, offset the mean
let u = vector(64)
let u[0] = 0
let k = 1
while k < 64
  let u[k] = u[k-1] + step[k-1]
  let k = k + 1
end
let e = (u - vector(64)*lsb)/lsb
let inl_lsb = vecmax(abs(e - mean(e)))
let circle_ps = (u[63] + step[63])*1e12
print dnl_lsb inl_lsb step_min_lsb step_max_lsb circle_ps
* the pair-mode ring, the same reading
let ph2 = vector(64)
let k = 0
while k < 32
  let kc = k + 32
  set ii = "$&k"
  set jj = "$&kc"
  let d = v(m$ii) - v(m$jj)
  meas tran r1 when d=0 rise=1 td=8.5n
  meas tran r2 when d=0 rise=2 td=8.5n
  meas tran r3 when d=0 rise=3 td=8.5n
  meas tran f1 when d=0 fall=1 td=8.5n
  meas tran f2 when d=0 fall=2 td=8.5n
  meas tran f3 when d=0 fall=3 td=8.5n
  let ph2[k] = (r1 + r2 + r3 - 3*per)/3 - tw
  let ph2[kc] = (f1 + f2 + f3 - 3*per)/3 - tw
  let k = k + 1
end
let step2 = vector(64)
let k = 0
while k < 64
  let kn = k + 1
  if kn >= 64
    let kn = 0
  end
  let s = ph2[kn] - ph2[k]
  if s > per/2
    let s = s - per
  end
  if s <= -per/2
    let s = s + per
  end
  let step2[k] = s
  let k = k + 1
end
let dnl2_lsb = vecmax(abs(step2 - lsb))/lsb
let step2_min_lsb = vecmin(step2)/lsb
let step2_max_lsb = vecmax(step2)/lsb
let u2 = vector(64)
let u2[0] = 0
let k = 1
while k < 64
  let u2[k] = u2[k-1] + step2[k-1]
  let k = k + 1
end
let e2 = (u2 - vector(64)*lsb)/lsb
let inl2_lsb = vecmax(abs(e2 - mean(e2)))
print dnl2_lsb inl2_lsb step2_min_lsb step2_max_lsb
* this run's own CPU time: user + system clock ticks of this ngspice process (Linux counts them in
* USER_HZ, 100 a second, whatever the kernel's own tick)
set pid = `pgrep -o -g 0 -x ngspice`
set ut = `cut -d" " -f14 /proc/$pid/stat`
set st = `cut -d" " -f15 /proc/$pid/stat`
let ring_cpu_s = ($ut + $st)/100
print ring_cpu_s
.endc
.end
