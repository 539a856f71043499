* rx_pad: receive pad of pulseringlane (data and forwarded-clock legs alike), unterminated.
*
* Function: brings the package signal onto the die. At the pad, a gate-grounded NMOS (GGNMOS) steers
* a negative zap to vss (its drain junction forward, and its channel on once the pad is a threshold
* below vss) and a p+/nwell diode steers a positive zap into the vdd rail's clamp, which is the
* chip's and not part of this cell. A series poly resistor (CDM resistor) and a small GGNMOS and
* gate-to-vdd PMOS at `in` limit the voltage the slicer gates see during a CDM discharge.
* The far end's 50 ohm source termination absorbs the reflection from this open end.
*
* Why no n+/pwell diode: in ngspice the kit's n+/pwell diodes (pw2nd_05v5 and its _esd flavour) have
* a step in their junction charge at 0.1 V forward bias (fc x php = 0.5 x 0.2 V), where the sidewall
* charge changes branch and ngspice's diode code (read) uses the area junction's F1 term there. A step in
* charge cannot be integrated: one such diode ramped 0 -> 0.2 V forward in 1 ns stops with "timestep
* too small" at 0.1000 V (ss, 105 C, perim 1 or 23; with perim 0 it passes). Pad and `in` dip to
* about -0.4 V under the aggressor's crosstalk, so every lane pattern that took a diode across that
* point at a small step could stop the lane (Design failures, Data path). The MOS drain junctions (the same
* n+/pwell, in the transistor model) carry no such step; the kit's p+/nwell diode changes branch at
* about 0.32 V forward at 105 C (from its php and tphp) with a smaller mismatch, and ramped 0 -> 0.6 V
* forward in 1 ns at ss, 105 C, it runs through.
*
* Budget (architecture, Blocks and ports): 200 fF total at the pad, ESD included; the in node adds
* <= 30 fF. Capacitances below are from the kit models (.ac at 100 MHz, bench b_pad, in open, run
* build/hpad/pad_tt): 197.2 fF at vdd/2, 201.4 fF at 0.1 V and 206.0 fF at vdd - 0.1 V at tt (the
* 200 fF is met at the eye's crossing level); 12.1 fF at in; Rcdm 413 ohm. At vdd/2: 207.0 fF at ss
* and 186.7 fF at ff (runs build/hpad/pad_ss, pad_ff; the kit's capacitance corners, the pad metal
* held fixed). Before the n+/pwell diodes went: 200, 215 and 184 fF at tt, ss and ff.
*
*   pad:  pad metal (estimate) 96 fF + GGNMOS ~40 fF + Dp ~46 fF + resistor head ~3 fF = ~185 fF
*   in:   resistor tail ~3 fF + secondary clamps ~4.7 fF + wire to two slicers 5 fF = ~12 fF
*         (the two slicers add ~27 fF on top: 18.5 fF evaluating + 8 fF in reset, .ac at tt)
*
* Junction geometry: diode area and perimeter by the kit's own instance parameters `area` and
* `perim` (um2, um); `pj=` is no parameter of the kit's diode subcircuits and is dropped without a
* message, leaving the default perimeter of 1 um. MOS: finger width Wf = W/nf with 0.29 um of diffusion beside each gate (the kit's
* xschem symbols' rule), the drain on the inner fingers: ad = int((nf+1)/2)*Wf*0.29,
* pd = 2*int((nf+1)/2)*(Wf+0.29), as = int((nf+2)/2)*Wf*0.29, ps = 2*int((nf+2)/2)*(Wf+0.29).
*
* Devices:
.subckt rx_pad pad in vdd vss
* pad metal: not a device; estimated 50 x 50 um top-metal pad plus bump landing, over substrate
Cpadm pad vss 96f                                                  $ pad-metal estimate (parasitic); sets the 200 fF total
* primary to vss: GGNMOS, L=0.5 (longer than minimum: ESD practice, low leakage), 15 fingers of 5 um
XMn   pad vss vss vss sky130_fd_pr__nfet_01v8 W=75 L=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 m=1 mult=1 $ ~40 fF at 0.9 V (tt); W by the budget
* primary to vdd: the kit's ESD flavour of the p+/nwell diode (the junction model with area x1.54 and
* a 1.1 ohm series resistance; the plain pd2nw_05v5 with its cathode on an ideal vdd stalls ngspice's
* transient at t = 0, see Design failures, Data path). Ports: c0 = anode (through 1.1 ohm), c1 = cathode.
* 6.5 x 8 um p+, perimeter 29 um
XDp   pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=52 perim=29  $ ~46 fF at 0.9 V (tt)
* CDM series resistor: res_high_po W=5.73 (widest: carries the CDM peak, ~6 squares of head),
* L=6: ~410 ohm at tt (head 59 + body ~350). With ~12 fF at in plus two slicer inputs (~27 fF) it
* adds a pole near 10 GHz, small at 2 Gb/s, and it isolates the slicers' kickback from the pad
* (with an early slicer sizing, 152 ohm left 24 mV pp at the pad at tt, 410 ohm 18 mV; Design failures, Data path).
XRcdm pad in vss sky130_fd_pr__res_high_po W=5.73 L=6              $ CDM series R, ~410 ohm
* secondary clamp at the gates: small MOS clamps, L=0.5; their current is limited by Rcdm
XMns  in vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1 $ GGNMOS to vss, ~2.8 fF
XMps  in vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1 $ gate-to-vdd PMOS, ~1.9 fF
Cinw  in  vss 5f                                                   $ wire to the two slicers (estimate)
.ends rx_pad
