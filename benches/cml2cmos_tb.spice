cml2cmos_tb: CML to CMOS converter, 1 GHz differential sine input, 40 fF on ck and ckb
* Bench b_cml2cmos. inp/inn: ideal sines at 1 GHz, common mode vdd-0.15 V, 0.15 V amplitude
* (0.3 V pp single-ended, the low end of the mux's output swing; high level vdd), inp rising through
* inn at t = k*1 ns. Prints: delay from the input's rising zero crossing to ck rising at vdd/2,
* ck duty error (high time - T/2), ckb rise after ck rise - T/2 (even/odd spacing error), skew (ckb
* fall - ck rise at vdd/2), output levels and supply current, over the 8th and 9th periods.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/cml2cmos.spice
.param a=0.15
Vdc vddc 0 {vdd}               $ cml2cmos supply (measured)
Vip inp 0 SIN({vdd-a} {a} 1G 0 0 0)
Vin inn 0 SIN({vdd-a} {-a} 1G 0 0 0)
Xc2c inp inn ck ckb vddc 0 cml2cmos
Cck ck 0 40f                   $ two slicer clocks, demux clock tree, divider (architecture's estimate)
Cckb ckb 0 40f
.tran 1p 10n
* Every measure is in .control after run: a .meas line here would make batch mode run the
* transient twice.
.control
run
let ic2c = -i(Vdc)*1e6
meas tran ck_max max v(ck) from=8n to=10n
meas tran ck_min min v(ck) from=8n to=10n
meas tran i_c2c_ua avg ic2c from=8n to=10n
let vh = mean(v(vddc))/2
meas tran ck_r1 when v(ck)=$&vh rise=1 td=8n
meas tran ck_r2 when v(ck)=$&vh rise=2 td=8n
meas tran ck_f1 when v(ck)=$&vh fall=1 td=8n
meas tran ckb_r1 when v(ckb)=$&vh rise=1 td=8n
meas tran ckb_f1 when v(ckb)=$&vh fall=1 td=8n
let t_in = 8e-9
let per = ck_r2 - ck_r1
let c2c_delay_ps = (ck_r1 - t_in)*1e12
let ck_f = ck_f1
if ck_f < ck_r1
  let ck_f = ck_f + per
end
let ck_duty_err_ps = (ck_f - ck_r1 - per/2)*1e12
let ckb_r = ckb_r1
if ckb_r < ck_r1
  let ckb_r = ckb_r + per
end
let ck_ckb_rise_err_ps = (ckb_r - ck_r1 - per/2)*1e12
let sk = ckb_f1 - ck_r1
if sk > per/2
  let sk = sk - per
end
let ck_skew_ps = sk*1e12
print c2c_delay_ps ck_duty_err_ps ck_ckb_rise_err_ps ck_skew_ps
rusage all
.endc
.end
