* pi_mux: 64:1 differential multiplexer of the ring; ports n0..n63 (ring nodes), s0..s5 (code c, s0 LSB), outp outn (CML to cml2cmos), vdd vss.
* Code c routes n(c) to the outp side and n((c+32) mod 64) to the outn side (outp - outn rises when n(c) - n(c+32)
* rises), through an 8 x 8 tree of pfet pass gates into one shared nfet pair (design review F5: no active device
* a node, so no per-code offset). Level 1: in every group the node of member c mod 8 drives the group's bus b(g), so
* no bus floats and a code change moves each bus by one ring step. Level 2: b(c/8) to xp, b(c/8 xor 4) to xn.
* Pfet pass gates only: the ring's common mode (vdd - 0.31 V) turns an nfet pass gate off. Static CMOS decoders:
* the code must change in a quiet window of ck, all bits at once. Self-biased: 50 uA reference, tail 2 units.
* Swing: cml2cmos wants >= 0.40 V pp differential at every corner (architecture); the pair's gain at 1 GHz
* is gm RL, its output common mode I RL (cml2cmos's input range), so gain comes from gm/Id: the same pair at a
* third of the current into three times the load (design decks /work/runs/swing_design, ss codes 0-7: 0.454
* against 0.275 V pp, the pair's gate 0.193 against 0.180).
* junction geometry: spice/README.md
* Repeated rows are the subcircuits at the end (pi_mux_inv, pi_mux_nand3, pi_mux_l1, pi_mux_l2).

.subckt pi_mux n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22
+ n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46
+ n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 s0 s1 s2 s3 s4 s5 outp outn
+ vdd vss
* select complements sb(k) = not s(k)
XIs0 s0 sb0 vdd vss pi_mux_inv
XIs1 s1 sb1 vdd vss pi_mux_inv
XIs2 s2 sb2 vdd vss pi_mux_inv
XIs3 s3 sb3 vdd vss pi_mux_inv
XIs4 s4 sb4 vdd vss pi_mux_inv
XIs5 s5 sb5 vdd vss pi_mux_inv
* member lines mb(k) = not(s2 s1 s0 == k): NAND3, active low on the level-1 pass gates
XDm0 sb2 sb1 sb0 mb0 vdd vss pi_mux_nand3
XDm1 sb2 sb1 s0 mb1 vdd vss pi_mux_nand3
XDm2 sb2 s1 sb0 mb2 vdd vss pi_mux_nand3
XDm3 sb2 s1 s0 mb3 vdd vss pi_mux_nand3
XDm4 s2 sb1 sb0 mb4 vdd vss pi_mux_nand3
XDm5 s2 sb1 s0 mb5 vdd vss pi_mux_nand3
XDm6 s2 s1 sb0 mb6 vdd vss pi_mux_nand3
XDm7 s2 s1 s0 mb7 vdd vss pi_mux_nand3
* level-2 lines pg(g) = not(s5 s4 s3 == g), active low on the level-2 pass gates
XDp0 sb5 sb4 sb3 pg0 vdd vss pi_mux_nand3
XDp1 sb5 sb4 s3 pg1 vdd vss pi_mux_nand3
XDp2 sb5 s4 sb3 pg2 vdd vss pi_mux_nand3
XDp3 sb5 s4 s3 pg3 vdd vss pi_mux_nand3
XDp4 s5 sb4 sb3 pg4 vdd vss pi_mux_nand3
XDp5 s5 sb4 s3 pg5 vdd vss pi_mux_nand3
XDp6 s5 s4 sb3 pg6 vdd vss pi_mux_nand3
XDp7 s5 s4 s3 pg7 vdd vss pi_mux_nand3
* level 1: nodes n(8g) .. n(8g+7) -> bus b(g), member k gated by mb(k)
XP1_0 n0 n1 n2 n3 n4 n5 n6 n7 b0 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 vdd pi_mux_l1
XP1_1 n8 n9 n10 n11 n12 n13 n14 n15 b1 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 vdd pi_mux_l1
XP1_2 n16 n17 n18 n19 n20 n21 n22 n23 b2 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 vdd pi_mux_l1
XP1_3 n24 n25 n26 n27 n28 n29 n30 n31 b3 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 vdd pi_mux_l1
XP1_4 n32 n33 n34 n35 n36 n37 n38 n39 b4 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 vdd pi_mux_l1
XP1_5 n40 n41 n42 n43 n44 n45 n46 n47 b5 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 vdd pi_mux_l1
XP1_6 n48 n49 n50 n51 n52 n53 n54 n55 b6 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 vdd pi_mux_l1
XP1_7 n56 n57 n58 n59 n60 n61 n62 n63 b7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 vdd pi_mux_l1
* level 2: bus b(g) -> xp when g = c/8 (gate pg(g)), -> xn when g = c/8 xor 4 (gate pg(g xor 4))
XP2_0 b0 pg0 pg4 xp xn vdd pi_mux_l2
XP2_1 b1 pg1 pg5 xp xn vdd pi_mux_l2
XP2_2 b2 pg2 pg6 xp xn vdd pi_mux_l2
XP2_3 b3 pg3 pg7 xp xn vdd pi_mux_l2
XP2_4 b4 pg4 pg0 xp xn vdd pi_mux_l2
XP2_5 b5 pg5 pg1 xp xn vdd pi_mux_l2
XP2_6 b6 pg6 pg2 xp xn vdd pi_mux_l2
XP2_7 b7 pg7 pg3 xp xn vdd pi_mux_l2
* shared pair: xp up -> outp up
XMp outp xn xtail vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ shared pair, W=2: light gate load on xp, xn (W=2.5 and 3 gave 1-2 % more swing and settled slower); at 50 uA gm/Id ~10 (5.5 at 150 uA), Vds - Vdsat >= 0.45 V
XMn outn xp xtail vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ shared pair, other side
XRLp vdd outp vss sky130_fd_pr__res_high_po W=0.69 L=14.3   $ 7.3 kohm (tt) load at 50 uA: output CM vdd - 0.32..0.35 V (ss, tt) as before, inside cml2cmos's range; gain 2.9 / 2.6 / 3.1 at DC (tt / ss / ff), the output pole above 1 GHz; W=0.69 has a quarter of W=1.41's poly area (less output capacitance: 7 % more swing at ss)
XRLn vdd outn vss sky130_fd_pr__res_high_po W=0.69 L=14.3   $ 7.3 kohm load, other side
XMt xtail vbm vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ tail 100 uA = 2 reference units (300 uA with 2.5 kohm loads gave gm/Id 5.5); Vds - Vdsat >= 0.22 V at ss (0.10 V at 300 uA: the pair's Vgs fell)
XRr vdd vbm vss sky130_fd_pr__res_high_po W=0.69 L=35.0   $ ~17 kohm: 50 uA reference = (vdd - Vgs)/Rref
XMr vbm vbm vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ reference diode, one unit
.ends pi_mux*
* pi_mux_inv: select complement; minimum sizes, the selects are static between code changes.
.subckt pi_mux_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum pfet, 2x the nfet
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum nfet
.ends pi_mux_inv
*
* pi_mux_nand3: y = not(a b c); a on the nfet next to y, c on the nfet at vss. Static between code
* changes, so minimum: the series nfets at 2x minimum width for a stack of three.
.subckt pi_mux_nand3 a b c y vdd vss
XPa y  a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ parallel pull-ups, minimum pfet
XPb y  b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPc y  c vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa y  a n1  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pull-downs, 2x for the stack
XNb n1 b n2  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNc n2 c vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pi_mux_nand3
*
* pi_mux_l1: one group of the level-1 row: nodes n0..n7 of the group onto its bus b, member k's
* pass gate on while mk is low. pfet W=0.6, sized for pair mode (two muxes on every ring node, design
* review D2): about 7 kohm at 1.5 V. A node of the selected member carries its gate and its bus, 5.5 fF;
* n(c) and n(c+32) also carry xp or xn, 11.6 fF with W=1.2 level-2 gates (less with W=0.6); an off node
* 0.38 fF (b_mux at tt). A third of the W=2 row's load. A bus not routed settles in about 20 ps (7 kohm,
* ~3 fF); the routed one, with xp or xn and the W=2 pair's gate behind about 10 kohm, was 59 ps off 0.5 ns
* after a change at ss (76 with a W=4 pair) with W=1.2 level-2 gates; W=0.6 there passes 1.1x the swing.
.subckt pi_mux_l1 n0 n1 n2 n3 n4 n5 n6 n7 b m0 m1 m2 m3 m4 m5 m6 m7 vdd
XP0 b m0 n0 vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ level-1 pass, W=0.6: a third of the load on the selected member (pair mode, design review D2)
XP1 b m1 n1 vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP2 b m2 n2 vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP3 b m3 n3 vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP4 b m4 n4 vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP5 b m5 n5 vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP6 b m6 n6 vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP7 b m7 n7 vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends pi_mux_l1
*
* pi_mux_l2: one bus's pair of level-2 pass gates: b to xp while gp is low, b to xn while gn is low.
* pfet W=0.6: about 7 kohm, as the level-1 gate. 8 of them hang on each main bus xp, xn and 2 on each
* group bus, so their junctions, not their resistance, set the routed path's time constant: W=0.6 passes
* 0.199 V pp to the shared pair's gate at ss against 0.180 with W=1.2 (and 0.175 with W=1.6), and the
* even codes' ck rise 1.15 ns after a change is 14 ps early against 24 (design decks, ss codes 0-7).
.subckt pi_mux_l2 b gp gn xp xn vdd
XPp xp gp b vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ level-2 pass to the outp side, W=0.6 (W=0.42 no better)
XPn xn gn b vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ level-2 pass to the outn side
.ends pi_mux_l2
