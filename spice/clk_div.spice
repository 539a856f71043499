* clk_div: divide-by-4 of the sampling clock, with a ck-domain reset synchroniser (pulseringlane).
*
* Function:
*   - rstb (active low, asynchronous from outside) clears the two synchroniser flops Y1, Y2 at once;
*     after rstb rises, Y1 takes a 1 on the next ck rising edge and Y2 on the one after: run = Y2
*     rises ~0.2 ns after a ck rising edge, two to three ck periods after the release.
*   - the Johnson pair FA, FB (a <- not b, b <- a on ck rising) is held at a = b = 0 while run is low.
*     run is released just after a ck edge, so the pair first moves on the next ck edge with a
*     whole ck period for its inputs: no runt pulse on clk4 or clk4b at release.
*   - clk4 = a (buffered): ck / 4, 50 % duty, rising ~0.36 ns after a ck rising edge (tt, b_clkdiv).
*   - clk4b = clk4 retimed by flop FC on the rising edge of ckb (FC takes a, clk4 before its
*     buffer): clk4 half a ck period later (it is NOT the complement of clk4). The ck and ckb
*     paths are built alike (two-inverter clock buffer, the same flop, two output inverters), so
*     clk4b - clk4 is near the ckb - ck spacing of 500 ps:
*     407 ps at tt (b_clkdiv), as the ckb buffer drives one flop against four on the ck buffer.
* Devices: static CMOS, nfet_01v8 / pfet_01v8, minimum length; flops are transmission-gate
* master-slave with an asynchronous clear (clk_div_dffr, below).
*
* Junction geometry (every MOS device): the areas and perimeters of its drawn fingers, finger width
* Wf = W/nf with 0.29 um of diffusion beside each gate (the rule of the kit's xschem symbols):
* ad = int((nf+1)/2)*Wf*0.29, pd = 2*int((nf+1)/2)*(Wf+0.29), as = int((nf+2)/2)*Wf*0.29,
* ps = 2*int((nf+2)/2)*(Wf+0.29) (um2, um) for one unit; m=N units carry mult=N beside it, so the
* kit's mismatch is that of N units.
.subckt clk_div ck ckb rstb clk4 clk4b vdd vss
* clock buffers: ck -> cn -> cp drives Y1, Y2, FA, FB; ckb -> kn -> kp drives FC
XBc1p cn  ck  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ ck buffer 1 (small input load on ck)
XBc1n cn  ck  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XBc2p cp  cn  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ ck buffer 2: 4 flops, 16 TG gates
XBc2n cp  cn  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XBk1p kn  ckb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ ckb buffer 1, same as the ck path
XBk1n kn  ckb vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XBk2p kp  kn  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ ckb buffer 2 (1 flop; same size to match delay)
XBk2n kp  kn  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* reset input: rstb -> rs (active-high clear) -> rsn (active-low clear), both to Y1 and Y2
XBr1p rs  rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset buffer
XBr1n rs  rstb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBr2p rsn rs  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBr2n rsn rs  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* synchroniser: Y1 takes vdd, Y2 takes Y1; run = Y2, stop = not run
XY1   vdd y1  cp cn rsn rs vdd vss clk_div_dffr                      $ synchroniser flop 1 (d tied high)
XY2   y1  run cp cn rsn rs vdd vss clk_div_dffr                      $ synchroniser flop 2
XBs1p stop run vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stop = not run: clear of the divider
XBs1n stop run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Johnson pair: a <- not b, b <- a
XFA   bn  a   cp cn run stop vdd vss clk_div_dffr                    $ a: clk4 before the buffer
XFB   a   b   cp cn run stop vdd vss clk_div_dffr                    $ b: a one ck later
XBb1p bn  b   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bn = not b
XBb1n bn  b   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clk4 output buffer: a -> o1 -> clk4 (drives demux O's ld, FC, the lane's clk250_lane and RTL)
XO1p  o1  a   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output buffer 1
XO1n  o1  a   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2p  clk4 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2  $ output buffer 2, 3x: ~20 fF of load
XO2n  clk4 o1 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* clk4b: clk4 retimed on ckb rising; never cleared (it follows clk4 = 0 within one ckb edge).
* FC takes a, which is clk4 two inverters earlier. Taken from clk4 after the output buffer, clk4
* came 448 ps after ck at ss (b_clkdiv, junction areas on), too late for the ckb edge 500 ps after
* ck, and clk4b came a whole ck period late (1415 ps after clk4); from a, 381 ps at ss.
XFC   a   c4r kp kn vdd vss vdd vss clk_div_dffr                       $ retiming flop on ckb: takes a, not clk4
XP1p  p1  c4r vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output buffer 1, as for clk4
XP1n  p1  c4r vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2p  clk4b p1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2  $ output buffer 2, as for clk4
XP2n  clk4b p1 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends clk_div
*
* clk_div_dffr: positive-edge transmission-gate master-slave flop with asynchronous clear
* (rn = 0 and r = 1 clear it; rn = 1, r = 0 run). ck = true clock, ckn = complement.
*   master: TG Tm passes d to m while ck is low; mb = NAND(m, rn) (forced 1 in clear); keeper
*           inverter + TG close the loop while ck is high (m then follows not mb = 0 in clear).
*   slave:  TG Ts passes mb to sl while ck is high; q = NOR(sl, r) (forced 0 in clear); keeper
*           inverter + TG close the loop while ck is low (sl = not q = 1 in clear).
*   After the clear both latches hold "0", whichever ck phase it ends in, so q leaves 0 only on a
*   later ck rising edge that samples d = 1.
.subckt clk_div_dffr d q ck ckn rn r vdd vss
XTmn  d   ckn m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master input TG (on while ck low)
XTmp  d   ck  m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNm1  mb  m   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND(m, rn): pull-ups in parallel
XNm2  mb  rn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNm3  mb  m   nx  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pull-downs, 2x for the stack
XNm4  nx  rn  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIfp  mf  mb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper inverter, weak
XIfn  mf  mb  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTfn  mf  ck  m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master feedback TG (on while ck high)
XTfp  mf  ckn m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTsn  mb  ck  sl  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave input TG (on while ck high)
XTsp  mb  ckn sl  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNo1  ny  sl  vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR(sl, r): series pull-ups, 2x for the stack
XNo2  q   r   ny  vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNo3  q   sl  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pull-downs in parallel
XNo4  q   r   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIkp  sf  q   vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper inverter, weak
XIkn  sf  q   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTkn  sf  ckn sl  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave feedback TG (on while ck low)
XTkp  sf  ck  sl  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_div_dffr
