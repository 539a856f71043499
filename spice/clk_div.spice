* clk_div: ck/4 with a reset synchroniser (ck, ckb, rstb in; clk4, clk4b out; vdd, vss)
* rstb (active low, asynchronous) clears the synchroniser, whose run rises two to three ck edges after
* the release. The Johnson pair is held at 0 until run and first moves on the next ck edge, with a
* whole period for its inputs, so there is no runt. clk4 = ck/4; clk4b is clk4 retimed on ckb, half
* a ck period later and not its complement.
* junction geometry: spice/README.md
.subckt clk_div ck ckb rstb clk4 clk4b vdd vss

* clock buffers: ck path to Y1, Y2, FA, FB; ckb path to FC, built alike
XBc1p cn  ck  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ small input load on ck
XBc1n cn  ck  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XBc2p cp  cn  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ 4 flops, 16 TG gates
XBc2n cp  cn  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XBk1p kn  ckb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ as the ck path
XBk1n kn  ckb vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XBk2p kp  kn  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ one flop, same size to match the ck path's delay
XBk2n kp  kn  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* reset: rstb -> rs (clear) -> rsn
XBr1p rs  rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ reset buffer
XBr1n rs  rstb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBr2p rsn rs  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBr2n rsn rs  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* synchroniser: run = Y2
XY1   vdd y1  cp cn rsn rs vdd vss clk_div_dffr   $ d tied high
XY2   y1  run cp cn rsn rs vdd vss clk_div_dffr   $ synchroniser flop 2
XBs1p stop run vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ stop = not run, the divider's clear
XBs1n stop run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Johnson pair: a <- not b, b <- a
XFA   bn  a   cp cn run stop vdd vss clk_div_dffr   $ a: clk4 before its buffer
XFB   a   b   cp cn run stop vdd vss clk_div_dffr   $ b: a one ck later
XBb1p bn  b   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ bn = not b
XBb1n bn  b   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clk4 buffer: drives demux O's ld, FC, clk250_lane
XO1p  o1  a   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ output buffer 1
XO1n  o1  a   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2p  clk4 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2   $ 3x for ~20 fF
XO2n  clk4 o1 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* clk4b: clk4 retimed on ckb, never cleared (it follows clk4 = 0 within one ckb edge)
XFC   a   c4r kp kn vdd vss vdd vss clk_div_dffr   $ takes a, not the buffered clk4, to meet the ckb edge at ss
XP1p  p1  c4r vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as for clk4
XP1n  p1  c4r vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2p  clk4b p1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2   $ as for clk4
XP2n  clk4b p1 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends clk_div

* clk_div_dffr: positive-edge transmission-gate master-slave flop, cleared by rn = 0, r = 1
* Both latches hold 0 after a clear in either ck phase, so q leaves 0 only on a later ck edge.
.subckt clk_div_dffr d q ck ckn rn r vdd vss
XTmn  d   ckn m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master TG, on while ck low
XTmp  d   ck  m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNm1  mb  m   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND(m, rn): parallel pull-ups
XNm2  mb  rn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNm3  mb  m   nx  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pull-downs, 2x for the stack
XNm4  nx  rn  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIfp  mf  mb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master keeper, weak
XIfn  mf  mb  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTfn  mf  ck  m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper TG, on while ck high
XTfp  mf  ckn m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTsn  mb  ck  sl  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slave TG, on while ck high
XTsp  mb  ckn sl  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNo1  ny  sl  vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ NOR(sl, r): series pull-ups, 2x for the stack
XNo2  q   r   ny  vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNo3  q   sl  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parallel pull-downs
XNo4  q   r   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIkp  sf  q   vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slave keeper, weak
XIkn  sf  q   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTkn  sf  ckn sl  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper TG, on while ck low
XTkp  sf  ck  sl  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_div_dffr
