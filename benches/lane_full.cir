* The whole transistor lane: PRBS7 through driver, channel and pad, aggressor PRBS9 switching,
* DAC and PI codes fixed (stim.spice), the divider reset released early in the run.
xl pad ckpad_p ckpad_n vref b0 b1 b2 b3 b4 b5 b6 s0 s1 s2 s3 s4 s5 rstb
+ q0 q1 q2 q3 q4 q5 q6 q7 clk250 late vdd 0 lane
xfd txd_i txa_i pad vddtx vddb far_data
xfc txc_i txcb_i ckpad_p ckpad_n vddtx far_clock
.tran 10p {tstop}
* the energy window's ends, for the measure in .control (a .meas line here would run the
* transient twice in batch mode)
.csparam tmeas={tmeas}
.csparam tstop={tstop}
.control
run
meas tran iavg avg i(vdd) from=$&tmeas to=$&tstop
wrdata full.dat v(xl.din) v(vref) v(clk250) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xl.ck) v(xl.ckb) v(xl.qe) v(xl.qo) v(xl.clk4b)
rusage all
.endc
