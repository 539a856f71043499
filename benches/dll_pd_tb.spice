* b_dllpd: dll_pd static offset, found by sweeping a known skew between ref and fb.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/dll_pd.spice
*
* ref and fb are 1 GHz CML pairs at the lane's levels (high at vdd, 0.45 V single-ended swing,
* edges ~70 ps 10-90 %), made as vdd - 0.225 +- 0.225*tanh(3 sin(2 pi f t)). fb lags ref by the skew
* sk(t), ramped -10 ps -> +10 ps over 200 ns and back to -10 ps at 400 ns (0.1 ps a period).
* late must rise (fb now after ref) before 200 ns and fall after it. The skews at those instants bracket the
* switching point; the offset is their mean, the hysteresis their difference (a measure of the
* 0.1 ps sweep step and of the arbiter's dead zone).
* A second pd (xpd2) sees the same ref and a 0.2 V-swing, slower fb (the line's output at the top
* codes) with a fixed +50 ps skew (late should be 1) and then -100 ps (late should be 0): the
* converters' delay grows as the input edge slows, so a slow fb reads later than it is.
vdd vdd 0 {vdd}
bsk sk 0 V = -10p + 20p*(1 - abs(time-200n)/200n)
brp rp 0 V = {vdd}-0.225+0.225*tanh(3*sin(6.283185307e9*time))
brn rn 0 V = {vdd}-0.225-0.225*tanh(3*sin(6.283185307e9*time))
bfp fp 0 V = {vdd}-0.225+0.225*tanh(3*sin(6.283185307e9*(time-v(sk))))
bfn fn 0 V = {vdd}-0.225-0.225*tanh(3*sin(6.283185307e9*(time-v(sk))))
xpd rp rn fp fn late vdd 0 dll_pd
* small-swing case: skew +50 ps before 200 ns, -100 ps after
bsk2 sk2 0 V = time < 200n ? 50p : -100p
bgp gp 0 V = {vdd}-0.1+0.1*tanh(1.5*sin(6.283185307e9*(time-v(sk2))))
bgn gn 0 V = {vdd}-0.1-0.1*tanh(1.5*sin(6.283185307e9*(time-v(sk2))))
vdd2 vdd2 0 {vdd}
xpd2 rp rn gp gn late2 vdd2 0 dll_pd
* loads: the synchroniser flop's input and wiring
cl  late  0 5f
cl2 late2 0 5f
* bench-only 0.5 ns RC on late for the measure: near zero skew the arbiter resolves slowly and late
* may glitch for ~0.1 ns before it settles; the filtered copy crosses only on settled decisions
rf  late lf 50k
cf  lf   0 10f
.tran 5p 400n
.meas tran t_up when v(lf)='0.5*vdd' rise=1
.meas tran t_dn when v(lf)='0.5*vdd' fall=1 td=200n
.meas tran skew_up param='-10p + 20p*(1 - abs(t_up-200n)/200n)'
.meas tran skew_dn param='-10p + 20p*(1 - abs(t_dn-200n)/200n)'
.meas tran pd_offset param='(skew_up+skew_dn)/2'
.meas tran pd_hyst param='skew_up-skew_dn'
.meas tran late_hi find v(late) at=199.5n
.meas tran late_lo find v(late) at=399.5n
.meas tran small_late find v(late2) at=199.5n
.meas tran small_early find v(late2) at=399.5n
.meas tran idd_pd avg i(vdd) from=150n to=160n
.end
