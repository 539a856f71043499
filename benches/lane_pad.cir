* Eye at the data pad's in-node with the aggressor switching: far end, channel, rx_pad and both
* slicers as its load, clocked by ideal 1 GHz clocks (stim.spice) at an arbitrary phase.
xpad  pad din vdd 0 rx_pad
xse   din vref ckid  qe qeb vdd 0 slicer
xso   din vref ckbid qo qob vdd 0 slicer
.tran 10p {tstop}
.control
run
wrdata pad.dat v(din) v(vref)
.endc
