* clk_rx (behavioural view): CML receiver of the forwarded clock.
* Same name and ports as spice/clk_rx.spice; used only while the lane is closed on behavioural blocks.
*
* Equations:  s = tanh((v(inp)-v(inn))/25 mV)          (hard limiter: the rail-to-rail input squared)
*             dy/dt = s/tcr while |y| < 1, y held at +-1  (linear ramp, zero-crossing delay = tcr)
*             outp = vdd - swing/2 + (swing/2)*y,  outn = vdd - swing/2 - (swing/2)*y
* So outp-outn crosses zero tcr after inp-inn does, on both edges alike (no duty error); CML levels:
* high at vdd, low at vdd - swing. vbn is not used. The supply current of the transistor block is
* drawn from vdd by an ideal sink so that energy sums stay close. Defaults from the clk_rx bench
* at tt (run build/h-bias/fin_clkrx_tt): 147 ps input-to-output delay, 0.42 V swing, 1.14 mA.
.subckt clk_rx inp inn outp outn vbn vdd vss tcr=145p swing=0.42 idd=1.14m
Cinp  inp vss 10f                    $ input-pair gate capacitance estimate
Cinn  inn vss 10f
Bs    s   vss V = tanh((v(inp)-v(inn))/25m)
By    vss y   I = ({1p/tcr})*v(s)*(1 - pow(min(max(0, v(y)*v(s)), 1.1), 8))   $ 1 pF ramp node, clamps at +-1
Cy    y   vss 1p
Ry    y   vss 1G                     $ DC leak only, so the operating point is defined
Bop   outp vss V = v(vdd) - ({swing/2}) + ({swing/2})*v(y)
Bon   outn vss V = v(vdd) - ({swing/2}) - ({swing/2})*v(y)
Idd   vdd vss {idd}            $ tail current of the transistor block
.ends clk_rx
