* cml_dcell (behavioural view): CML delay cell whose delay is set by vctl.
* Same name and ports as spice/cml_dcell.spice; used only while the lane is closed on behavioural blocks.
*
* Equations:  td(vctl) = tmin + (tmax - tmin)*x,  x = clamp((vhi - vctl)/(vhi - vlo), 0, 1)
*             (delay rises as vctl falls, as in the transistor cell, whose varactors grow as vctl falls;
*              bias_dac lowers vctl as the code rises, so line delay rises with code)
*             s = tanh((v(inp)-v(inn))/10 mV);  dy/dt = s/td while |y| < 1, y held at +-1
*             outp = vdd - swing/2 + (swing/2)*y,  outn = vdd - swing/2 - (swing/2)*y
* A settled input edge gives an output zero crossing exactly td later (the ramp runs from -1 to 0).
* Defaults: td = 80 ps at vctl >= 1.5 V, 170 ps at vctl <= 0.7 V, 125 ps at 1.1 V (mid-code of the
* behavioural bias_dac). vbn is not used; the tail current is drawn from vdd by an ideal sink.
.subckt cml_dcell inp inn outp outn vctl vbn vdd vss tmin=80p tmax=170p vhi=1.5 vlo=0.7 swing=0.4 idd=1m
Cinp  inp vss 10f                    $ input-pair gate capacitance estimate
Cinn  inn vss 10f
Bx    x   vss V = min(max((({vhi})-v(vctl))/({vhi-vlo}), 0), 1)
Bs    s   vss V = tanh((v(inp)-v(inn))/10m)
By    vss y   I = 1p*v(s)*(1 - pow(min(max(0, v(y)*v(s)), 1.1), 8))/(({tmin}) + ({tmax-tmin})*v(x))
Cy    y   vss 1p
Ry    y   vss 1G                     $ DC leak only, so the operating point is defined
Bop   outp vss V = v(vdd) - ({swing/2}) + ({swing/2})*v(y)
Bon   outn vss V = v(vdd) - ({swing/2}) - ({swing/2})*v(y)
Idd   vdd vss {idd}            $ tail current of the transistor block
.ends cml_dcell
