* clk_wdiv: the common clocks of the 16 lanes from the forwarded clock (pulseringlane).
*
* Driven by: ck/ckb, the 1 GHz forwarded clock in CMOS from a cml2cmos in the level above (one for
* all 16 lanes); rstb (active low, asynchronous) from the logic's reset. Drives the logic's clock-tree
* roots: clk250 and clk250q (250 MHz) and clk125 (125 MHz word clock), about 50 fF each.
*
* Function:
*   - rstb low clears the two synchroniser flops Y1, Y2 at once (asynchronous). After rstb rises, Y1
*     takes a 1 on the next ck rising edge and Y2 on the one after: run = Y2 rises after a ck edge,
*     two to three ck periods after the release.
*   - The counters have no clear of their own: every counter flop loads d AND run (a synchronous
*     hold). Run is low on at least the two ck edges that raise it, so the counters are at 0 when it
*     rises even if ck was stopped during the reset, and their first move is on the ck edge after
*     run rises, with a whole ck period for their inputs: no runt pulse at release.
*   - A, B: 2-flop Johnson counter (a <- not b, b <- a): clk250 = A, ck / 4, 50 % duty;
*     clk250q = B, the same waveform one ck period (1 ns, 90 degrees of clk250) later.
*   - C0..C3: 4-flop Johnson counter (c0 <- not c3, c1 <- c0, ...): clk125 = C0, ck / 8, 50 % duty.
*     A and C0 leave 0 on the same ck edge, so clk125 rises with every second clk250 rise.
*   - All flops sit on the same clock buffers (cp, cn); A, B and C0 see the same loads on q and qn (dummy
*     gates where a flop lacks a fan-out the others have) and drive identical output buffers, so
*     the three outputs move together (timing below).
*   - ck and ckb each go through a two-inverter buffer: cp (true) from ck, cn (complement) from ckb;
*     ck and ckb see equal loads, one small inverter each.
* Timing (b_wdiv: 50 fF on each output, ideal ck/ckb with 50 ps edges; runs build/h-wdiv/CORNER):
*   ck rise (vdd/2) to the rise of clk250 / clk250q / clk125: 389 / 390 / 389 ps at tt,
*   506 / 506 / 505 ps at ss, 313 / 314 / 313 ps at ff (clk250q's counted from the ck edge after
*   clk250's); clk250q rises 1000.7-1000.9 ps after clk250; clk125 and clk250 rise together (0.0 ps:
*   identical flops, loads and buffers; mismatch and wiring are not in that figure); duty 49.9-50.4 %;
*   first clk250 rise on the third ck edge after rstb rises; supply 196-211 uA at 1 GHz.
*   ck and ckb must be complements (the cml2cmos's skew limit is 5 ps): while both phases are high
*   or low the flops' gates overlap, harmless while the overlap stays well below the ~200 ps after a
*   ck edge before any counter input moves (not simulated beyond the ideal complements).
* Devices: static CMOS, nfet_01v8 / pfet_01v8, minimum length; transmission-gate master-slave
* flops: clk_wdiv_dffh (synchronous hold, no clear) for the counters, clk_wdiv_dffc (asynchronous
* clear) for the synchroniser, both below.
*
* Junction geometry (every MOS device), as in clk_div: finger width Wf = W/nf with 0.29 um of
* diffusion beside each gate: ad = int((nf+1)/2)*Wf*0.29, pd = 2*int((nf+1)/2)*(Wf+0.29),
* as = int((nf+2)/2)*Wf*0.29, ps = 2*int((nf+2)/2)*(Wf+0.29) (um2, um) for one unit; m=N units
* carry mult=N beside it.
.subckt clk_wdiv ck ckb rstb clk250 clk250q clk125 vdd vss
* clock buffers, two alike: ck -> k1 -> cp (true clock), ckb -> kb1 -> cn (complement); each
* drives 8 flops x 4 TG gates (13 um). Taking cn from ckb (not from cp) makes the two phases cross
* together (the cml2cmos holds ck to ckb within its skew limit), so the slave TG passes a rising and
* a falling value alike (cn one inverter after cp made q rise 45 ps later than it fell).
XK1p  k1  ck  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ input stage: small load on ck (one for 16 lanes)
XK1n  k1  ck  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XK2p  cp  k1  vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2  $ cp: 8 flops x 4 TG gates, ~25 fF, fan-out ~4
XK2n  cp  k1  vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XKB1p kb1 ckb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ as XK1: equal loads on ck and ckb
XKB1n kb1 ckb vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XKB2p cn  kb1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2  $ as XK2: cn, the other 8 x 4 TG gates
XKB2n cn  kb1 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* reset input: rstb -> rs (active-high clear) -> rsn (active-low clear), to Y1 and Y2 only
XR1p  rs  rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset buffer: two flops, not timing-critical
XR1n  rs  rstb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2p  rsn rs  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2n  rsn rs  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* synchroniser: Y1 takes vdd, Y2 takes Y1; run = Y2 (drives the six counter flops' hold inputs)
XY1   vdd y1  y1n cp cn rsn rs vdd vss clk_wdiv_dffc                 $ synchroniser flop 1 (d tied high)
XY2   y1  run runn cp cn rsn rs vdd vss clk_wdiv_dffc                $ synchroniser flop 2: run
* 2-flop Johnson counter (/4): a <- not b, b <- a
XA    bn  run a   an  cp cn vdd vss clk_wdiv_dffh                    $ a: clk250 before its buffer
XB    a   run b   bn  cp cn vdd vss clk_wdiv_dffh                    $ b: a one ck later, clk250q
* 4-flop Johnson counter (/8): c0 <- not c3, c1 <- c0, c2 <- c1, c3 <- c2
XC0   c3n run c0  c0n cp cn vdd vss clk_wdiv_dffh                    $ c0: clk125 before its buffer
XC1   c0  run c1  c1n cp cn vdd vss clk_wdiv_dffh
XC2   c1  run c2  c2n cp cn vdd vss clk_wdiv_dffh
XC3   c2  run c3  c3n cp cn vdd vss clk_wdiv_dffh
* dummy loads: a, b and c0 each see one hold-NAND input on q or qn plus their output buffer; the
* dummies (a NAND input's two gates) give each the same load on both q and qn
XDAp  da  an  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ on an (b's qn feeds a's NAND)
XDAn  da  an  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDBp  db  b   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ on b (a's q feeds b's NAND)
XDBn  db  b   vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDCp  dc  c0n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ on c0n (c0's q feeds c1's NAND)
XDCn  dc  c0n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output buffers, three alike: q -> o1 -> o2 -> out. Each output drives a clock-tree root of the
* logic, assumed about 50 fF (root buffer input and its wire); stage 2 at fan-out ~4 into it.
XOA1p oa  a   vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ stage 1: ~4 fF on the flop's q; p:n 1.5 so that the output's rise and fall delays match (duty)
XOA1n oa  a   vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOA2p clk250 oa vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=4 ad=0.7308 as=1.0962 pd=6.2 ps=9.3  $ stage 2: 50 fF root, ~14 fF input
XOA2n clk250 oa vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2
XOB1p ob  b   vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ as clk250's
XOB1n ob  b   vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOB2p clk250q ob vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=4 ad=0.7308 as=1.0962 pd=6.2 ps=9.3  $ as clk250's
XOB2n clk250q ob vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2
XOC1p oc  c0  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ as clk250's
XOC1n oc  c0  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOC2p clk125 oc vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=4 ad=0.7308 as=1.0962 pd=6.2 ps=9.3  $ as clk250's
XOC2n clk125 oc vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2
.ends clk_wdiv
*
* clk_wdiv_dffh: positive-edge transmission-gate master-slave flop with a synchronous hold:
* q <- d AND en on ck rising (en = 0 loads 0). ck = true clock, ckn = complement. No clear.
*   input:  g = NAND(d, en).
*   master: TG passes g to m while ck low; mi = not m (= d AND en); weak keeper mf = not mi, with a
*           TG closing the loop while ck high.
*   slave:  TG passes mi to s while ck high; qn = not s; weak keeper sf = not qn, with a TG closing
*           the loop while ck low; q = not qn.
.subckt clk_wdiv_dffh d en q qn ck ckn vdd vss
XGp1  g   d   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND(d, en): parallel pull-ups
XGp2  g   en  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn1  g   d   gx  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pull-downs, 2x for the stack; d nearest the output (d moves last)
XGn2  gx  en  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTmn  g   ckn m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master TG (on while ck low), minimum
XTmp  g   ck  m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMip  mi  m   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master inverter: drives the slave TG and keeper
XMin  mi  m   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfp  mf  mi  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper, weak (minimum)
XMfn  mf  mi  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTfn  mf  ck  m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper TG (on while ck high)
XTfp  mf  ckn m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTsn  mi  ck  s   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave TG (on while ck high), minimum
XTsp  mi  ckn s   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x: passes a rising s as fast as the nfet a falling one
XSip  qn  s   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave inverter: q's stage, keeper, one NAND input
XSin  qn  s   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSfp  sf  qn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper, weak (minimum)
XSfn  sf  qn  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTkn  sf  ckn s   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper TG (on while ck low)
XTkp  sf  ck  s   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQp   q   qn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ q stage: an output buffer and one NAND input (~7 fF)
XQn   q   qn  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clk_wdiv_dffh
*
* clk_wdiv_dffc: clk_wdiv_dffh with an asynchronous clear in place of the hold input, for the
* synchroniser: q <- d on ck rising while rn = 1, r = 0; rn = 0, r = 1 clear it at once.
*   input:  g = NAND(d, rn) (1 in clear).
*   master: mi = NOR(m, r) in place of the inverter: 0 in clear; its keeper then returns m = 1 while
*           ck is high, and g = 1 gives m = 1 while ck is low.
*   slave:  qn = NAND(s, rn) in place of the inverter: 1 in clear; its keeper returns s = 0 while
*           ck is low, and mi = 0 gives s = 0 while ck is high.
*   Both latches thus hold 0 after the clear, whichever ck phase it ends in, so q leaves 0 only on
*   a later ck rising edge that samples d = 1.
.subckt clk_wdiv_dffc d q qn ck ckn rn r vdd vss
XGp1  g   d   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND(d, rn), as the hold NAND of dffh
XGp2  g   rn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn1  g   d   gx  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGn2  gx  rn  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTmn  g   ckn m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master TG (on while ck low)
XTmp  g   ck  m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo1  mx  m   vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR(m, r): series pull-ups, 2x for the stack
XMo2  mi  r   mx  vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo3  mi  m   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parallel pull-downs
XMo4  mi  r   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfp  mf  mi  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper, weak
XMfn  mf  mi  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTfn  mf  ck  m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper TG (on while ck high)
XTfp  mf  ckn m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTsn  mi  ck  s   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave TG (on while ck high)
XTsp  mi  ckn s   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSa1  qn  s   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND(s, rn): parallel pull-ups
XSa2  qn  rn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSa3  qn  s   sx  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pull-downs, 2x for the stack
XSa4  sx  rn  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSfp  sf  qn  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper, weak
XSfn  sf  qn  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTkn  sf  ckn s   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper TG (on while ck low)
XTkp  sf  ck  s   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQp   q   qn  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ q stage; Y2's q is run: six hold NANDs (~18 fF), one ck period to settle
XQn   q   qn  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends clk_wdiv_dffc
