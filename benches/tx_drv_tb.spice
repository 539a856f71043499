b_txdrv: far-end driver tx_drv, output impedance at mid-swing, delay and edges into 50 ohm and through the channel
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include parts/tx_drv.spice
.include ../channel/pkg_trace.spice

* What it measures (all at the corner's supply and temperature):
*  1. output impedance at mid-swing, pull-up (in high) and pull-down (in low), out forced to
*     vdd/2: chord r = (vdd/2)/|I| (the large-signal figure a source termination needs: the
*     first step is vdd/2 when it is 50 ohm) and slope r = 100 mV/|dI| over vdd/2 +- 50 mV;
*  2. into 50 ohm to mid-supply (the channel's impedance, the termination it sees in a matched
*     test): in-to-out delay at vdd/2 and 20-80 % edges of the ideal vdd/4..3vdd/4 swing;
*  3. as used in the lane: through pkg_trace's victim into the 200 fF pad, aggressor driven quiet
*     (low) by a second tx_drv: in-to-pad delay at vdd/2 and 20-80 % edges of 0..vdd.
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* 1. impedance at mid-swing: drivers held static (in high: pull-up on; in low: pull-down on),
*    out forced by ideal sources to vdd/2 and vdd/2 +- 50 mV; their currents read in the .tran
*    (a .dc beside the .tran loses its measures in this ngspice)
Vhi hi 0 {vdd}
VU0 fu0 0 {vdd/2}
VUP fup 0 {vdd/2+0.05}
VUM fum 0 {vdd/2-0.05}
XU0 hi fu0 vdd 0 tx_drv
XUP hi fup vdd 0 tx_drv
XUM hi fum vdd 0 tx_drv
VD0 fd0 0 {vdd/2}
VDP fdp 0 {vdd/2+0.05}
VDM fdm 0 {vdd/2-0.05}
XD0 0 fd0 vdd 0 tx_drv
XDP 0 fdp vdd 0 tx_drv
XDM 0 fdm vdd 0 tx_drv

* 2. into 50 ohm to mid-supply; input edge 30 ps, 1 ns high
Vin in 0 PULSE(0 {vdd} 200p 30p 30p 970p 2n)
Vdt vdt 0 {vdd}             $ own supply: its current alone
XT in ot vdt 0 tx_drv
RT ot mid 50                $ the channel's 50 ohm

* 3. through the channel into the pad's 200 fF (unterminated, as in the lane)
XC in cv vdd 0 tx_drv
XQ 0 ca vdd 0 tx_drv        $ aggressor held low: quiet neighbour
XCH cv ca pad apad pkg_trace
CP pad 0 200f               $ rx_pad's budget: 200 fF total at the pad
CA apad 0 200f

.tran 1p 2.4n

.meas tran vsup avg v(vdd) from=0.1n to=0.2n
.meas tran i_pu avg i(vu0) from=0.1n to=0.2n
.meas tran i_pd avg i(vd0) from=0.1n to=0.2n
.meas tran i_pu_p avg i(vup) from=0.1n to=0.2n
.meas tran i_pu_m avg i(vum) from=0.1n to=0.2n
.meas tran i_pd_p avg i(vdp) from=0.1n to=0.2n
.meas tran i_pd_m avg i(vdm) from=0.1n to=0.2n
.meas tran r_pu param='vsup/2/abs(i_pu)'
.meas tran r_pd param='vsup/2/abs(i_pd)'
.meas tran r_pu_slope param='0.1/abs(i_pu_p-i_pu_m)'
.meas tran r_pd_slope param='0.1/abs(i_pd_p-i_pd_m)'

* 2.: delays from in at vdd/2; edges 20-80 % of vdd/4..3vdd/4; v_hi/v_lo settled levels
* 3.: pad delays and 20-80 % of 0..vdd edges; v_apad_pk = far-end crosstalk on the quiet
*     neighbour's 200 fF pad; i_vdd = the 50-ohm-loaded driver's mean supply current (1 ns high)
.meas tran tpd_r trig v(in) val={vdd/2} rise=1 targ v(ot) val={vdd/2} rise=1
.meas tran tpd_f trig v(in) val={vdd/2} fall=1 targ v(ot) val={vdd/2} fall=1
.meas tran t_rise trig v(ot) val={0.35*vdd} rise=1 targ v(ot) val={0.65*vdd} rise=1
.meas tran t_fall trig v(ot) val={0.65*vdd} fall=1 targ v(ot) val={0.35*vdd} fall=1
.meas tran v_hi avg v(ot) from=1.0n to=1.15n
.meas tran v_lo avg v(ot) from=2.2n to=2.35n
.meas tran tpd_pad_r trig v(in) val={vdd/2} rise=1 targ v(pad) val={vdd/2} rise=1
.meas tran tpd_pad_f trig v(in) val={vdd/2} fall=1 targ v(pad) val={vdd/2} fall=1
.meas tran t_pad_rise trig v(pad) val={0.2*vdd} rise=1 targ v(pad) val={0.8*vdd} rise=1
.meas tran t_pad_fall trig v(pad) val={0.8*vdd} fall=1 targ v(pad) val={0.2*vdd} fall=1
.meas tran v_pad_max max v(pad) from=0.2n to=1.2n
.meas tran v_apad_pk max v(apad) from=0.2n to=2.4n
.meas tran i_vdd avg i(vdt) from=0.2n to=2.2n
.end
