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
* Levels: output high = vdd (off side), low = vdd - I*R; the cml_dcell bench at vctl = 1.0 V gave
* 1.729 / 1.340 V at tt (0.39 V swing; the output does not quite settle at 125 ps a stage). Input
* pair sized to steer the whole tail with 0.3 V of input swing. Tail 16 units of vbn: 0.8 mA a
* stage, 3.2 mA a line at tt.
* Loads assumed in the benches: 30 fF a tap (pi_ring buffer input) plus 10 fF of wiring a stage.
.subckt cml_dcell inp inn outp outn vctl vbn vdd vss
XRp  vdd  outn vss sky130_fd_pr__res_high_po W=2.85 L=4.2     $ load ~575 ohm: 0.8 mA x 575 = 0.46 V swing; W=2.85 keeps the head ~20 %
XRn  vdd  outp vss sky130_fd_pr__res_high_po W=2.85 L=4.2     $ matched load of the other side
XM1  outn inp  tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4   $ input pair: Vov ~0.2 V at 0.4 mA, full steering at 0.3 V input; L min for speed
XM2  outp inn  tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4   $ matched pair half
XMT  tail vbn  vss  vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=16  $ tail 16 units of vbn = 0.8 mA; the convention's unit
XV1  vctl outp vctl vss sky130_fd_pr__nfet_01v8 W=40 L=1.5 nf=8  $ varactor on outp: 60 um2 of gate (~500 fF inverted); L=1.5 cuts the fixed overlap C for range
XV2  vctl outn vctl vss sky130_fd_pr__nfet_01v8 W=40 L=1.5 nf=8  $ varactor on outn, matched
.ends cml_dcell
