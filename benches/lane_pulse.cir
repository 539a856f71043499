* Pulse and crosstalk responses at the slicer input (din), the model's data-path input: three copies
* of the data far end, pad and both slicers side by side on one time base: z (victim and aggressor
* send zeros), v (the victim sends one 1-UI one), a (the aggressor sends one 1-UI one). The
* slicers' clocks are held low, so no kickback enters the responses (the voltage budget holds it).
xfz  0     0     pad_z vddtx vddb far_data
xfv  txv_i 0     pad_v vddtx vddb far_data
xfa  0     txa_i pad_a vddtx vddb far_data
xpz  pad_z din_z vdd 0 rx_pad
xpv  pad_v din_v vdd 0 rx_pad
xpa  pad_a din_a vdd 0 rx_pad
xsez din_z vref 0 qez qezb vdd 0 slicer
xsoz din_z vref 0 qoz qozb vdd 0 slicer
xsev din_v vref 0 qev qevb vdd 0 slicer
xsov din_v vref 0 qov qovb vdd 0 slicer
xsea din_a vref 0 qea qeab vdd 0 slicer
xsoa din_a vref 0 qoa qoab vdd 0 slicer
.tran 10p {tstop}
.control
run
wrdata pulse.dat v(din_z) v(din_v) v(din_a) v(vref)
rusage all
.endc
