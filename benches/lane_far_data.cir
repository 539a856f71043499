* far_data: far end of the data pad (not IP): victim driver (PRBS7 at txd_i) and aggressor driver
* (PRBS9 at txa_i) on one coupled trace; the aggressor ends in the neighbour lane's pad. The decks
* place it (x... txd_i txa_i pad vddtx vddb far_data) and stim.spice drives its inputs.
* The ideal PWL edges pass a 10 ps RC before the drivers: with the bare PWL corners the transient
* stopped ("timestep too small") just after a ramp's end in the pad and lane decks at tt.
.subckt far_data txd_i txa_i pad vddtx vddb
rtxd   txd_i  txd  1k
ctxd   txd    0    10f
rtxa   txa_i  txa  1k
ctxa   txa    0    10f
xtxd   txd  dv vddtx 0 tx_drv
xtxa   txa  av vddtx 0 tx_drv
xchd   dv av pad agg_pad pkg_trace
xpagg  agg_pad agg_in vddb 0 rx_pad
.ends far_data
