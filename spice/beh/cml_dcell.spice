* cml_dcell (behavioural view): CML delay cell whose delay is set by vctl.
* Same name and ports as spice/cml_dcell.spice; used only while the lane is closed on behavioural blocks.
*
* Equations:  u = clamp(vctl/vdd, 0.3, 0.8)   (bias_dac: 0.707 at code 0 .. 0.427 at code 127)
*             td(vctl) = tmin + tspan*0.5*(1 + tanh((0.547 - u)/0.118))
*             (delay rises as vctl falls, as in the transistor cell, whose varactors grow as vctl falls;
*              the S shape follows the varactors' C-V curve)
*             s = tanh((v(inp)-v(inn))/10 mV);  dy/dt = s/td while |y| < 1, y held at +-1
*             outp = vdd - swing/2 + (swing/2)*y,  outn = vdd - swing/2 - (swing/2)*y
* A settled input edge gives an output zero crossing about td later (the ramp runs from -1 to 0).
* Defaults: tmin = 67 ps, tspan = 100 ps and the tanh's centre and width, fitted (least squares,
* taking 7 ps a stage for the ramp and limiter) to the transistor line's 33 listed codes at tt
* (b_dline, run build/h-bias/fin_dline_tt: 322, 465, 650 ps at codes 0, 64, 127; 500 ps near
* code 74) within 0.8 ps. The view itself has not been rerun in the line since this fit.
* vbn is not used; the tail current is drawn from vdd by an ideal sink.
.subckt cml_dcell inp inn outp outn vctl vbn vdd vss tmin=67p tspan=100p swing=0.4 idd=0.8m
Cinp  inp vss 15f                    $ input-pair gate capacitance estimate
Cinn  inn vss 15f
Bx    x   vss V = min(max(v(vctl,vss)/max(v(vdd,vss), 0.1), 0.3), 0.8)
Bt    td  vss V = ({tmin}) + ({tspan})*0.5*(1 + tanh((0.547 - v(x))/0.118))
Bs    s   vss V = tanh((v(inp)-v(inn))/10m)
By    vss y   I = 1p*v(s)*(1 - pow(min(max(0, v(y)*v(s)), 1.1), 8))/v(td)
Cy    y   vss 1p
Ry    y   vss 1G                     $ DC leak only, so the operating point is defined
Bop   outp vss V = v(vdd) - ({swing/2}) + ({swing/2})*v(y)
Bon   outn vss V = v(vdd) - ({swing/2}) - ({swing/2})*v(y)
Idd   vdd vss {idd}                  $ tail current of the transistor block (16 units)
.ends cml_dcell
