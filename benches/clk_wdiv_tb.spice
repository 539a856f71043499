b_wdiv: clk_wdiv delays from ck, clk250q - clk250, clk125 - clk250, duties, reset release, no runt
* Bench b_wdiv. ck/ckb: ideal CMOS at 1 GHz with 50 ps 0-100 % edges (40 ps 10-90 %, an estimate of
* the cml2cmos's edge into 40 fF, not measured here: the latency bench prints ck_rise_20_80_ps of the
* lane's own ck); ck rises through vdd/2 at 1.025 ns + n ns; ckb is its exact complement.
* 50 fF on each output (the logic's clock-tree root assumed in the block). Three dividers:
*   A: rstb released in the middle of ck high (5.33 ns), cleared again at 30.2 ns and released just
*      after a ck fall (32.75 ns); its own supply, for the current.
*   B: rstb rises through vdd/2 within 1 ps of a ck rising edge (6.025 ns), the synchroniser's worst case.
*   C: ck stopped (low, ckb high) through the reset and for 2.7 ns after its release at 3.3 ns; ck
*      starts at 6 ns: the counters start from the transient's operating point (their outputs may
*      sit high while ck is stopped) and are cleared by the two ck edges that raise run.
* Prints (ps unless named): delay from the ck rise (vdd/2) to the rise of clk250, clk250q, clk125
* (steady state, A, 12..28 ns); clk250q - clk250 (one ck period nominally) and clk125 - clk250 at a
* common rise; duties; ck rising edges from the release to the one that launches the first clk250
* rise (A, B, C); the narrowest first high or low pulse of each output after each release as a
* fraction of its nominal width (1 = no runt); the highest output level during a reset; supply
* current of A. wdiv_check_failures counts the measures that failed and the functional checks missed.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/clk_wdiv.spice
Vck   ck   0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
Vckb  ckb  0 pulse({vdd} 0 1n 50p 50p 450p 1n)
Vckc  ckc  0 pulse(0 {vdd} 6n 50p 50p 450p 1n)
Vckbc ckbc 0 pulse({vdd} 0 6n 50p 50p 450p 1n)
Vdd   vdd  0 {vdd}
Vdda  vdda 0 {vdd}             $ divider A alone (supply current)
Vra   ra 0 pwl(0 0 5.3n 0 5.36n {vdd} 30.2n {vdd} 30.26n 0 32.72n 0 32.78n {vdd})
Vrb   rb 0 pwl(0 0 5.995n 0 6.055n {vdd})
Vrc   rc 0 pwl(0 0 3.27n 0 3.33n {vdd})
XA    ck  ckb  ra a250 a250q a125 vdda 0 clk_wdiv
XB    ck  ckb  rb b250 b250q b125 vdd  0 clk_wdiv
XC    ckc ckbc rc c250 c250q c125 vdd  0 clk_wdiv
Cla1  a250  0 50f
Cla2  a250q 0 50f
Cla3  a125  0 50f
Clb1  b250  0 50f
Clb2  b250q 0 50f
Clb3  b125  0 50f
Clc1  c250  0 50f
Clc2  c250q 0 50f
Clc3  c125  0 50f
.tran 5p 44n
* Every measure is in .control after run: a .meas line here would make batch mode run the
* transient twice.
.control
run
let vh = mean(v(vdda))/2
let nfail = 0
let big = 1e30
* ck rises through vh at tck0 + n*per
let tck0 = 1.025e-9
let per = 1e-9
* --- held low in reset: A before its release, from 2 ns (the first ck edge, 1.025 ns, clears what
*     the operating point left); C from 6.7 ns (after its first ck edge) to 8.2 ns (before the
*     counters' first move on the third edge, 8.025 ns, has reached the outputs)
meas tran a_max_rst max v(a250) from=2n to=5.3n
meas tran aq_max_rst max v(a250q) from=2n to=5.3n
meas tran a8_max_rst max v(a125) from=2n to=5.3n
meas tran c_max_rst max v(c250) from=6.7n to=8.2n
meas tran cq_max_rst max v(c250q) from=6.7n to=8.2n
meas tran c8_max_rst max v(c125) from=6.7n to=8.2n
let lv = vector(6)
let lv[0] = a_max_rst
let lv[1] = aq_max_rst
let lv[2] = a8_max_rst
let lv[3] = c_max_rst
let lv[4] = cq_max_rst
let lv[5] = c8_max_rst
let wdiv_reset_level_max_v = vecmax(lv)
* --- steady state, A, from 12 ns
let t_a1 = big
let t_a2 = big
let t_af = big
let t_q1 = big
let t_qf = big
let t_81 = big
let t_82 = big
let t_8f = big
let t_a8 = big
meas tran t_a1 when v(a250)=$&vh rise=1 td=12n
meas tran t_a2 when v(a250)=$&vh rise=2 td=12n
meas tran t_af when v(a250)=$&vh fall=1 td=$&t_a1
meas tran t_q1 when v(a250q)=$&vh rise=1 td=$&t_a1
meas tran t_qf when v(a250q)=$&vh fall=1 td=$&t_q1
meas tran t_81 when v(a125)=$&vh rise=1 td=12n
meas tran t_82 when v(a125)=$&vh rise=2 td=12n
meas tran t_8f when v(a125)=$&vh fall=1 td=$&t_81
let tx = t_81 - 0.5e-9
meas tran t_a8 when v(a250)=$&vh rise=1 td=$&tx
if (t_a1 >= big) | (t_a2 >= big) | (t_af >= big) | (t_q1 >= big) | (t_qf >= big)
  let nfail = nfail + 1
end
if (t_81 >= big) | (t_82 >= big) | (t_8f >= big) | (t_a8 >= big)
  let nfail = nfail + 1
end
* the ck rise that launched each edge: the last one before it
let wdiv_clk250_delay_ps = (t_a1 - tck0 - floor((t_a1 - tck0)/per)*per)*1e12
let wdiv_clk250q_delay_ps = (t_q1 - tck0 - floor((t_q1 - tck0)/per)*per)*1e12
let wdiv_clk125_delay_ps = (t_81 - tck0 - floor((t_81 - tck0)/per)*per)*1e12
let wdiv_clk250q_after_clk250_ps = (t_q1 - t_a1)*1e12
let wdiv_clk125_minus_clk250_ps = (t_81 - t_a8)*1e12
let wdiv_period_clk250_ns = (t_a2 - t_a1)*1e9
let wdiv_period_clk125_ns = (t_82 - t_81)*1e9
let wdiv_duty_clk250_pct = 100*(t_af - t_a1)/(t_a2 - t_a1)
let wdiv_duty_clk250q_pct = 100*(t_qf - t_q1)/(t_a2 - t_a1)
let wdiv_duty_clk125_pct = 100*(t_8f - t_81)/(t_82 - t_81)
* falls: clk250q's one ck after clk250's (clk125 falls with a clk250 rise, not a fall)
let wdiv_fall_clk250q_after_clk250_ps = (t_qf - t_af)*1e12
* --- releases: ck edges from the release to the one that launches the first clk250 rise, and the
*     first high and low widths of each output (as a fraction of nominal; 1 = no runt)
let rw = vector(17)
* A, first release at 5.33 ns
let t_rel = 5.33e-9
let r1 = big
let r2 = big
let r3 = big
let f1 = big
let f2 = big
let f3 = big
let r1b = big
let r2b = big
let r3b = big
let r3c = big
meas tran r1 when v(a250)=$&vh rise=1 td=$&t_rel
meas tran f1 when v(a250)=$&vh fall=1 td=$&r1
meas tran r1b when v(a250)=$&vh rise=1 td=$&f1
meas tran r2 when v(a250q)=$&vh rise=1 td=$&t_rel
meas tran f2 when v(a250q)=$&vh fall=1 td=$&r2
meas tran r2b when v(a250q)=$&vh rise=1 td=$&f2
meas tran r3 when v(a125)=$&vh rise=1 td=$&t_rel
meas tran f3 when v(a125)=$&vh fall=1 td=$&r3
meas tran r3b when v(a125)=$&vh rise=1 td=$&f3
let tx = r3b - 0.5e-9
meas tran r3c when v(a250)=$&vh rise=1 td=$&tx
if (r1 >= big) | (r2 >= big) | (r3 >= big) | (f1 >= big) | (f2 >= big) | (f3 >= big)
  let nfail = nfail + 1
end
if (r1b >= big) | (r2b >= big) | (r3b >= big) | (r3c >= big)
  let nfail = nfail + 1
end
let wdiv_release_edges_a = floor((r1 - wdiv_clk250_delay_ps*1e-12 - tck0)/per + 0.5) - ceil((t_rel - tck0)/per) + 1
let wdiv_release_ns_a = (r1 - t_rel)*1e9
let rw[0] = (f1-r1)/2e-9
let rw[1] = (r1b-f1)/2e-9
let rw[2] = (f2-r2)/2e-9
let rw[3] = (r2b-f2)/2e-9
let rw[4] = (f3-r3)/4e-9
let rw[5] = (r3b-f3)/4e-9
* first clk250q rise one ck after the first clk250 rise; clk125 with the 1st and 3rd clk250 rises
let wdiv_first_q_after_ps = (r2 - r1)*1e12
let wdiv_first_125_minus_250_ps = (r3 - r1)*1e12
let wdiv_second_125_minus_250_ps = (r3b - r3c)*1e12
let wdiv_second_125_after_first_ns = (r3b - r3)*1e9
* A, cleared at 30.23 ns: outputs fall; second release at 32.75 ns (just after a ck fall)
let t_clr = big
meas tran t_clr when v(a250)=$&vh fall=1 td=30.23n
let x = 0
meas tran x max v(a250) from=31.5n to=32.7n
let y = 0
meas tran y max v(a125) from=31.5n to=32.7n
let lc = vector(2)
let lc[0] = x
let lc[1] = y
let wdiv_clear_level_max_v = vecmax(lc)
let t_rel = 32.75e-9
let r1 = big
let f1 = big
let r1b = big
let r3 = big
let f3 = big
meas tran r1 when v(a250)=$&vh rise=1 td=$&t_rel
meas tran f1 when v(a250)=$&vh fall=1 td=$&r1
meas tran r1b when v(a250)=$&vh rise=1 td=$&f1
meas tran r3 when v(a125)=$&vh rise=1 td=$&t_rel
meas tran f3 when v(a125)=$&vh fall=1 td=$&r3
if (t_clr >= big) | (r1 >= big) | (f1 >= big) | (r1b >= big) | (r3 >= big) | (f3 >= big)
  let nfail = nfail + 1
end
let wdiv_release_edges_a2 = floor((r1 - wdiv_clk250_delay_ps*1e-12 - tck0)/per + 0.5) - ceil((t_rel - tck0)/per) + 1
let rw[6] = (f1-r1)/2e-9
let rw[7] = (r1b-f1)/2e-9
let rw[8] = (f3-r3)/4e-9
* B, released on the ck edge at 6.025 ns
let t_rel = 6.025e-9
let r1 = big
let f1 = big
let r1b = big
let r2 = big
let f2 = big
let r3 = big
let f3 = big
meas tran r1 when v(b250)=$&vh rise=1 td=$&t_rel
meas tran f1 when v(b250)=$&vh fall=1 td=$&r1
meas tran r1b when v(b250)=$&vh rise=1 td=$&f1
meas tran r2 when v(b250q)=$&vh rise=1 td=$&t_rel
meas tran f2 when v(b250q)=$&vh fall=1 td=$&r2
meas tran r3 when v(b125)=$&vh rise=1 td=$&t_rel
meas tran f3 when v(b125)=$&vh fall=1 td=$&r3
if (r1 >= big) | (f1 >= big) | (r1b >= big) | (r2 >= big) | (f2 >= big) | (r3 >= big) | (f3 >= big)
  let nfail = nfail + 1
end
let wdiv_release_edges_b = floor((r1 - wdiv_clk250_delay_ps*1e-12 - tck0)/per + 0.5) - ceil((t_rel - tck0)/per) + 1
let rw[9] = (f1-r1)/2e-9
let rw[10] = (r1b-f1)/2e-9
let rw[11] = (f2-r2)/2e-9
let rw[12] = (f3-r3)/4e-9
let wdiv_b_125_minus_250_ps = (r3 - r1)*1e12
* C, ck stopped through the reset; first ck rise at 6.025 ns
let t_rel = 3.3e-9
let r1 = big
let f1 = big
let r1b = big
let r2 = big
let f2 = big
let r3 = big
let f3 = big
meas tran r1 when v(c250)=$&vh rise=1 td=$&t_rel
meas tran f1 when v(c250)=$&vh fall=1 td=$&r1
meas tran r1b when v(c250)=$&vh rise=1 td=$&f1
meas tran r2 when v(c250q)=$&vh rise=1 td=$&t_rel
meas tran f2 when v(c250q)=$&vh fall=1 td=$&r2
meas tran r3 when v(c125)=$&vh rise=1 td=$&t_rel
meas tran f3 when v(c125)=$&vh fall=1 td=$&r3
if (r1 >= big) | (f1 >= big) | (r1b >= big) | (r2 >= big) | (f2 >= big) | (r3 >= big) | (f3 >= big)
  let nfail = nfail + 1
end
* ck edges counted from ck's first rise (6.025 ns)
let wdiv_release_edges_c = floor((r1 - wdiv_clk250_delay_ps*1e-12 - 6.025e-9)/per + 0.5) + 1
let rw[13] = (f1-r1)/2e-9
let rw[14] = (r1b-f1)/2e-9
let rw[15] = (f2-r2)/2e-9
let rw[16] = (f3-r3)/4e-9
let wdiv_c_125_minus_250_ps = (r3 - r1)*1e12
let wdiv_runt_min_frac = vecmin(rw)
* --- supply current of A running (uA), 12..28 ns (two clk125 periods)
let ia = -i(Vdda)*1e6
meas tran wdiv_idd_ua avg ia from=12n to=28n
* --- functional checks (each miss counts): periods, 90 degrees, clk125 on a clk250 rise, release
*     on the third ck edge (a mid-period release: Y1, Y2, then the counters), no runt, levels
let tol = 0.05
if abs(wdiv_period_clk250_ns - 4) > 0.01
  let nfail = nfail + 1
end
if abs(wdiv_period_clk125_ns - 8) > 0.01
  let nfail = nfail + 1
end
if abs(wdiv_clk250q_after_clk250_ps - 1000) > 50
  let nfail = nfail + 1
end
if abs(wdiv_first_q_after_ps - 1000) > 50
  let nfail = nfail + 1
end
if (abs(wdiv_clk125_minus_clk250_ps) > 50) | (abs(wdiv_first_125_minus_250_ps) > 50)
  let nfail = nfail + 1
end
if (abs(wdiv_second_125_minus_250_ps) > 50) | (abs(wdiv_second_125_after_first_ns - 8) > 0.05)
  let nfail = nfail + 1
end
if (abs(wdiv_b_125_minus_250_ps) > 50) | (abs(wdiv_c_125_minus_250_ps) > 50)
  let nfail = nfail + 1
end
if (wdiv_release_edges_a <> 3) | (wdiv_release_edges_a2 <> 3) | (wdiv_release_edges_c <> 3)
  let nfail = nfail + 1
end
if (wdiv_release_edges_b < 3) | (wdiv_release_edges_b > 4)
  let nfail = nfail + 1
end
if wdiv_runt_min_frac < 1 - tol
  let nfail = nfail + 1
end
if (wdiv_reset_level_max_v > 0.2) | (wdiv_clear_level_max_v > 0.2)
  let nfail = nfail + 1
end
let wdiv_check_failures = nfail
print wdiv_clk250_delay_ps wdiv_clk250q_delay_ps wdiv_clk125_delay_ps
print wdiv_clk250q_after_clk250_ps wdiv_clk125_minus_clk250_ps
print wdiv_fall_clk250q_after_clk250_ps
print wdiv_period_clk250_ns wdiv_period_clk125_ns
print wdiv_duty_clk250_pct wdiv_duty_clk250q_pct wdiv_duty_clk125_pct
print wdiv_release_edges_a wdiv_release_edges_a2 wdiv_release_edges_b wdiv_release_edges_c
print wdiv_release_ns_a wdiv_first_q_after_ps wdiv_first_125_minus_250_ps
print wdiv_second_125_minus_250_ps wdiv_second_125_after_first_ns
print wdiv_b_125_minus_250_ps wdiv_c_125_minus_250_ps
print wdiv_runt_min_frac wdiv_reset_level_max_v wdiv_clear_level_max_v
print wdiv_idd_ua
print wdiv_check_failures
rusage all
.endc
.end
