* bias_dac (behavioural view): 7-bit DAC for the delay line's vctl.
* Same name and ports as spice/bias_dac.spice; used only while the lane is closed on behavioural blocks.
*
* Equations:  code = sum_k [v(bk) > vdd/2] * 2^k   (b0 = LSB, CMOS levels)
*             vctl = vhi - (vhi - vlo)*code/127, settled with a 2 ns RC (the transistor DAC's
*             output pole). vctl falls as code rises; with the cml_dcell view the line delay
*             then rises with code: 320 ps at code 0, 680 ps at code 127, 500 ps near code 63.
.subckt bias_dac b0 b1 b2 b3 b4 b5 b6 vctl vdd vss vhi=1.5 vlo=0.7
Bcode code vss V = (v(b0)>0.5*v(vdd) ? 1 : 0) + (v(b1)>0.5*v(vdd) ? 2 : 0) + (v(b2)>0.5*v(vdd) ? 4 : 0)
+ + (v(b3)>0.5*v(vdd) ? 8 : 0) + (v(b4)>0.5*v(vdd) ? 16 : 0) + (v(b5)>0.5*v(vdd) ? 32 : 0)
+ + (v(b6)>0.5*v(vdd) ? 64 : 0)
Bv    vi  vss V = ({vhi}) - ({(vhi-vlo)/127})*v(code)
Ro    vi  vctl 2k                    $ 2 ns output settling (2 kohm, 1 pF)
Co    vctl vss 1p
Idd   vdd vss 0.2m             $ supply current estimate of the transistor block
.ends bias_dac
