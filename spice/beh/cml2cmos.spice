* cml2cmos (behavioural view): CML to rail-to-rail CMOS, complementary outputs.
* Same name and ports as spice/cml2cmos.spice. ck rises when inp-inn rises through zero, after a fixed
* delay: two comparator + one-pole (tau) sections, about 300 ps in all (the transistor view gives
* 250-420 ps over corners, bench b_cml2cmos); ckb is the exact complement (no duty error, no skew).
* Outputs are ideal voltage sources (any load).
.subckt cml2cmos inp inn ck ckb vdd vss
.param vlin=0.01 tau=200p
Bx x vss V = v(vdd,vss)*(1+tanh(v(inp,inn)/vlin))/2
Rx x y 1k
Cy y vss {tau/1k}
By y2 vss V = v(vdd,vss)*(1+tanh((v(y,vss)-v(vdd,vss)/2)/0.02))/2
Ry y2 z 1k
Cz z vss {tau/1k}
Bck ck vss V = v(vdd,vss)*(1+tanh((v(z,vss)-v(vdd,vss)/2)/0.02))/2
Bckb ckb vss V = v(vdd,vss)*(1-tanh((v(z,vss)-v(vdd,vss)/2)/0.02))/2
.ends cml2cmos
