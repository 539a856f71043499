* Sampling clock against PI code: the whole lane, data idle, the PI code stepped by stim.spice.
* The data far end is left out: the pad is held low through 50 ohm, as a silent driver holds it.
xl pad ckpad_p ckpad_n vref b0 b1 b2 b3 b4 b5 b6 s0 s1 s2 s3 s4 s5 rstb
+ q0 q1 q2 q3 q4 q5 q6 q7 clk250 late vdd 0 lane
xfc txc_i txcb_i ckpad_p ckpad_n vddtx far_clock
rpad pad 0 50
.tran 10p {tstop}
.control
run
wrdata clock.dat v(xl.ck) v(xl.ckb) v(xl.n0) v(xl.n32) v(xl.n4) v(xl.n36) v(xl.xline.l0p)-v(xl.xline.l0n) v(xl.xline.t3p)-v(xl.xline.t3n) v(xl.xline.xring.s0) v(xl.n8) v(xl.n40) v(xl.xline.t0p)-v(xl.xline.t0n) v(clk250)
rusage all
.endc
