* bias_gen (behavioural view): reference current and CML tail bias vbn.
* Same name and ports as spice/bias_gen.spice; used only while the lane is closed on behavioural blocks.
*
* Equations:  vbn = the gate voltage at which the convention's unit sink (nfet_01v8 W=2 L=0.5)
*             carries 50 uA: an ideal 100 uA source into two such units, diode-connected, so vbn
*             follows the corner as the transistor bias does. The ideal source rises with vdd
*             (no start-up question in this view).
.subckt bias_gen vbn vdd vss
Bref  vss vbn I = 100u*min(max(v(vdd,vss)/1.0, 0), 1)   $ ideal 100 uA, ramped with the supply
XMd   vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=2   $ two unit sinks, diode-connected
Cdec  vbn vss 1p                     $ decoupling estimate
.ends bias_gen
