pi_path_tb: pi_ring + pi_mux + cml2cmos from eight ideal CML taps at 1 GHz, all 64 codes
* Bench b_pi. Eight ideal differential CML sources (high level vdd-0.05, 0.4 V single-ended swing, 250
* ps 0-100 % edges, about the 10-90 % edge of a 125 ps CML stage); tap k true side crosses its
* midpoint at (k+1)*125 ps (45 deg*(k+1) after the line input), its complement 500 ps later. vbn from
* a unit mirror fed by an ideal 50 uA (the convention's unit sink). Code c = s5..s0 held 3 ns each,
* 0..63, from t0 = 12 ns. At each code the first ck rise (vdd/2) at least 1 ns after the code change
* is taken; its phase against the line input (0 deg = t3n's rising midpoint) is unwrapped over the 64
* codes. The select bits change 0.3 ns into a window; the edge read is the ck rise that follows the
* first rising crossing of the mux output (mp - mn) 1.6 ns or more after the change, so that the mux
* has settled (at ss its pass gates need more than 1 ns to settle within ~1 ps) whatever the
* cml2cmos delay at the corner. In LSB (15.625 ps): pi_dnl_max over the 64 steps of the circle (63 -> 0 included)
* against the nominal LSB; pi_inl_max best fit (slope fixed at the LSB, offset = mean); pi_inl_ep_max
* end-point (line through codes 0, 63).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/pi_ring.spice
.include ../spice/pi_mux.spice
.include ../spice/cml2cmos.spice

.param T=1n tr=250p sw=0.4 t0=12n tc=3n
.param vhi={vdd-0.05} vlo={vdd-0.05-sw}

Vdr vddr 0 {vdd}            $ ring supply (current measured alone)
Vdm vddm 0 {vdd}            $ mux + cml2cmos supply
Vdl vddl 0 {vdd}            $ bench logic (select sources are ideal: no current here)

* vbn: ideal 50 uA into a diode-connected unit sink (W=2 L=0.5), as bias_gen provides
Ib vddl vbn 50u
XMb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1

* eight CML taps: tkp midpoint at (k+1)*125 ps, tkn 500 ps later
Vt0p t0p 0 PULSE({vlo} {vhi} {125p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt0n t0n 0 PULSE({vlo} {vhi} {625p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt1p t1p 0 PULSE({vlo} {vhi} {250p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt1n t1n 0 PULSE({vlo} {vhi} {750p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt2p t2p 0 PULSE({vlo} {vhi} {375p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt2n t2n 0 PULSE({vlo} {vhi} {875p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt3p t3p 0 PULSE({vlo} {vhi} {500p-tr/2} {tr} {tr} {T/2-tr} {T})
Vt3n t3n 0 PULSE({vlo} {vhi} {1000p-tr/2} {tr} {tr} {T/2-tr} {T})

* select bits: code k from t0+k*tc; bits change 300 ps into a window (the edges read lie 1.6 ns or
* more after a change)
Vs0 s0 0 PULSE(0 {vdd} {t0+tc+300p} 50p 50p {tc-50p} {2*tc})
Vs1 s1 0 PULSE(0 {vdd} {t0+2*tc+300p} 50p 50p {2*tc-50p} {4*tc})
Vs2 s2 0 PULSE(0 {vdd} {t0+4*tc+300p} 50p 50p {4*tc-50p} {8*tc})
Vs3 s3 0 PULSE(0 {vdd} {t0+8*tc+300p} 50p 50p {8*tc-50p} {16*tc})
Vs4 s4 0 PULSE(0 {vdd} {t0+16*tc+300p} 50p 50p {16*tc-50p} {32*tc})
Vs5 s5 0 PULSE(0 {vdd} {t0+32*tc+300p} 50p 50p {32*tc-50p} {64*tc})

Xring t0p t0n t1p t1n t2p t2n t3p t3n
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 vbn vddr 0 pi_ring
Xmux n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 s0 s1 s2 s3 s4 s5 mp mn vddm 0 pi_mux
Xc2c mp mn ck ckb vddm 0 cml2cmos
* loads: two slicer clocks, a demux clock tree and the divider, lumped (architecture's 40 fF each)
Cck ck 0 40f
Cckb ckb 0 40f

.tran 5p {t0+64*tc+1n}
.save all @m.xring.xmt0.msky130_fd_pr__nfet_01v8[vdsat] @m.xring.xma0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xring.xmb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xring.xmt0.msky130_fd_pr__nfet_01v8[vds]
+ @m.xring.xma0.msky130_fd_pr__nfet_01v8[vds] @m.xring.xmb0.msky130_fd_pr__nfet_01v8[vds]

* ring common mode and node-to-complement swing at a tap node (n8), a mid-segment node (n4) and n12,
* over code 0 (t0-2n .. t0)
.meas tran ring_cm_n4 avg par('(v(n4)+v(n36))/2') from={t0-2n} to={t0}
.meas tran ring_cm_n8 avg par('(v(n8)+v(n40))/2') from={t0-2n} to={t0}
.meas tran ring_swing_n4 pp par('v(n4)-v(n36)') from={t0-2n} to={t0}
.meas tran ring_swing_n8 pp par('v(n8)-v(n40)') from={t0-2n} to={t0}
.meas tran ring_swing_n12 pp par('v(n12)-v(n44)') from={t0-2n} to={t0}
.meas tran ring_min_node min v(n4) from={t0-2n} to={t0}
.meas tran ring_max_node max v(n8) from={t0-2n} to={t0}
* mux output levels (CML) at code 0
.meas tran mux_outp_max max v(mp) from={t0-2n} to={t0}
.meas tran mux_outp_min min v(mp) from={t0-2n} to={t0}
* supply currents over the whole code sweep
.meas tran i_ring_ua avg par('-i(Vdr)*1e6') from={t0} to={t0+64*tc}
.meas tran i_mux_c2c_ua avg par('-i(Vdm)*1e6') from={t0} to={t0+64*tc}

.control
run
let vh = mean(v(vddm))/2
* ring buffer 0 headroom over code 0: Vds less Vdsat of its tail and input pair
let mt = @m.xring.xmt0.msky130_fd_pr__nfet_01v8[vds] - @m.xring.xmt0.msky130_fd_pr__nfet_01v8[vdsat]
let ma = @m.xring.xma0.msky130_fd_pr__nfet_01v8[vds] - @m.xring.xma0.msky130_fd_pr__nfet_01v8[vdsat]
let mb = @m.xring.xmb0.msky130_fd_pr__nfet_01v8[vds] - @m.xring.xmb0.msky130_fd_pr__nfet_01v8[vdsat]
meas tran ring_tail_margin min mt from=10n to=12n
meas tran ring_pair_margin_a min ma from=10n to=12n
meas tran ring_pair_margin_b min mb from=10n to=12n
let t0 = 12e-9
let tc = 3e-9
let per = 1e-9
let lsb = per/64
let ph = vector(64)
let dm = v(mp) - v(mn)
let k = 0
while k < 64
  let ts = t0 + tc*k + 1e-9
  let td = t0 + tc*k + 1.9e-9
  meas tran pi_tx when dm=0 rise=1 td=$&td
  let tx = pi_tx
  meas tran pi_edge when v(ck)=$&vh rise=1 td=$&tx
  let ph[k] = pi_edge - ts
  let k = k + 1
end
* unwrap (steps taken into (-T/2, T/2])
let u = ph
let k = 1
while k < 64
  let d = ph[k] - ph[k-1]
  if d < -per/2
    let d = d + per
  end
  if d > per/2
    let d = d - per
  end
  let u[k] = u[k-1] + d
  let k = k + 1
end
* end-point line: from code 0 to code 63 is 63 LSB nominally
let step = (u[63] - u[0])/63
* DNL over the 64 steps of the circle (63 -> 0 closes it, one period later), against the nominal LSB
let dnl = vector(64)
let k = 0
let mono = 1
while k < 63
  let dnl[k] = (u[k+1] - u[k])/lsb - 1
  if u[k+1] <= u[k]
    let mono = 0
  end
  let k = k + 1
end
let dnl[63] = (u[0] + per - u[63])/lsb - 1
if u[0] + per <= u[63]
  let mono = 0
end
* INL: best fit with the slope fixed at the nominal LSB (offset = mean), and end-point (codes 0, 63)
let e = vector(64)
let inl_ep = vector(64)
let k = 0
while k < 64
  let e[k] = (u[k] - u[0] - k*lsb)/lsb
  let inl_ep[k] = (u[k] - u[0] - k*step)/lsb
  let k = k + 1
end
let inl = e - mean(e)
let pi_dnl_max = vecmax(abs(dnl))
let pi_inl_max = vecmax(abs(inl))
let pi_inl_ep_max = vecmax(abs(inl_ep))
let pi_step_err_pct = (step/lsb - 1)*100
* code 0: ck rise against the line input, modulo one period
let d0 = ph[0]
while d0 >= per
  let d0 = d0 - per
end
let pi_delay_code0_ps = d0*1e12
let pi_monotonic = mono
* ck duty and skew at code 0 (window t0-3n .. t0): ck high time against T/2 (duty error), ckb rise
* after ck rise against T/2 (even/odd spacing), ckb fall against ck rise at vdd/2 (skew)
let ta = t0 - 3e-9
meas tran ck_r1 when v(ck)=$&vh rise=1 td=$&ta
meas tran ck_r2 when v(ck)=$&vh rise=2 td=$&ta
let tb = ck_r1
meas tran ck_f1 when v(ck)=$&vh fall=1 td=$&tb
meas tran ckb_r1 when v(ckb)=$&vh rise=1 td=$&tb
let tb = ck_r1 - 0.25e-9
meas tran ckb_f1 when v(ckb)=$&vh fall=1 td=$&tb
let ck_duty_err_ps = (ck_f1 - ck_r1 - (ck_r2 - ck_r1)/2)*1e12
let ck_ckb_rise_err_ps = (ckb_r1 - ck_r1 - (ck_r2 - ck_r1)/2)*1e12
let ck_skew_ps = (ckb_f1 - ck_r1)*1e12
print ck_duty_err_ps ck_ckb_rise_err_ps ck_skew_ps
print pi_dnl_max pi_inl_max pi_inl_ep_max pi_step_err_pct pi_delay_code0_ps pi_monotonic
.endc
.end
