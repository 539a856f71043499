* cml2cmos (behavioural view): CML to rail-to-rail CMOS, complementary outputs.
* Same name and ports as spice/cml2cmos.spice. ck rises when inp-inn rises through zero, after a fixed
* delay (comparator, one-pole tau, regenerating output stage: about 60 ps in all); ckb is the exact
* complement (no duty error, no skew). Outputs are ideal voltage sources (any load).
.subckt cml2cmos inp inn ck ckb vdd vss
.param vlin=0.01 tau=40p
Bx x vss V = v(vdd,vss)*(1+tanh(v(inp,inn)/vlin))/2
Rx x y 1k
Cy y vss {tau/1k}
Bck ck vss V = v(vdd,vss)*(1+tanh((v(y,vss)-v(vdd,vss)/2)/0.02))/2
Bckb ckb vss V = v(vdd,vss)*(1-tanh((v(y,vss)-v(vdd,vss)/2)/0.02))/2
.ends cml2cmos
