* bias_gen: reference current and CML tail bias vbn, one per lane.
*
* Function: makes vbn, the gate bias of every CML tail in the lane (clk_rx, cml_dcell x4, pi_ring):
* the convention's unit sink (nfet_01v8 W=2 L=0.5 nf=1, drain >= 0.3 V) carries 50 uA at vbn.
* Topology: a res_high_po resistor from vdd feeds four unit sinks, diode-connected:
* I = (vdd - vbn)/R, about 215 uA at tt. The diodes sit at Vds = vbn, so a unit sink with its drain
* at 0.5 V carries about 50 uA. A resistor reference has no zero-current state, so it starts with
* the supply and needs no start-up circuit. The tail current scales as 1/R and every CML load in
* the lane is the same res_high_po, so the CML swing (I*R_load) depends on the resistors' ratio and
* on (vdd - vbn), not on the sheet resistance. A MOS capacitor holds vbn quiet against the tails'
* switching and the supply; the tails' own gates add ~1.2 pF (about 100 units with the sizes of
* clk_rx, cml_dcell and the ring buffers).
* Device by device:
*   XR1 : reference resistor, 2 x (W=2.85 L=16.3) in series; about 4.0 kohm total with heads, the
*         same width as the CML loads. Unit current in the bias_gen bench: 38.8 / 50.0 / 65.0 uA at
*         ss / tt / ff: ff is 30 % high, outside the convention's 25 % (the resistor's corner and
*         the cold corner add up; a reference that cancels them is still to be done).
*   XMD : the reference sinks, 4 units diode-connected, so vbn carries the unit's own Vgs.
*   XMC : decoupling MOS capacitor on vbn (gate area 50 um2, about 0.4 pF).
.subckt bias_gen vbn vdd vss
XR1a vdd  r1   vss sky130_fd_pr__res_high_po W=2.85 L=16.3  $ half of the reference R; W=2.85 as the CML loads, so both follow the corner alike
XR1b r1   vbn  vss sky130_fd_pr__res_high_po W=2.85 L=16.3  $ second half: ~4.0 kohm in all -> ~215 uA at tt
XMD  vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=4   $ 4 unit sinks diode-connected: 50 uA a unit by construction
XMC  vss  vbn  vss vss sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1        $ vbn decoupling, ~0.4 pF beside the tails' ~1.2 pF; small for a fast start
.ends bias_gen
