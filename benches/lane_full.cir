* The whole transistor lane: PRBS7 through driver, channel and pad, aggressor PRBS9 switching,
* DAC and PI codes fixed (stim.spice), the divider reset released early in the run.
xl pad ckpad_p ckpad_n vref b0 b1 b2 b3 b4 b5 b6 s0 s1 s2 s3 s4 s5 rstb
+ q0 q1 q2 q3 q4 q5 q6 q7 clk250 late vdd 0 lane
xfd txd_i txa_i pad vddtx vddb far_data
xfc txc_i txcb_i ckpad_p ckpad_n vddtx far_clock
* vctl start-up switch (bench only, as in benches/pi.py): when the delay cells start switching from
* rest their varactors take charge from vctl, which the DAC (tau ~9 ns) gives back in ~40 ns (run
* x-drift-tt: the line read 18 ps long at 4 ns); 50 ohm to the DAC's own operating-point voltage
* gives it back at once, and opens at 3 ns, before anything is read.
vclamp vcl 0 dc 1
vclon clon 0 pwl(0 0 1p {vdd} 3n {vdd} 3.02n 0)
sclamp xl.xline.vctl vcl clon 0 swclamp
.model swclamp sw vt={vdd/2} vh=0.1 ron=50 roff=1e12
.tran 10p {tstop}
* the energy window's ends, for the measure in .control (a .meas line here would run the
* transient twice in batch mode)
.csparam tmeas={tmeas}
.csparam tstop={tstop}
.control
op
let vq = v(xl.xline.vctl)
alter vclamp dc = $&vq
run
meas tran iavg avg i(vdd) from=$&tmeas to=$&tstop
wrdata full.dat v(xl.din) v(vref) v(clk250) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xl.ck) v(xl.ckb) v(xl.qe) v(xl.qo) v(xl.clk4b)
rusage all
.endc
