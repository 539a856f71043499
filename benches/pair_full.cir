* The whole two-bit transistor lane (pair mode): one clock path, bits a and b, each PRBS7 through its
* own driver, coupled trace and pad with its own neighbour's aggressor switching on the other line of
* that trace (each bit sees its own neighbour's crosstalk, as the single lane does); the forwarded
* clock as in the lane. DAC code and the two PI codes fixed (stim.spice), the dividers' reset
* released early in the run.
xp pada padb ckpad_p ckpad_n vref b0 b1 b2 b3 b4 b5 b6
+ sa0 sa1 sa2 sa3 sa4 sa5 sb0 sb1 sb2 sb3 sb4 sb5 rstb
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 clk250a clk250b late vdd 0 pair
xfa txd_i txa_i pada vddtx vddb far_data
xfb txe_i txf_i padb vddtx vddb far_data
xfc txc_i txcb_i ckpad_p ckpad_n vddtx far_clock
* vctl start-up switch (bench only), as in lane_full.cir
vclamp vcl 0 dc 1
vclon clon 0 pwl(0 0 1p {vdd} 3n {vdd} 3.02n 0)
sclamp xp.xline.vctl vcl clon 0 swclamp
.model swclamp sw vt={vdd/2} vh=0.1 ron=50 roff=1e12
.tran 10p {tstop}
.csparam tmeas={tmeas}
.csparam tstop={tstop}
.control
op
let vq = v(xp.xline.vctl)
alter vclamp dc = $&vq
run
meas tran iavg avg i(vdd) from=$&tmeas to=$&tstop
wrdata pair.dat v(vref) v(xp.xa.din) v(clk250a) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(xp.ck_a) v(xp.ckb_a) v(xp.xa.qe) v(xp.xa.qo) v(xp.xa.clk4b) v(xp.xb.din) v(clk250b) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(xp.ck_b) v(xp.ckb_b) v(xp.xb.qe) v(xp.xb.qo) v(xp.xb.clk4b)
wrdata pads.dat v(pada) v(padb)
rusage all
.endc
