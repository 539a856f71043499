* clk_wdiv: common clocks of the 16 lanes (ck, ckb, rstb in; clk250, clk250q, clk125 out; vdd, vss)
* A synchroniser releases rstb on ck (run), and Johnson counters held at 0 until run give clk250 = ck/4,
* clk250q one ck period later and clk125 = ck/8, with no runt at release. A, B and C0 carry equal
* loads and equal output buffers, so the three outputs move together. ck and ckb must be
* complements (within cml2cmos's 5 ps skew limit), because the flops' true and complement clocks
* come from them through equal buffers.
* junction geometry: spice/README.md
.subckt clk_wdiv ck ckb rstb clk250 clk250q clk125 vdd vss

* clock buffers: ck -> cp (true), ckb -> cn (complement), 8 flops x 4 TG gates each
* cn comes from ckb, not from cp, so that both phases cross together and the slave TG passes
* a rising and a falling value alike.
XK1p  k1  ck  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ small load on ck, one for 16 lanes
XK1n  k1  ck  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XK2p  cp  k1  vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2   $ ~25 fF of TG gates, fan-out ~4
XK2n  cp  k1  vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XKB1p kb1 ckb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ as XK1: equal loads on ck and ckb
XKB1n kb1 ckb vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XKB2p cn  kb1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2   $ as XK2
XKB2n cn  kb1 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* reset: rstb -> rs (clear) -> rsn, to Y1 and Y2 only
XR1p  rs  rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ two flops, not timing-critical
XR1n  rs  rstb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2p  rsn rs  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2n  rsn rs  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* synchroniser: run = Y2, the six counter flops' hold
XY1   vdd y1  y1n cp cn rsn rs vdd vss clk_wdiv_dffc   $ d tied high
XY2   y1  run runn cp cn rsn rs vdd vss clk_wdiv_dffc   $ run

* 2-flop Johnson counter: a <- not b, b <- a
XA    bn  run a   an  cp cn vdd vss clk_wdiv_dffh   $ clk250 before its buffer
XB    a   run b   bn  cp cn vdd vss clk_wdiv_dffh   $ a one ck later: clk250q

* 4-flop Johnson counter: c0 <- not c3, c1 <- c0, c2 <- c1, c3 <- c2
XC0   c3n run c0  c0n cp cn vdd vss clk_wdiv_dffh   $ clk125 before its buffer
XC1   c0  run c1  c1n cp cn vdd vss clk_wdiv_dffh
XC2   c1  run c2  c2n cp cn vdd vss clk_wdiv_dffh
XC3   c2  run c3  c3n cp cn vdd vss clk_wdiv_dffh

* dummy loads: one NAND input on whichever of q, qn of a, b, c0 lacks one
XDAp  da  an  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ on an
XDAn  da  an  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDBp  db  b   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ on b
XDBn  db  b   vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDCp  dc  c0n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ on c0n
XDCn  dc  c0n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffers, three alike, each into a ~50 fF clock-tree root
XOA1p oa  a   vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ ~4 fF on q; p:n 1.5 matches rise and fall (duty)
XOA1n oa  a   vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOA2p clk250 oa vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=4 ad=0.7308 as=1.0962 pd=6.2 ps=9.3   $ fan-out ~4 into 50 fF, ~14 fF input
XOA2n clk250 oa vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2
XOB1p ob  b   vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ as clk250's
XOB1n ob  b   vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOB2p clk250q ob vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=4 ad=0.7308 as=1.0962 pd=6.2 ps=9.3   $ as clk250's
XOB2n clk250q ob vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2
XOC1p oc  c0  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ as clk250's
XOC1n oc  c0  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOC2p clk125 oc vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=4 ad=0.7308 as=1.0962 pd=6.2 ps=9.3   $ as clk250's
XOC2n clk125 oc vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2
.ends clk_wdiv

* clk_wdiv_dffh: positive-edge transmission-gate master-slave flop, q <- d AND en, no clear
.subckt clk_wdiv_dffh d en q qn ck ckn vdd vss
XGp1  g   d   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND(d, en): parallel pull-ups
XGp2  g   en  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn1  g   d   gx  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pull-downs, 2x for the stack; d nearest the output, it moves last
XGn2  gx  en  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTmn  g   ckn m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master TG, on while ck low
XTmp  g   ck  m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMip  mi  m   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ master inverter: slave TG and keeper
XMin  mi  m   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfp  mf  mi  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master keeper, weak
XMfn  mf  mi  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTfn  mf  ck  m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper TG, on while ck high
XTfp  mf  ckn m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTsn  mi  ck  s   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slave TG, on while ck high
XTsp  mi  ckn s   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x: passes a rising s as fast as the nfet a falling one
XSip  qn  s   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ slave inverter: q stage, keeper, one NAND input
XSin  qn  s   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSfp  sf  qn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slave keeper, weak
XSfn  sf  qn  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTkn  sf  ckn s   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper TG, on while ck low
XTkp  sf  ck  s   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQp   q   qn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ output buffer and one NAND input, ~7 fF
XQn   q   qn  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_wdiv_dffh

* clk_wdiv_dffc: as clk_wdiv_dffh with an asynchronous clear (rn = 0, r = 1) in place of the hold
* Both latches hold 0 after a clear in either ck phase, so q leaves 0 only on a later ck edge.
.subckt clk_wdiv_dffc d q qn ck ckn rn r vdd vss
XGp1  g   d   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND(d, rn), as dffh's hold NAND
XGp2  g   rn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn1  g   d   gx  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn2  gx  rn  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTmn  g   ckn m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master TG, on while ck low
XTmp  g   ck  m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo1  mx  m   vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ NOR(m, r): series pull-ups, 2x for the stack
XMo2  mi  r   mx  vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo3  mi  m   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parallel pull-downs
XMo4  mi  r   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfp  mf  mi  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master keeper, weak
XMfn  mf  mi  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTfn  mf  ck  m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper TG, on while ck high
XTfp  mf  ckn m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTsn  mi  ck  s   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slave TG, on while ck high
XTsp  mi  ckn s   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSa1  qn  s   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND(s, rn): parallel pull-ups
XSa2  qn  rn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSa3  qn  s   sx  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pull-downs, 2x for the stack
XSa4  sx  rn  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSfp  sf  qn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slave keeper, weak
XSfn  sf  qn  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTkn  sf  ckn s   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper TG, on while ck low
XTkp  sf  ck  s   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQp   q   qn  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ Y2's q is run: six hold NANDs, ~18 fF, one ck period to settle
XQn   q   qn  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends clk_wdiv_dffc
