* Far end, package and bench parts shared by the lane's decks (not IP). The stimulus file stim.spice,
* written by benches/lane.py into the run folder, drives txd (victim PRBS7), txa (aggressor PRBS9),
* txc/txcb (forwarded clock), and the lane's control inputs.
vdd    vdd    0 {vdd}   $ receiver IP supply: the energy row integrates its current
vddtx  vddtx  0 {vdd}   $ far-end drivers, excluded from the receiver's energy
vddb   vddb   0 {vdd}   $ receiver-side bench parts: reference divider, neighbour lane's pad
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
