* bias_gen: reference current and CML tail bias vbn, one per lane.
*
* Function: makes vbn, the gate bias of every CML tail in the lane (clk_rx, cml_dcell x4, pi_ring):
* the convention's unit sink (nfet_01v8 W=2 L=0.5 nf=1, drain >= 0.3 V) carries 50 uA at vbn.
* Topology: a res_high_po resistor from vdd feeds four unit sinks, diode-connected (I = (vdd - vbn)/R,
* about 215 uA; the diodes sit at Vds = vbn, so a unit sink with its drain at 0.5 V carries about 50 uA). A resistor reference has no zero-current state, so it starts with the
* supply without a start-up circuit. The tail current then scales as 1/R, and every CML load in the
* lane is the same res_high_po, so the CML swing (I*R_load) follows (vdd - vbn) and not the resistor
* corner. A MOS capacitor holds vbn quiet against the tails' switching and the supply.
* Device by device:
*   XR1 : reference resistor, 2 x (W=1.41 L=7.6) in series; about 3.9 kohm total with heads.
*   XMD : the reference sinks, 4 units diode-connected, so vbn carries the unit's own Vgs.
*   XMC : decoupling MOS capacitor on vbn (gate area 100 um2, about 0.85 pF).
.subckt bias_gen vbn vdd vss
XR1a vdd  r1   vss sky130_fd_pr__res_high_po W=1.41 L=7.6   $ half of the reference R; W=1.41 for matching, head 220 ohm
XR1b r1   vbn  vss sky130_fd_pr__res_high_po W=1.41 L=7.6   $ second half: ~3.9 kohm in all -> ~215 uA at tt
XMD  vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=4   $ 4 unit sinks diode-connected: 50 uA a unit by construction
XMC  vss  vbn  vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1       $ vbn decoupling, ~0.85 pF gate cap; inverted at vbn ~0.95 V
.ends bias_gen
