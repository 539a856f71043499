* pi_sel: PI code retimer between the lane's select inputs and pi_mux; ports s0..s5 (binary, from the logic, bits up to 0.3 ns apart), ck, r0..r5 (to pi_mux), vdd vss.
* Two registers on ck's rise: A samples s; B takes A only if s still equals A (eq), else it holds. A code caught
* mid-change (a skewed 7->8 or 31->32) differs from s a period later, so B never takes it: r steps from the old code to
* the new in one edge, all bits from one register, and pi_mux switches a fixed time after ck rises. eq moves only a
* fixed time after A's edge (a whole period for it); if s starts to change near an edge while A equals B, B's input is
* the same either way. Latency 1.2 to 2.3 ns (3.3 when the change straddles an edge); the logic holds a code for words.
* junction geometry: spice/README.md
.subckt pi_sel s0 s1 s2 s3 s4 s5 ck r0 r1 r2 r3 r4 r5 vdd vss
* clock buffer: kb (= ck) clocks both registers, kbn its complement
XIb1 ck  kbn vdd vss pi_sel_inv2
XIb2 kbn kb  vdd vss pi_sel_inv4
* one bit a slice: input inverter, A flop, e = s xnor a, B's hold mux, B flop
XB0 s0 r0 e0 eq eqb kb kbn vdd vss pi_sel_bit
XB1 s1 r1 e1 eq eqb kb kbn vdd vss pi_sel_bit
XB2 s2 r2 e2 eq eqb kb kbn vdd vss pi_sel_bit
XB3 s3 r3 e3 eq eqb kb kbn vdd vss pi_sel_bit
XB4 s4 r4 e4 eq eqb kb kbn vdd vss pi_sel_bit
XB5 s5 r5 e5 eq eqb kb kbn vdd vss pi_sel_bit
* eq = every bit equal: NAND3 of each half, NOR2; eqb its complement
XGa e0 e1 e2 ua vdd vss pi_sel_nand3
XGb e3 e4 e5 ub vdd vss pi_sel_nand3
XPq1 nq  ua vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88  $ NOR2(ua, ub) = eq: series pull-ups, 4x, drive 6 mux gates
XPq2 eq  ub nq  vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XNq1 eq  ua vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pull-downs
XNq2 eq  ub vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIe  eq  eqb vdd vss pi_sel_inv2
.ends pi_sel
*
* pi_sel_bit: input inverter (sb = not s), flop A (a) on kb, ab = not a, e = s xnor a (pass gates steered by s),
* hold mux (d = eq ? a : r), flop B (r) on kb.
.subckt pi_sel_bit s r e eq eqb kb kbn vdd vss
XIs s sb vdd vss pi_sel_inv1
XFA s a kb kbn vdd vss pi_sel_dff
XIa a ab vdd vss pi_sel_inv1
* e = ab when s = 0, a when s = 1
XXn1 ab sb e vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass ab while s = 0
XXp1 ab s  e vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXn2 a  s  e vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass a while s = 1
XXp2 a  sb e vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* d = a while eq, r while not
XMn1 a  eq  d vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ take A
XMp1 a  eqb d vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 r  eqb d vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold
XMp2 r  eq  d vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB d r kb kbn vdd vss pi_sel_dff
.ends pi_sel_bit
*
* pi_sel_dff: positive-edge transmission-gate master-slave flop; ck and ckn from the clock buffer.
.subckt pi_sel_dff d q ck ckn vdd vss
XTmn d   ckn m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master input gate, open while ck is low
XTmp d   ck  m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIm  m   mb  vdd vss pi_sel_inv1
XKm  mb  mf  vdd vss pi_sel_invw
XTfn mf  ck  m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper gate, closed while ck is high
XTfp mf  ckn m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTsn mb  ck  qb  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave input gate, open while ck is high
XTsp mb  ckn qb  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIq  qb  q   vdd vss pi_sel_inv2
XKs  q   sf  vdd vss pi_sel_invw
XTkn sf  ckn qb  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper gate, closed while ck is low
XTkp sf  ck  qb  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pi_sel_dff
*
.subckt pi_sel_nand3 a b c y vdd vss
XPa y  a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pull-ups
XPb y  b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPc y  c vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa y  a n1  vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ series pull-downs, 3x for the stack
XNb n1 b n2  vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNc n2 c vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends pi_sel_nand3
*
.subckt pi_sel_inv1 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum pfet, 2x the nfet
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum nfet
.ends pi_sel_inv1
*
.subckt pi_sel_inv2 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52  $ 2x: drives six flops' gates or six muxes
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pi_sel_inv2
*
.subckt pi_sel_invw a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper: weak, long
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pi_sel_invw
*
.subckt pi_sel_inv4 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88  $ 4x: the twelve flops' clock
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
.ends pi_sel_inv4
