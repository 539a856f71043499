* demux14: 1:4 demultiplexer of one slicer's decisions (pulseringlane data path).
*
* Function: a 4-bit shift register clocked on the rising edge of its own slicer's clock (clk) and a
* 4-bit load register clocked on the rising edge of ld.
*   shift (clk rising): s0 <- d, s1 <- s0, s2 <- s1, s3 <- s2. The shift edge is the slicer's own
*       evaluation edge, so d is still the previous decision, held by the slicer's SR latch: the
*       shift flop's capture window (clk + 2..22 ps at tt, -2..26 at ss, 2..22 at ff, bench b_demux,
*       4 ps steps) must close before the slicer's q moves (clk->q 74 / 95 / 59 ps at tt / ss / ff
*       with full-swing data): hold slack 52 / 69 / 37 ps, all devices with junction areas.
*   load (ld rising): q0 <- s3, q1 <- s2, q2 <- s1, q3 <- s0.
*   Bit order: q0 = the OLDEST bit of the group (earliest decision), q3 = the NEWEST.
*   In the lane: demux E shifts on ck and loads on clk4b, demux O shifts on ckb and loads on clk4,
*   each load 0.67..0.90 ns after its own shift edge (b_demux: load setup slack >= 532 ps, hold
*   slack >= 321 ps at tt, ss, ff; with clk_div's retiming flop fed from a, clk4 comes 25 ps later
*   and O's load hold slack is 340 ps at tt), so the even/odd order is the same at every corner.
*   q changes 192 / 255 / 151 ps after ld at tt / ss / ff (clock buffer + flop; b_demux), within 1 UI.
*
* Topology: static CMOS, transmission-gate master-slave flops (demux14_dff, below), all nfet_01v8 /
* pfet_01v8, minimum length. Each register has its own two-inverter clock buffer giving ckn and
* ck to its four flops, so the flops see one clock pair with a single inverter of skew.
*
* Junction geometry (every MOS device): the areas and perimeters of its drawn fingers, finger width
* Wf = W/nf with 0.29 um of diffusion beside each gate (the rule of the kit's xschem symbols):
* ad = int((nf+1)/2)*Wf*0.29, pd = 2*int((nf+1)/2)*(Wf+0.29), as = int((nf+2)/2)*Wf*0.29,
* ps = 2*int((nf+2)/2)*(Wf+0.29) (um2, um) for one unit; m=N units carry mult=N beside it, so the
* kit's mismatch is that of N units.
.subckt demux14 d clk ld q0 q1 q2 q3 vdd vss
* shift-register clock buffer: clk -> sn (complement) -> sp (true), drives 4 flops (16 TG gates)
XCsa1 sn  clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ buffer 1, p 2x n for equal edges
XCsa2 sn  clk vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ small: clk comes from cml2cmos
XCsb1 sp  sn  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ buffer 2
XCsb2 sp  sn  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* load-register clock buffer: ld -> ln -> lp
XCla1 ln  ld  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ buffer 1
XCla2 ln  ld  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XClb1 lp  ln  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ buffer 2
XClb2 lp  ln  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* shift register: s0 newest .. s3 oldest
XS0   d   s0  sp sn vdd vss demux14_dff                              $ takes the slicer's held decision
XS1   s0  s1  sp sn vdd vss demux14_dff
XS2   s1  s2  sp sn vdd vss demux14_dff
XS3   s2  s3  sp sn vdd vss demux14_dff
* load register: q0 oldest .. q3 newest
XL0   s3  q0  lp ln vdd vss demux14_dff
XL1   s2  q1  lp ln vdd vss demux14_dff
XL2   s1  q2  lp ln vdd vss demux14_dff
XL3   s0  q3  lp ln vdd vss demux14_dff
.ends demux14
*
* demux14_dff: positive-edge transmission-gate master-slave flop; ck = true clock, ckn = complement.
*   master: TG Tm passes d to m while ck is low; Im gives mb = not m; the weak feedback If + TG Tf
*           closes the master loop while ck is high.
*   slave:  TG Ts passes mb to sl while ck is high; Io gives q = not sl = d; weak Ik + TG Tk close
*           the slave loop while ck is low.
.subckt demux14_dff d q ck ckn vdd vss
XTmn  d   ckn m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master input TG (on while ck low)
XTmp  d   ck  m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XImp  mb  m   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master inverter
XImn  mb  m   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIfp  mf  mb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper inverter, weak
XIfn  mf  mb  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTfn  mf  ck  m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master feedback TG (on while ck high)
XTfp  mf  ckn m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTsn  mb  ck  sl  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave input TG (on while ck high)
XTsp  mb  ckn sl  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIop  q   sl  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ output inverter: drives the next flop or the lane
XIon  q   sl  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XIkp  sf  q   vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper inverter, weak
XIkn  sf  q   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTkn  sf  ckn sl  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave feedback TG (on while ck low)
XTkp  sf  ck  sl  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux14_dff
