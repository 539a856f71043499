* cml_dcell: CML delay cell of the DLL delay line (x4 in the lane), delay set by vctl.
*
* Function: a differential CML buffer (loads to vdd, tail from vbn) whose output nodes carry
* MOS varactors to vctl. The stage delay is about 0.7*R_load*C_out; vctl sets C_out and so the
* delay at constant swing and constant current. 125 ps a stage at lock (T/8 at 1 GHz).
* Control law: each varactor is an nfet with its gate on an output (~vdd - 0.2 V) and source and
* drain on vctl. vctl low: channel inverted, full gate-oxide capacitance (slow). vctl high: channel
* off, only depletion and overlap capacitance (fast). Delay falls monotonically as vctl rises
* (measured in the cml_dcell bench). bias_dac lowers vctl as its code rises, so line delay rises
* with code. The steep part of the C-V curve lies at vctl ~0.8..1.1 V; bias_dac spans only the
* part the corners need. The varactor's gate-to-source/drain overlap is a fixed load that narrows
* the range: at equal gate area, L=1.5 (W=40) gave 76..161 ps a stage over vctl 1.4..0.8 V at tt,
* against 89..160 ps for L=0.5 (W=120), in a four-cell chain; its channel RC stays well below
* the stage delay.
* Swing: bias_gen holds the DC swing 16*I_unit*R_load at 0.27*vdd (0.49 V at tt) at every corner.
* The output does not settle within a half period, so the swing seen is smaller and falls as the
* delay rises (slow settings, and ss). Input pair W=16: at ss the swing at the bench's fixed point
* (vctl = 0.95 V, 150-155 ps a stage) was 0.28 V with W=8 and 0.31 V with W=16 (a stronger pair steers
* the tail fully with a smaller input); W=24 gave no more swing, and needed a wider vctl span for
* the same delay range (chain swept at ss and ff in 0.02*vdd steps of vctl).
* Measured (b_dcell, runs build/h-bias/fin_dcell_<corner>), tt / ss / ff: swing at vctl = 1.0 V*vdd/1.8
* 0.41 / 0.31 / 0.48 V (first cut 0.40 / 0.27 / 0.50 V); at the vctl step nearest 125 ps a stage
* 0.41 / 0.37 / 0.43 V; 0.80 / 0.64 / 1.01 mA a cell.
* Loads assumed in the benches: 30 fF a tap (pi_ring buffer input) plus 10 fF of wiring a stage.
* Junction geometry of every MOS device: the drawn fingers' diffusions, 0.29 um long (for nf fingers
* of width Wf = W/nf: ad = ceil(nf/2)*Wf*0.29, pd = 2*ceil(nf/2)*(Wf + 0.29), as =
* (floor(nf/2)+1)*Wf*0.29, ps = 2*(floor(nf/2)+1)*(Wf + 0.29)); mult=N beside m=N. The varactors'
* diffusions sit on vctl, so their junctions load bias_dac, not the outputs.
.subckt cml_dcell inp inn outp outn vctl vbn vdd vss
XRp  vdd  outn vss sky130_fd_pr__res_high_po W=2.85 L=4.2     $ load ~620 ohm at tt: 16 units x ~49 uA x 620 = 0.49 V DC swing; W=2.85 keeps the head ~20 %
XRn  vdd  outp vss sky130_fd_pr__res_high_po W=2.85 L=4.2     $ matched load of the other side
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   $ input pair W=16: steers the tail with the small swings of ss (see above); L min for speed
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   $ matched pair half
XMT  tail vbn  vss  vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16  $ tail 16 units of vbn: 0.78 mA at tt (0.63 / 0.98 mA at ss / ff); the convention's unit
XV1  vctl outp vctl vss sky130_fd_pr__nfet_01v8 W=40 L=1.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ varactor on outp: 60 um2 of gate (~500 fF inverted); L=1.5 cuts the fixed overlap C for range
XV2  vctl outn vctl vss sky130_fd_pr__nfet_01v8 W=40 L=1.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ varactor on outn, matched
.ends cml_dcell
