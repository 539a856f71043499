* Sampling clock against PI code: the whole lane, data idle, the PI code stepped by stim.spice.
* The data far end is left out: the pad is held low through 50 ohm, as a silent driver holds it.
xl pad ckpad_p ckpad_n vref b0 b1 b2 b3 b4 b5 b6 s0 s1 s2 s3 s4 s5 rstb
+ q0 q1 q2 q3 q4 q5 q6 q7 clk250 late vdd 0 lane
xfc txc_i txcb_i ckpad_p ckpad_n vddtx far_clock
rpad pad 0 50
* vctl start-up switch (bench only, as in benches/pi.py): when the delay cells start switching from
* rest their varactors take charge from vctl, which the DAC (tau ~9 ns) gives back in ~40 ns (run
* x-drift-tt: the line read 18 ps long at 4 ns); 50 ohm to the DAC's own operating-point voltage
* gives it back at once, and opens at 3 ns, before anything is read.
vclamp vcl 0 dc 1
vclon clon 0 pwl(0 0 1p {vdd} 3n {vdd} 3.02n 0)
sclamp xl.xline.vctl vcl clon 0 swclamp
.model swclamp sw vt={vdd/2} vh=0.1 ron=50 roff=1e12
.tran 10p {tstop}
.control
op
let vq = v(xl.xline.vctl)
alter vclamp dc = $&vq
run
wrdata clock.dat v(xl.ck) v(xl.ckb) v(xl.n0) v(xl.n32) v(xl.n4) v(xl.n36) v(xl.xline.l0p)-v(xl.xline.l0n) v(xl.xline.t3p)-v(xl.xline.t3n) v(xl.xline.xring.s0) v(xl.n8) v(xl.n40) v(xl.xline.t0p)-v(xl.xline.t0n) v(clk250)
rusage all
.endc
