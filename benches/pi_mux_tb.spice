pi_mux_tb: 64:1 mux from 64 ideal ring phases at 1 GHz, all 64 codes, node load
* Bench b_mux. Node i is an ideal sine at the ring's common mode (vdd - 0.31 V), 0.115 V amplitude
* (0.46 V pp node-to-complement), phase -i*5.625 deg, behind 500 ohm (about a ring node's source
* resistance). Code c = s5..s0 held 3 ns each, 0..63, from t0 = 4 ns, bits changing 0.3 ns into a
* window. At each code the first rising zero crossing of outp - outn 1.6 ns or more after the change
* (settled) is taken; its phase against i*LSB gives the mux's own DNL/INL (LSB = 15.625 ps; INL:
* offset best fit, slope fixed at the LSB). Node load: current into n5 (member 5: its pass gate is off
* at code 0, held before t0), into n0 (selected at code 0, routed to xp) and into n8 (member 0 of group 1:
* on, driving its bus, not routed) over their sine swing: C = i_pp/(2*pi*f*v_pp) of the 0 V sense sources.
* Settling: at each code, the first rising crossing 0.5 ns or more after the select bits change against the one read
* (1.6 ns or more after the change), less whole periods; mux_settle_ps is the largest.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/pi_mux.spice
.param t0=4n tc=3n cm={vdd-0.31} a=0.115
Vdm vddm 0 {vdd}           $ mux supply (measured)
Vdl vddl 0 {vdd}

Vn0 u0 0 SIN({cm} {a} 1G 0 0 0.0)
Rn0 u0 w0 500
Vi0 w0 n0 0
Vn1 u1 0 SIN({cm} {a} 1G 0 0 -5.625)
Rn1 u1 n1 500
Vn2 u2 0 SIN({cm} {a} 1G 0 0 -11.25)
Rn2 u2 n2 500
Vn3 u3 0 SIN({cm} {a} 1G 0 0 -16.875)
Rn3 u3 n3 500
Vn4 u4 0 SIN({cm} {a} 1G 0 0 -22.5)
Rn4 u4 n4 500
Vn5 u5 0 SIN({cm} {a} 1G 0 0 -28.125)
Rn5 u5 w5 500
Vi5 w5 n5 0
Vn6 u6 0 SIN({cm} {a} 1G 0 0 -33.75)
Rn6 u6 n6 500
Vn7 u7 0 SIN({cm} {a} 1G 0 0 -39.375)
Rn7 u7 n7 500
Vn8 u8 0 SIN({cm} {a} 1G 0 0 -45.0)
Rn8 u8 w8 500
Vi8 w8 n8 0
Vn9 u9 0 SIN({cm} {a} 1G 0 0 -50.625)
Rn9 u9 n9 500
Vn10 u10 0 SIN({cm} {a} 1G 0 0 -56.25)
Rn10 u10 n10 500
Vn11 u11 0 SIN({cm} {a} 1G 0 0 -61.875)
Rn11 u11 n11 500
Vn12 u12 0 SIN({cm} {a} 1G 0 0 -67.5)
Rn12 u12 n12 500
Vn13 u13 0 SIN({cm} {a} 1G 0 0 -73.125)
Rn13 u13 n13 500
Vn14 u14 0 SIN({cm} {a} 1G 0 0 -78.75)
Rn14 u14 n14 500
Vn15 u15 0 SIN({cm} {a} 1G 0 0 -84.375)
Rn15 u15 n15 500
Vn16 u16 0 SIN({cm} {a} 1G 0 0 -90.0)
Rn16 u16 n16 500
Vn17 u17 0 SIN({cm} {a} 1G 0 0 -95.625)
Rn17 u17 n17 500
Vn18 u18 0 SIN({cm} {a} 1G 0 0 -101.25)
Rn18 u18 n18 500
Vn19 u19 0 SIN({cm} {a} 1G 0 0 -106.875)
Rn19 u19 n19 500
Vn20 u20 0 SIN({cm} {a} 1G 0 0 -112.5)
Rn20 u20 n20 500
Vn21 u21 0 SIN({cm} {a} 1G 0 0 -118.125)
Rn21 u21 n21 500
Vn22 u22 0 SIN({cm} {a} 1G 0 0 -123.75)
Rn22 u22 n22 500
Vn23 u23 0 SIN({cm} {a} 1G 0 0 -129.375)
Rn23 u23 n23 500
Vn24 u24 0 SIN({cm} {a} 1G 0 0 -135.0)
Rn24 u24 n24 500
Vn25 u25 0 SIN({cm} {a} 1G 0 0 -140.625)
Rn25 u25 n25 500
Vn26 u26 0 SIN({cm} {a} 1G 0 0 -146.25)
Rn26 u26 n26 500
Vn27 u27 0 SIN({cm} {a} 1G 0 0 -151.875)
Rn27 u27 n27 500
Vn28 u28 0 SIN({cm} {a} 1G 0 0 -157.5)
Rn28 u28 n28 500
Vn29 u29 0 SIN({cm} {a} 1G 0 0 -163.125)
Rn29 u29 n29 500
Vn30 u30 0 SIN({cm} {a} 1G 0 0 -168.75)
Rn30 u30 n30 500
Vn31 u31 0 SIN({cm} {a} 1G 0 0 -174.375)
Rn31 u31 n31 500
Vn32 u32 0 SIN({cm} {a} 1G 0 0 -180.0)
Rn32 u32 n32 500
Vn33 u33 0 SIN({cm} {a} 1G 0 0 -185.625)
Rn33 u33 n33 500
Vn34 u34 0 SIN({cm} {a} 1G 0 0 -191.25)
Rn34 u34 n34 500
Vn35 u35 0 SIN({cm} {a} 1G 0 0 -196.875)
Rn35 u35 n35 500
Vn36 u36 0 SIN({cm} {a} 1G 0 0 -202.5)
Rn36 u36 n36 500
Vn37 u37 0 SIN({cm} {a} 1G 0 0 -208.125)
Rn37 u37 n37 500
Vn38 u38 0 SIN({cm} {a} 1G 0 0 -213.75)
Rn38 u38 n38 500
Vn39 u39 0 SIN({cm} {a} 1G 0 0 -219.375)
Rn39 u39 n39 500
Vn40 u40 0 SIN({cm} {a} 1G 0 0 -225.0)
Rn40 u40 n40 500
Vn41 u41 0 SIN({cm} {a} 1G 0 0 -230.625)
Rn41 u41 n41 500
Vn42 u42 0 SIN({cm} {a} 1G 0 0 -236.25)
Rn42 u42 n42 500
Vn43 u43 0 SIN({cm} {a} 1G 0 0 -241.875)
Rn43 u43 n43 500
Vn44 u44 0 SIN({cm} {a} 1G 0 0 -247.5)
Rn44 u44 n44 500
Vn45 u45 0 SIN({cm} {a} 1G 0 0 -253.125)
Rn45 u45 n45 500
Vn46 u46 0 SIN({cm} {a} 1G 0 0 -258.75)
Rn46 u46 n46 500
Vn47 u47 0 SIN({cm} {a} 1G 0 0 -264.375)
Rn47 u47 n47 500
Vn48 u48 0 SIN({cm} {a} 1G 0 0 -270.0)
Rn48 u48 n48 500
Vn49 u49 0 SIN({cm} {a} 1G 0 0 -275.625)
Rn49 u49 n49 500
Vn50 u50 0 SIN({cm} {a} 1G 0 0 -281.25)
Rn50 u50 n50 500
Vn51 u51 0 SIN({cm} {a} 1G 0 0 -286.875)
Rn51 u51 n51 500
Vn52 u52 0 SIN({cm} {a} 1G 0 0 -292.5)
Rn52 u52 n52 500
Vn53 u53 0 SIN({cm} {a} 1G 0 0 -298.125)
Rn53 u53 n53 500
Vn54 u54 0 SIN({cm} {a} 1G 0 0 -303.75)
Rn54 u54 n54 500
Vn55 u55 0 SIN({cm} {a} 1G 0 0 -309.375)
Rn55 u55 n55 500
Vn56 u56 0 SIN({cm} {a} 1G 0 0 -315.0)
Rn56 u56 n56 500
Vn57 u57 0 SIN({cm} {a} 1G 0 0 -320.625)
Rn57 u57 n57 500
Vn58 u58 0 SIN({cm} {a} 1G 0 0 -326.25)
Rn58 u58 n58 500
Vn59 u59 0 SIN({cm} {a} 1G 0 0 -331.875)
Rn59 u59 n59 500
Vn60 u60 0 SIN({cm} {a} 1G 0 0 -337.5)
Rn60 u60 n60 500
Vn61 u61 0 SIN({cm} {a} 1G 0 0 -343.125)
Rn61 u61 n61 500
Vn62 u62 0 SIN({cm} {a} 1G 0 0 -348.75)
Rn62 u62 n62 500
Vn63 u63 0 SIN({cm} {a} 1G 0 0 -354.375)
Rn63 u63 n63 500
Vs0 s0 0 PULSE(0 {vdd} {t0+1*tc+300p} 50p 50p {1*tc-50p} {2*tc})
Vs1 s1 0 PULSE(0 {vdd} {t0+2*tc+300p} 50p 50p {2*tc-50p} {4*tc})
Vs2 s2 0 PULSE(0 {vdd} {t0+4*tc+300p} 50p 50p {4*tc-50p} {8*tc})
Vs3 s3 0 PULSE(0 {vdd} {t0+8*tc+300p} 50p 50p {8*tc-50p} {16*tc})
Vs4 s4 0 PULSE(0 {vdd} {t0+16*tc+300p} 50p 50p {16*tc-50p} {32*tc})
Vs5 s5 0 PULSE(0 {vdd} {t0+32*tc+300p} 50p 50p {32*tc-50p} {64*tc})
Xmux n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25
+ n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49
+ n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 s0 s1 s2 s3 s4 s5 outp outn vddm 0 pi_mux
* cml2cmos input stand-in: two nfet gates a side and wiring
Cop outp 0 15f
Con outn 0 15f
.tran 5p {t0+64*tc+1n}
* Every measure is in .control after run: a .meas line here would make batch mode run the
* transient twice.
.control
run
let t0 = 4e-9
let tc = 3e-9
let tq = t0 - 2e-9
let tend = t0 + 64*tc
let dd = v(outp) - v(outn)
let imux = -i(Vdm)*1e6
* output levels and swing at code 0, before the first code change; supply current over all codes
meas tran mux_outp_max max v(outp) from=$&tq to=$&t0
meas tran mux_outp_min min v(outp) from=$&tq to=$&t0
meas tran mux_out_swing_pp pp dd from=$&tq to=$&t0
meas tran i_mux_ua avg imux from=$&t0 to=$&tend
meas tran in5_pp pp i(Vi5) from=2n to=4n
meas tran in0_pp pp i(Vi0) from=2n to=4n
meas tran vn5_pp pp v(n5) from=2n to=4n
meas tran vn0_pp pp v(n0) from=2n to=4n
meas tran in8_pp pp i(Vi8) from=2n to=4n
meas tran vn8_pp pp v(n8) from=2n to=4n
let node_c_off_ff = in5_pp/(2*3.14159265*1e9*vn5_pp)*1e15
let node_c_sel_ff = in0_pp/(2*3.14159265*1e9*vn0_pp)*1e15
let node_c_member_ff = in8_pp/(2*3.14159265*1e9*vn8_pp)*1e15
print node_c_off_ff node_c_sel_ff node_c_member_ff
let per = 1e-9
let lsb = per/64
let ph = vector(64)
let sett = vector(64)
let k = 0
while k < 64
  let ts = t0 + tc*k + 1e-9
  let td = t0 + tc*k + 1.9e-9
  let ta = t0 + tc*k + 0.8e-9
  meas tran tz when dd=0 rise=1 td=$&td
  meas tran ty when dd=0 rise=1 td=$&ta
  let ph[k] = tz - ts
  let sett[k] = abs(tz - ty - floor((tz - ty)/per + 0.5)*per)
  let k = k + 1
end
let mux_settle_ps = vecmax(sett)*1e12
print mux_settle_ps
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
let mux_dnl_max = vecmax(abs(dnl))
let mux_inl_max = vecmax(abs(inl))
let mux_delay_ps = mean(u - vector(64)*lsb)*1e12
print mux_dnl_max mux_inl_max mux_delay_ps
rusage all
.endc
.end
