* rx_pad: receive pad of pulseringlane (data and forwarded-clock legs alike), unterminated.
*
* Function: brings the package signal onto the die. Primary ESD diodes at the pad steer a zap to the
* rails (pad below vss: Dn forward; pad above vdd: Dp forward into the vdd rail's clamp, which is
* the chip's and not part of this cell). A series poly resistor (CDM resistor) and small secondary
* diodes at `in` limit the voltage the slicer gates see during a CDM discharge.
* The far end's 50 ohm source termination absorbs the reflection from this open end.
*
* Budget (architecture, Blocks and ports): 200 fF total at the pad, ESD included; the in node adds
* <= 30 fF. Capacitances below are at the pad's mid-supply bias, tt, from the kit models (.ac at
* 100 MHz, bench b_pad, tt): 200 fF at vdd/2, 211 fF at 0.1 V and 205 fF at vdd - 0.1 V (Dn and Dp
* move in opposite directions with the pad level; the 200 fF is met at the eye's crossing level);
* 215 fF at ss and 184 fF at ff (the kit's capacitance corners; the pad metal is held fixed).
*
*   pad:  pad metal (estimate) 96 fF + Dn and Dp ~91 fF + resistor head ~3 fF  = ~190 fF
*   in:   resistor tail ~3 fF + secondary diodes ~3 fF + wire to two slicers 5 fF = ~11 fF
*         (the two slicers add ~27 fF on top: 18.5 fF evaluating + 8 fF in reset, .ac at tt)
*
* Devices:
.subckt rx_pad pad in vdd vss
* pad metal: not a device; estimated 50 x 50 um top-metal pad plus bump landing, over substrate
Cpadm pad vss 96f                                                  $ pad-metal estimate (parasitic); sets the 200 fF total
* ESD junctions: the kit's ESD flavours of the n+/pwell and p+/nwell diodes (pw2nd_05v5_esd,
* pd2nw_05v5_esd: the same junction models with area x1.54 and a 1.1 ohm series resistance, no 600
* pohm internal resistor; the plain pd2nw_05v5 with its cathode on an ideal vdd stalls ngspice's
* transient at t = 0, see docs/failures.md). Ports: c0 = anode (through 1.1 ohm), c1 = cathode.
* primary: 5 x 6.5 um n+ (perimeter 23 um) and 6.5 x 8 um p+ (perimeter 29 um)
XDn   vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=32 pj=23     $ primary to vss; ~45 fF at 0.9 V
XDp   pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=52 pj=29     $ primary to vdd; larger: lower cj of p+/nwell
* CDM series resistor: res_high_po W=5.73 (widest: carries the CDM peak, ~6 squares of head),
* L=6: ~410 ohm at tt (head 59 + body ~350). With ~9 fF at in plus two slicer inputs (~40 fF) it
* adds a pole near 8 GHz, small at 2 Gb/s, and it isolates the slicers' kickback from the pad
* (with an early slicer sizing, 152 ohm left 24 mV pp at the pad at tt, 410 ohm 18 mV; docs/failures.md).
XRcdm pad in vss sky130_fd_pr__res_high_po W=5.73 L=6              $ CDM series R, ~410 ohm
* secondary clamp at the gates: small diodes, 1 x 1.3 um; their current is limited by Rcdm
XDns  vss in  sky130_fd_pr__diode_pw2nd_05v5_esd area=1.3 pj=4.6   $ secondary to vss, ~2 fF
XDps  in  vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=1.3 pj=4.6   $ secondary to vdd, ~1.5 fF
Cinw  in  vss 5f                                                   $ wire to the two slicers (estimate)
.ends rx_pad
