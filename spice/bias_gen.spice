* bias_gen: replica bias of the CML tails (vbn), one per lane; holds the CML swing I*R_load at a
* ratio of vdd at every corner.
*
* Function: makes vbn, the gate bias of every CML tail in the lane (clk_rx, cml_dcell x4, pi_ring).
* The convention's unit sink is nfet_01v8 W=2 L=0.5 nf=1. Every CML load in the lane is res_high_po
* of the same kind, so the swing is N*I_unit*R_load; a resistor-referenced current (vdd - vbn)/R
* let the swing follow vbn and vdd: 0.27 V ring swing at ss, +30 % unit current at ff.
* Topology:
*   Replica: a delay-cell half at 1/8 scale carrying the on-side current: eight load units in series
*     (8 x R_load of cml_dcell, same W=2.85 L=4.2 pieces, so heads and body scale alike), an input
*     device with its gate at vdd (as the on side of a cell, whose input high level is vdd) and two
*     unit sinks at vbn. Its drain x sits at vdd - 2*I_unit*8*R_load = vdd - 16*I_unit*R_load, i.e.
*     one delay cell's DC swing below vdd.
*   Reference: vref = vdd*(1 - 0.273) from a res_high_po divider: the swing is held at a ratio of
*     vdd (0.49 V at 1.8 V), as the cells' levels and the DAC's vctl are.
*   Loop: a preamplifier pair (x against vref, poly loads) drives a correction pair that takes
*     current from the vbn node: x below vref (too much current) takes more from vbn. vbn itself is
*     one diode-connected unit fed by R1 from vdd, so it is a low-impedance node that comes up with
*     the supply within a few ns; R1 carries two units' current and the correction pair takes one
*     of them back at the operating point (range +-1 unit). Loop gain about 5 (R1 8 % shorter moved
*     the held swing 1.4 %), one dominant pole at vbn (the lane's ~1.2 pF of tail gates): the
*     preamplifier's gain is kept low (5 kohm loads) so that the loop does not ring at ff (with
*     10 kohm loads it oscillated at ff, 16 mV pp on vbn).
*   Start-up: there is no zero-current state: at vbn = 0 the pairs and the replica carry nothing and
*     R1 charges vbn through the diode; the correction only acts once vbn is up.
*   Every tail in the loop (replica, preamplifier, correction) is a unit sink at vbn, so the loop's
*     currents scale with the unit current at every corner.
* Measured (b_biasgen, vbn loaded by 100 unit gates, runs build/h-bias/fin_biasgen_<corner>):
*   unit current at 0.5 V drain 48.98 / 39.60 / 61.11 uA at tt / ss / ff (-21 % / +22 % against the
*   convention's 50 uA, inside its +-25 %: the current moves as vdd/R_load, res_high_po spreading
*   +17 % / -16 %, while I*R_load holds); vbn 0.957 / 0.942 / 0.969 V; vbn within +2.0 / -0.6 /
*   -1.1 % of its final value 5 ns after the supply ramp starts, +0.4 / -0.4 / +0.1 % at 8 ns;
*   0.37 / 0.30 / 0.47 mA from vdd (the first cut, a bare resistor into four diodes: 0.21 mA).
* Junction geometry of every MOS device: the drawn fingers' diffusions, 0.29 um long (for nf fingers
* of width Wf = W/nf: ad = ceil(nf/2)*Wf*0.29, pd = 2*ceil(nf/2)*(Wf + 0.29), as =
* (floor(nf/2)+1)*Wf*0.29, ps = 2*(floor(nf/2)+1)*(Wf + 0.29)); mult=N beside m=N.
.subckt bias_gen vbn vdd vss
* reference: vref = 0.727*vdd (two res_high_po of one width: their ratio holds over corners)
XRA  vdd  vref vss sky130_fd_pr__res_high_po W=0.69 L=40     $ ~20 kohm: top of the divider
XRB  vref vss  vss sky130_fd_pr__res_high_po W=0.69 L=108    $ ~53 kohm: bottom; ~25 uA in the divider
* replica of a delay-cell half at 1/8: x = vdd - 16*I_unit*R_load
XRr1 vdd  x1   vss sky130_fd_pr__res_high_po W=2.85 L=4.2    $ replica load: 8 units of the cell's R_load in series
XRr2 x1   x2   vss sky130_fd_pr__res_high_po W=2.85 L=4.2    $ replica load unit 2
XRr3 x2   x3   vss sky130_fd_pr__res_high_po W=2.85 L=4.2    $ replica load unit 3
XRr4 x3   x4   vss sky130_fd_pr__res_high_po W=2.85 L=4.2    $ replica load unit 4
XRr5 x4   x5   vss sky130_fd_pr__res_high_po W=2.85 L=4.2    $ replica load unit 5
XRr6 x5   x6   vss sky130_fd_pr__res_high_po W=2.85 L=4.2    $ replica load unit 6
XRr7 x6   x7   vss sky130_fd_pr__res_high_po W=2.85 L=4.2    $ replica load unit 7
XRr8 x7   x    vss sky130_fd_pr__res_high_po W=2.85 L=4.2    $ replica load unit 8
XMri x    vdd  y   vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ on-side input device, W=1: sized at 1/8 of the cell's first W=8 pair; the cell's pair is now W=16 (1/8 would be W=2), so the replica's tail Vds sits somewhat lower than a cell's
XMrt y    vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2   $ replica tail: 2 unit sinks (1/8 of a cell's 16)
* vbn node: R1 feed into one diode-connected unit (low impedance, fast start)
XR1  vdd  vbn  vss sky130_fd_pr__res_high_po W=2.85 L=72     $ ~8.5 kohm: ~98 uA, twice the diode's unit current; the correction takes the other half
XMD  vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit sink, diode-connected: vbn is the unit's own Vgs
* preamplifier: x against vref
XMp1 oa   x    sp  vss sky130_fd_pr__nfet_01v8 W=10 L=0.8 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ 8 um2 a side: ~2 mV sigma, 0.4 % of the swing; L=0.8 (the L=1 bin warns at ss)
XMp2 ob   vref sp  vss sky130_fd_pr__nfet_01v8 W=10 L=0.8 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ matched half
XMpt sp   vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2   $ preamplifier tail: 2 units
XRLa vdd  oa   vss sky130_fd_pr__res_high_po W=0.69 L=10     $ ~5 kohm: low gain for a stable loop, outputs ~0.25 V below vdd
XRLb vdd  ob   vss sky130_fd_pr__res_high_po W=0.69 L=10     $ matched load
* correction pair: takes current from vbn when x is below vref
XMc1 vbn  oa   s   vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ wide for gm at ~50 uA; drain on vbn
XMc2 vdd  ob   s   vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ other half, drain to vdd
XMct s    vbn  vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2   $ correction range: 2 units, +-1 unit around the half-way point
XMC  vss  vbn  vss vss sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ vbn decoupling, ~0.4 pF beside the tails' ~1.2 pF
.ends bias_gen
