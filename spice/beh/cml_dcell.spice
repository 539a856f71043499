* cml_dcell (behavioural view): CML delay cell whose delay is set by vctl.
* Same name and ports as spice/cml_dcell.spice; used only while the lane is closed on behavioural blocks.
*
* Equations:  x = clamp((0.75*vdd - vctl)/(0.32*vdd), 0, 1)   (0 at DAC code 0, 1 at code 127)
*             td(vctl) = tmin + tspan*0.5*(1 + tanh((x - 0.57)/0.22))
*             (delay rises as vctl falls, as in the transistor cell, whose varactors grow as vctl falls;
*              the S shape follows the varactors' C-V curve)
*             s = tanh((v(inp)-v(inn))/10 mV);  dy/dt = s/td while |y| < 1, y held at +-1
*             outp = vdd - swing/2 + (swing/2)*y,  outn = vdd - swing/2 - (swing/2)*y
* A settled input edge gives an output zero crossing about td later (the ramp runs from -1 to 0).
* Defaults: tmin = 72 ps, tspan = 85 ps (the ramp and limiter add ~7 ps a stage), so that four
* stages pass near the transistor line's tt figures from the line bench (317, 436, 657 ps at codes
* 0, 64, 127; 500 ps near code 80). Run with this view: 316 ps at code 0, 491 ps at code 80.
* vbn is not used; the tail current is drawn from vdd by an ideal sink.
.subckt cml_dcell inp inn outp outn vctl vbn vdd vss tmin=72p tspan=85p swing=0.4 idd=0.8m
Cinp  inp vss 15f                    $ input-pair gate capacitance estimate
Cinn  inn vss 15f
Bx    x   vss V = min(max((0.75*v(vdd,vss)-v(vctl,vss))/(0.32*v(vdd,vss)), 0), 1)
Bt    td  vss V = ({tmin}) + ({tspan})*0.5*(1 + tanh((v(x) - 0.57)/0.22))
Bs    s   vss V = tanh((v(inp)-v(inn))/10m)
By    vss y   I = 1p*v(s)*(1 - pow(min(max(0, v(y)*v(s)), 1.1), 8))/v(td)
Cy    y   vss 1p
Ry    y   vss 1G                     $ DC leak only, so the operating point is defined
Bop   outp vss V = v(vdd) - ({swing/2}) + ({swing/2})*v(y)
Bon   outn vss V = v(vdd) - ({swing/2}) - ({swing/2})*v(y)
Idd   vdd vss {idd}                  $ tail current of the transistor block (16 units)
.ends cml_dcell
