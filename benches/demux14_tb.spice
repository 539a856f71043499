b_demux: demux14 with its slicers and clk_div: word order, capture margins of shift and load flops, current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/slicer.spice
.include ../spice/demux14.spice
.include ../spice/clk_div.spice
*
* The lane's data path without pad and channel: data -> slicer E (ck) / slicer O (ckb) -> demux E
* (shift on ck, load on clk4b) / demux O (shift on ckb, load on clk4); clk_div makes clk4, clk4b.
* Clocks: 1 GHz, 30 ps edges; instant n (a ck edge for even n, ckb for odd n) at 1.015 ns + n*0.5 ns.
Vck   ck   0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
Vckb  ckb  0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
Vdd   vdd  0 {vdd}
Vdde  vdde 0 {vdd}
Vrst  rstb 0 pwl(0 0 3.3n 0 3.33n {vdd})
Rv1   vdd vref 10k
Rv2   vref 0 10k
Cvr   vref 0 2p
* data: the 8-bit pattern 11010001 (bit j at instants 8i+j, 0.1 V / vdd-0.1 V, 30 ps edges),
* each bit centred on its sampling instant (bits 7 and 0 are both 1, so the wrap is smooth); it repeats every 4 ns, one clk4 period, so every group
* of 8 bits read out is the same word. P = sum(bit_j * 2^j) = 139.
.param pword=139
Vdat  din 0 pwl(0 {vdd-0.1} 0.765n {vdd-0.1} 0.780n {vdd-0.1} 1.250n {vdd-0.1} 1.280n {vdd-0.1} 1.750n {vdd-0.1} 1.780n 0.1 2.250n 0.1 2.280n {vdd-0.1} 2.750n {vdd-0.1} 2.780n 0.1 3.250n 0.1 3.280n 0.1 3.750n 0.1 3.780n 0.1 4.250n 0.1 4.280n {vdd-0.1} 4.750n {vdd-0.1} 4.765n {vdd-0.1}) r=0.765n
XsE   din vref ck  qe qeb vdd 0 slicer
XsO   din vref ckb qo qob vdd 0 slicer
XdE   qe ck  clk4b e0 e1 e2 e3 vdde 0 demux14
XdO   qo ckb clk4  o0 o1 o2 o3 vdd 0 demux14
Xdiv  ck ckb rstb clk4 clk4b vdd 0 clk_div
* outputs load: the RTL's input pins and wire, ~5 fF each
Ce0 e0 0 5f
Ce1 e1 0 5f
Ce2 e2 0 5f
Ce3 e3 0 5f
Co0 o0 0 5f
Co1 o1 0 5f
Co2 o2 0 5f
Co3 o3 0 5f
*
* Flop characterisation: a third demux14 whose d steps (0.1 <-> vdd-0.1, 30 ps edges) at
* tau_n = -60 ps + 4 ps*n from its clock's rising edge in cycle n and returns 400 ps later.
* A step earlier than the flip point is taken by s0 on that edge, a later one is not:
*   rising d: s0 goes from 1 (early) to 0 (late) once along the sweep -> t_flip_r;
*   falling d (second instance, inverted data): -> t_flip_f.
* Data must be stable from clk + min(t_flip) to clk + max(t_flip) (the flop's capture window).
.param t0=1.015n tau0=-60p dtau=4p tre=30p
.func dmph(t) {t - t0 + 0.5n - floor((t - t0 + 0.5n)*1e9)*1n - 0.5n}
.func dmtau(t) {tau0 + dtau*floor((t - t0 + 0.5n)*1e9)}
.func dmstep(t) {min(max((dmph(t) - dmtau(t))/tre + 0.5, 0), 1)*min(max((0.4n - dmph(t))/tre + 0.5, 0), 1)}
Bchr  dchr 0 V = 0.1 + ({vdd}-0.2)*dmstep(time)
Bchf  dchf 0 V = {vdd} - 0.1 - ({vdd}-0.2)*dmstep(time)
Xchr  dchr ck ck cr0 cr1 cr2 cr3 vdd 0 demux14
Xchf  dchf ck ck cf0 cf1 cf2 cf3 vdd 0 demux14
.ic v(qe)=0 v(qeb)={vdd} v(qo)=0 v(qob)={vdd}
.tran 5p 33n
*
.meas tran tfr when v(xchr.s0)={vdd/2} fall=1 td=1.5n
.meas tran tff when v(xchf.s0)={vdd/2} rise=1 td=1.5n
.meas tran t_flip_r_ps param='(tau0 + dtau*(floor((tfr-t0)*1e9) - 0.5))*1e12'
.meas tran t_flip_f_ps param='(tau0 + dtau*(floor((tff-t0)*1e9) - 0.5))*1e12'
.meas tran flop_window_ps param='abs(t_flip_r_ps - t_flip_f_ps)'
*
* Slicer clk->q in this run (full-swing data), both polarities, both slicers, ps
.meas tran tqer when v(qe)={vdd/2} rise=1 td=20n
.meas tran tqef when v(qe)={vdd/2} fall=1 td=20n
.meas tran tqor when v(qo)={vdd/2} rise=1 td=20n
.meas tran tqof when v(qo)={vdd/2} fall=1 td=20n
.meas tran tcq_e_r_ps param='((tqer-t0) - floor((tqer-t0)*1e9)*1n)*1e12'
.meas tran tcq_e_f_ps param='((tqef-t0) - floor((tqef-t0)*1e9)*1n)*1e12'
.meas tran tcq_o_r_ps param='((tqor-t0+0.5n) - floor((tqor-t0+0.5n)*1e9)*1n)*1e12'
.meas tran tcq_o_f_ps param='((tqof-t0+0.5n) - floor((tqof-t0+0.5n)*1e9)*1n)*1e12'
.meas tran tcq_min_ps param='min(min(tcq_e_r_ps,tcq_e_f_ps),min(tcq_o_r_ps,tcq_o_f_ps))'
.meas tran tcq_max_ps param='max(max(tcq_e_r_ps,tcq_e_f_ps),max(tcq_o_r_ps,tcq_o_f_ps))'
* shift flop against the slicer: hold = slicer clk->q after the end of the capture window;
* setup = next edge's window start (1000 ps + min flip) after the slicer's output settles
.meas tran shift_hold_slack_ps  param='tcq_min_ps - max(t_flip_r_ps, t_flip_f_ps)'
.meas tran shift_setup_slack_ps param='1000 + min(t_flip_r_ps, t_flip_f_ps) - tcq_max_ps'
*
* shift register clk->q (demux E, s0 after ck), ps
.meas tran tsr when v(xde.s0)={vdd/2} cross=1 td=20n
.meas tran tsr_cq_ps param='((tsr-t0) - floor((tsr-t0)*1e9)*1n)*1e12'
* load flops: E loads on clk4b (its shift register moves tsr_cq after each ck edge); O loads on
* clk4 (its register moves after each ckb edge, 0.5 ns after ck's); slack against the window
.meas tran tc4  when v(clk4)={vdd/2}  rise=1 td=20n
.meas tran tc4b when v(clk4b)={vdd/2} rise=1 td=20n
.meas tran ld_e_ps param='((tc4b-t0) - floor((tc4b-t0)*1e9)*1n)*1e12'
.meas tran ld_o_ps param='((tc4-t0+0.5n) - floor((tc4-t0+0.5n)*1e9)*1n)*1e12'
.meas tran load_e_setup_slack_ps param='ld_e_ps + min(t_flip_r_ps, t_flip_f_ps) - tsr_cq_ps'
.meas tran load_e_hold_slack_ps  param='1000 + tsr_cq_ps - ld_e_ps - max(t_flip_r_ps, t_flip_f_ps)'
.meas tran load_o_setup_slack_ps param='ld_o_ps + min(t_flip_r_ps, t_flip_f_ps) - tsr_cq_ps'
.meas tran load_o_hold_slack_ps  param='1000 + tsr_cq_ps - ld_o_ps - max(t_flip_r_ps, t_flip_f_ps)'
*
* q valid after ld: a fourth demux14 with ld = clk = ck and d toggling every cycle (between
* edges), so its q3 toggles on every ld edge; ld (at vdd/2) to q3 (at vdd/2), ps
Vtg   dtg 0 pulse(0 {vdd} 0.5n 30p 30p 970p 2n)
Xld   dtg ck ck l0 l1 l2 l3 vdd 0 demux14
Cl3   l3 0 5f
.meas tran tql when v(l3)={vdd/2} cross=1 td=20n
.meas tran q_after_ld_ps param='((tql-t0) - floor((tql-t0)*1e9)*1n)*1e12'
*
* Word check at the second clk4 rise after 20 ns: demux O then holds the group loaded on the first
* (edge at instant 2m, m = its ck edge index), demux E the group loaded on the clk4b after it.
* Lane order: q0..q7 = o0 e0 o1 e1 o2 e2 o3 e3 = decisions at instants 2m-9 .. 2m-2.
.meas tran b0 find v(o0) when v(clk4)={vdd/2} rise=2 td=20n
.meas tran b1 find v(e0) when v(clk4)={vdd/2} rise=2 td=20n
.meas tran b2 find v(o1) when v(clk4)={vdd/2} rise=2 td=20n
.meas tran b3 find v(e1) when v(clk4)={vdd/2} rise=2 td=20n
.meas tran b4 find v(o2) when v(clk4)={vdd/2} rise=2 td=20n
.meas tran b5 find v(e2) when v(clk4)={vdd/2} rise=2 td=20n
.meas tran b6 find v(o3) when v(clk4)={vdd/2} rise=2 td=20n
.meas tran b7 find v(e3) when v(clk4)={vdd/2} rise=2 td=20n
.meas tran word_read param='(b0>vdd/2)+2*(b1>vdd/2)+4*(b2>vdd/2)+8*(b3>vdd/2)+16*(b4>vdd/2)+32*(b5>vdd/2)+64*(b6>vdd/2)+128*(b7>vdd/2)'
* expected: bit i = pattern bit ((2m - 9 + i) mod 8); the word is P rotated right by (2m - 9) mod 8
.meas tran rot param='(2*floor((tc4-t0)*1e9) - 9) - 8*floor((2*floor((tc4-t0)*1e9) - 9)/8)'
.meas tran word_expected param='floor(pword/pow(2,rot)) + (pword - floor(pword/pow(2,rot))*pow(2,rot))*pow(2,8-rot)'
.meas tran word_errors param='abs(word_read - word_expected) > 0.5 ? 1 : 0'
*
* supply current of one demux14 (E) shifting at 1 GHz and loading at 250 MHz, uA
.meas tran idde avg i(Vdde) from=20n to=32n
.meas tran idd_demux_ua param='-idde*1e6'
.end
