* far_clock: far end of the forwarded clock (not IP): drivers on a second trace instance as a
* differential pair into the clock pads. The decks place it (x... txc_i txcb_i ckpad_p ckpad_n vddtx
* far_clock) and stim.spice drives its inputs; 10 ps RC on the ideal edges as for the data.
.subckt far_clock txc_i txcb_i ckpad_p ckpad_n vddtx
rtxc   txc_i  txc  1k
ctxc   txc    0    10f
rtxcb  txcb_i txcb 1k
ctxcb  txcb   0    10f
xtxc   txc  cp vddtx 0 tx_drv
xtxcb  txcb cn vddtx 0 tx_drv
xchc   cp cn ckpad_p ckpad_n pkg_trace
.ends far_clock
