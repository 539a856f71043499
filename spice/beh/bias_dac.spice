* bias_dac (behavioural view): 7-bit DAC for the delay line's vctl.
* Same name and ports as spice/bias_dac.spice; used only while the lane is closed on behavioural blocks.
*
* Equations:  code = sum_k [v(bk) > vdd/2] * 2^k   (b0 = LSB, CMOS levels)
*             vctl = vdd*(0.707 - 0.280*code/127), settled with a 9 ns RC (the transistor DAC's
*             2.3 kohm and 4 pF). vctl falls as code rises; with the cml_dcell view the line delay
*             then rises with code, as in the transistor line.
.subckt bias_dac b0 b1 b2 b3 b4 b5 b6 vctl vdd vss
Bcode code vss V = (v(b0)>0.5*v(vdd) ? 1 : 0) + (v(b1)>0.5*v(vdd) ? 2 : 0) + (v(b2)>0.5*v(vdd) ? 4 : 0)
+ + (v(b3)>0.5*v(vdd) ? 8 : 0) + (v(b4)>0.5*v(vdd) ? 16 : 0) + (v(b5)>0.5*v(vdd) ? 32 : 0)
+ + (v(b6)>0.5*v(vdd) ? 64 : 0)
Bv    vi  vss V = v(vdd,vss)*(0.707 - 0.280*v(code)/127)
Ro    vi  vctl 2.3k                  $ 9 ns output settling (2.3 kohm, 4 pF)
Co    vctl vss 4p
Idd   vdd vss 0.2m                   $ supply current of the transistor block
.ends bias_dac
