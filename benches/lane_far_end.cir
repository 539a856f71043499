* Far end, package and bench parts shared by the lane's decks (not IP). The stimulus file stim.spice,
* written by benches/lane.py into the run folder, drives txd (victim PRBS7), txa (aggressor PRBS9),
* txc/txcb (forwarded clock), and the lane's control inputs.
vdd    vdd    0 {vdd}   $ receiver IP supply: the energy row integrates its current
vddtx  vddtx  0 {vdd}   $ far-end drivers, excluded from the receiver's energy
vddb   vddb   0 {vdd}   $ receiver-side bench parts: reference divider, neighbour lane's pad
* The ideal PWL edges pass a 10 ps RC before the drivers: with the bare PWL corners the transient
* stopped ("timestep too small") just after a ramp's end in the pad and lane decks at tt.
rtxd   txd_i  txd  1k
ctxd   txd    0    10f
rtxa   txa_i  txa  1k
ctxa   txa    0    10f
rtxc   txc_i  txc  1k
ctxc   txc    0    10f
rtxcb  txcb_i txcb 1k
ctxcb  txcb   0    10f
xtxd   txd  dv vddtx 0 tx_drv
xtxa   txa  av vddtx 0 tx_drv
xtxc   txc  cp vddtx 0 tx_drv
xtxcb  txcb cn vddtx 0 tx_drv
* victim and aggressor share one coupled trace; the clock pair runs on a second instance
xchd   dv av pad agg_pad pkg_trace
xchc   cp cn ckpad_p ckpad_n pkg_trace
* the aggressor ends in the neighbour lane's pad; vref is the bench divider at mid-supply
xpagg  agg_pad agg_in vddb 0 rx_pad
xref   vref vddb 0 vref_div
* Gear integration: with trapezoidal, the drivers' 20 ps edges into the tightly coupled ladder
* stopped the transient ("timestep too small" at a driver's output device) at tt. rshunt (10 Gohm
* from every node: 0.2 nA, a 10 us time constant on a femtofarad node) was added when the pad deck
* still stopped near 53.5 ns; that stop was later traced to the input ramps' ends and cured by the
* RC above, so rshunt may no longer be needed (not yet tried without it).
.options method=gear rshunt=1e10
