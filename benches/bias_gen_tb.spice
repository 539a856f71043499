* b_biasgen: bias_gen start-up from a 0 V supply, vbn and the unit sink's current.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias_gen.spice
*
* The supply ramps 0 -> vdd in 1 ns from t = 0. vbn drives one measured unit sink (nfet_01v8 W=2
* L=0.5, drain held at 0.5 V) and 99 more units (drains at 0.5 V) standing for the lane's tails:
* clk_rx 22 + 4 cml_dcell x 16 + pi_ring ~16 units (~1.2 pF of gate).
* Measures: vbn and the unit's current at 30 ns (settled), vbn at 3, 5 and 8 ns and its error against
* the settled value at 5 and 8 ns (start-up; the lane benches settle 8 ns before any figure), the
* block's own supply current.
vdd vdd 0 pwl(0 0 1n {vdd})
xbg vbn vdd 0 bias_gen
vd  d  0 0.5
xu  d  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdl dl 0 0.5
xl  dl vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=99 mult=99
.tran 10p 30n
.meas tran vbn find v(vbn) at=30n
.meas tran i_unit find i(vd) at=30n
.meas tran i_unit_ua param='-i_unit*1e6'
.meas tran idd_bg find i(vdd) at=30n
.meas tran vbn_3ns find v(vbn) at=3n
.meas tran vbn_5ns find v(vbn) at=5n
.meas tran err_5ns param='(vbn_5ns-vbn)/vbn'
.meas tran vbn_8ns find v(vbn) at=8n
.meas tran err_8ns param='(vbn_8ns-vbn)/vbn'
.end
