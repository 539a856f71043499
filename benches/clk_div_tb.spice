b_clkdiv: clk_div reset release, first pulses (no runt), duty, clk4b-to-clk4 delay, supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/clk_div.spice
* 1 GHz CMOS clocks, 30 ps edges: ck rises through vdd/2 at 1.015 ns + n ns, ckb at 0.515 ns + n ns
Vck   ck   0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
Vckb  ckb  0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
Vdd   vdd  0 {vdd}
Vdda  vdda 0 {vdd}
* A: rstb released in the middle of ck high (3.33 ns); later cleared again (20.2 ns) and released
*    (22.75 ns, just after a ck fall), to show the asynchronous clear and a second release
Vra   ra 0 pwl(0 0 3.3n 0 3.33n {vdd} 20.2n {vdd} 20.23n 0 22.72n 0 22.75n {vdd})
XA    ck ckb ra c4a c4ba vdda 0 clk_div
* B: rstb rises through vdd/2 within 1 ps of a ck rising edge (the synchroniser's worst case)
Vrb   rb 0 pwl(0 0 5.0n 0 5.03n {vdd})
XB    ck ckb rb c4b c4bb vdd 0 clk_div
* loads: demux ld input, the retiming flop and the lane's clk250_lane wire, ~20 fF each output
Cl1   c4a  0 20f
Cl2   c4ba 0 20f
Cl3   c4b  0 20f
Cl4   c4bb 0 20f
.ic v(c4a)=0 v(c4ba)=0 v(c4b)=0 v(c4bb)=0
.tran 5p 34n
* held low through reset (from the first ckb edge on)
.meas tran clk4_max_in_reset  max v(c4a)  from=1n to=3.3n
.meas tran clk4b_max_in_reset max v(c4ba) from=1n to=3.3n
* A: release to the first clk4 rise (ns), first high and low widths of clk4 and clk4b (ns; 2 = no runt)
.meas tran t_first_a    trig v(ra) val={vdd/2} rise=1 targ v(c4a) val={vdd/2} rise=1
.meas tran w_hi1_clk4   trig v(c4a)  val={vdd/2} rise=1 targ v(c4a)  val={vdd/2} fall=1
.meas tran w_lo1_clk4   trig v(c4a)  val={vdd/2} fall=1 targ v(c4a)  val={vdd/2} rise=2
.meas tran w_hi1_clk4b  trig v(c4ba) val={vdd/2} rise=1 targ v(c4ba) val={vdd/2} fall=1
.meas tran w_lo1_clk4b  trig v(c4ba) val={vdd/2} fall=1 targ v(c4ba) val={vdd/2} rise=2
* A: the clear at 20.2 ns and the second release; first high width after it
.meas tran t_clear_a    trig v(ra) val={vdd/2} fall=1 targ v(c4a) val={vdd/2} fall=1 td=20.1n
.meas tran w_hi_rel2    trig v(c4a) val={vdd/2} rise=1 td=22.75n targ v(c4a) val={vdd/2} fall=1 td=22.75n
* B: release on the ck edge: first clk4 rise and first high width
.meas tran t_first_b    trig v(rb) val={vdd/2} rise=1 targ v(c4b) val={vdd/2} rise=1
.meas tran w_hi1_clk4_b trig v(c4b) val={vdd/2} rise=1 targ v(c4b) val={vdd/2} fall=1
* steady state (A, 10..18 ns): period, duty, clk4 delay from ck, clk4b - clk4
.meas tran tr1 when v(c4a)={vdd/2} rise=1 td=10n
.meas tran tr2 when v(c4a)={vdd/2} rise=2 td=10n
.meas tran tf1 when v(c4a)={vdd/2} fall=1 td=10n
.meas tran tb1 when v(c4ba)={vdd/2} rise=1 td=10n
.meas tran tbf1 when v(c4ba)={vdd/2} fall=1 td=10n
.meas tran period_clk4_ns param='(tr2-tr1)*1e9'
.meas tran duty_clk4_pct  param='100*(tf1 > tr1 ? tf1-tr1 : tf1-tr1+(tr2-tr1))/(tr2-tr1)'
.meas tran tckq_clk4_ps   param='(tr1 - (1.015n + floor(tr1*1e9 - 1.015)*1n))*1e12'
.meas tran dly_clk4b_ps   param='(tb1 > tr1 ? tb1-tr1 : tb1-tr1+(tr2-tr1))*1e12'
.meas tran duty_clk4b_pct param='100*(tbf1 > tb1 ? tbf1-tb1 : tbf1-tb1+(tr2-tr1))/(tr2-tr1)'
* supply current of one divider running (A), uA
.meas tran idda avg i(Vdda) from=10n to=18n
.meas tran idd_clkdiv_ua param='-idda*1e6'
.end
