* bias_gen (behavioural view): replica bias of the CML tails, vbn.
* Same name and ports as spice/bias_gen.spice; used only while the lane is closed on behavioural blocks.
*
* Equations:  I_unit = 0.2725*vdd / (16*R_load)     (R_load: res_high_po W=2.85 L=4.2, the delay
*                                                    cell's load, at the corner)
*             vbn = the gate voltage at which the convention's unit sink (nfet_01v8 W=2 L=0.5)
*             carries I_unit: two such units, diode-connected, fed with 2*I_unit.
* So a delay cell's DC swing 16*I_unit*R_load is 0.2725*vdd at every corner, as the transistor
* view's replica loop holds it (its loop error, about 1 %, is left out). The current follows vdd
* (no start-up question in this view).
.subckt bias_gen vbn vdd vss
Bs    rs  vss V = 2*0.2725/16*v(vdd,vss)   $ 2 units' I*R_load
Xr    rs  rm  vss sky130_fd_pr__res_high_po W=2.85 L=4.2   $ R_load at the corner
Vm    rm  vss 0                      $ senses 2*I_unit
F1    vdd vbn Vm 1                   $ 2*I_unit into the diodes
XMd   vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2   $ two unit sinks, diode-connected
Cdec  vbn vss 1p                     $ decoupling estimate
.ends bias_gen
