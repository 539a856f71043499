* pi_mux: 64:1 differential multiplexer of the ring, one shared differential pair (design review F5).
*
* Code c = s5..s0 (s0 = LSB, static CMOS levels) routes ring node n(c) to the outp side and node
* n((c+32) mod 64) to the outn side; outp - outn rises when n(c) - n(c+32) rises. CML output, loads to
* vdd (high level vdd - 0.1 V, about 0.3 V single-ended swing), for cml2cmos.
*
* Topology (8 x 8 tree of pass gates, no active device per node, so no per-code offset):
*  - level 1: one pfet pass gate per node, node n(i) -> group bus b(i/8), enabled (gate low) by the
*    member line mb(c mod 8): in every group the node of member c mod 8 drives its bus, so no bus
*    floats and a code change moves each bus by one ring step only (a bus left floating and then
*    reconnected took over 1 ns to settle: docs/failures). Nodes of other members see one off pass
*    gate (1.2 fF, b_mux); the eight driving nodes, alike in their place between taps, each carry a
*    bus (about 25 fF through the pass gate).
*  - level 2: pfet pass gates b(g) -> xp when g = c/8, and b(g) -> xn when g = c/8 xor 4 (gate pg(g^4)).
*  - one nfet pair (xp, xn) with a 300 uA tail and 2 kohm poly loads: the only active input, shared
*    by all codes, so its offset is a common delay and does not move one code against another.
* Pass devices are pfets only: the ring's common mode is vdd - 0.31 V (1.37-1.63 V over corners),
* where an nfet pass gate is off (Vgs < Vth with body effect) and would add only capacitance.
* Decoders: static CMOS from s5..s0 inside the block; select bits change only in a quiet window of ck.
* Bias: self-biased; a poly resistor from vdd into a diode nfet sets 50 uA, I = (vdd - Vgs)/Rref, and
* the tail mirrors 6 units of it; the swing I*RL then follows a resistor ratio over corners.
* Current: 300 uA tail + 50 uA reference; the decoders draw only leakage between code changes.

.subckt pi_mux n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22
+ n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46
+ n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 s0 s1 s2 s3 s4 s5 outp outn
+ vdd vss
* select complements
XIs0p sb0 s0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, minimum: static select
XIs0n sb0 s0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter nfet, minimum
XIs1p sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, minimum: static select
XIs1n sb1 s1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter nfet, minimum
XIs2p sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, minimum: static select
XIs2n sb2 s2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter nfet, minimum
XIs3p sb3 s3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, minimum: static select
XIs3n sb3 s3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter nfet, minimum
XIs4p sb4 s4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, minimum: static select
XIs4n sb4 s4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter nfet, minimum
XIs5p sb5 s5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ inverter, minimum: static select
XIs5n sb5 s5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ inverter nfet, minimum
* member lines mb(k) = not(s2 s1 s0 == k): NAND3, active low on the pfet pass gates
XDm0p0 mb0 sb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm0p1 mb0 sb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm0p2 mb0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm0n0 mb0 sb2 Dm0_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm0n1 Dm0_0 sb1 Dm0_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm0n2 Dm0_1 sb0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm1p0 mb1 sb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm1p1 mb1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm1p2 mb1 s0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm1n0 mb1 sb2 Dm1_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm1n1 Dm1_0 sb1 Dm1_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm1n2 Dm1_1 s0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm2p0 mb2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm2p1 mb2 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm2p2 mb2 sb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm2n0 mb2 sb2 Dm2_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm2n1 Dm2_0 s1 Dm2_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm2n2 Dm2_1 sb0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm3p0 mb3 sb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm3p1 mb3 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm3p2 mb3 s0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm3n0 mb3 sb2 Dm3_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm3n1 Dm3_0 s1 Dm3_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm3n2 Dm3_1 s0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm4p0 mb4 s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm4p1 mb4 sb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm4p2 mb4 sb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm4n0 mb4 s2 Dm4_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm4n1 Dm4_0 sb1 Dm4_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm4n2 Dm4_1 sb0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm5p0 mb5 s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm5p1 mb5 sb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm5p2 mb5 s0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm5n0 mb5 s2 Dm5_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm5n1 Dm5_0 sb1 Dm5_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm5n2 Dm5_1 s0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm6p0 mb6 s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm6p1 mb6 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm6p2 mb6 sb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm6n0 mb6 s2 Dm6_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm6n1 Dm6_0 s1 Dm6_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm6n2 Dm6_1 sb0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm7p0 mb7 s2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm7p1 mb7 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm7p2 mb7 s0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDm7n0 mb7 s2 Dm7_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm7n1 Dm7_0 s1 Dm7_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDm7n2 Dm7_1 s0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
* level-2 lines pg(g) = not(s5 s4 s3 == g), active low on the pfet pass gates
XDp0p0 pg0 sb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp0p1 pg0 sb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp0p2 pg0 sb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp0n0 pg0 sb5 Dp0_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp0n1 Dp0_0 sb4 Dp0_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp0n2 Dp0_1 sb3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp1p0 pg1 sb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp1p1 pg1 sb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp1p2 pg1 s3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp1n0 pg1 sb5 Dp1_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp1n1 Dp1_0 sb4 Dp1_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp1n2 Dp1_1 s3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp2p0 pg2 sb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp2p1 pg2 s4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp2p2 pg2 sb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp2n0 pg2 sb5 Dp2_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp2n1 Dp2_0 s4 Dp2_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp2n2 Dp2_1 sb3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp3p0 pg3 sb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp3p1 pg3 s4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp3p2 pg3 s3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp3n0 pg3 sb5 Dp3_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp3n1 Dp3_0 s4 Dp3_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp3n2 Dp3_1 s3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp4p0 pg4 s5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp4p1 pg4 sb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp4p2 pg4 sb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp4n0 pg4 s5 Dp4_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp4n1 Dp4_0 sb4 Dp4_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp4n2 Dp4_1 sb3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp5p0 pg5 s5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp5p1 pg5 sb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp5p2 pg5 s3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp5n0 pg5 s5 Dp5_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp5n1 Dp5_0 sb4 Dp5_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp5n2 Dp5_1 s3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp6p0 pg6 s5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp6p1 pg6 s4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp6p2 pg6 sb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp6n0 pg6 s5 Dp6_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp6n1 Dp6_0 s4 Dp6_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp6n2 Dp6_1 sb3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp7p0 pg7 s5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp7p1 pg7 s4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp7p2 pg7 s3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 pfet, minimum: static between code changes
XDp7n0 pg7 s5 Dp7_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp7n1 Dp7_0 s4 Dp7_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
XDp7n2 Dp7_1 s3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decoder NAND3 nfet (series), minimum
* level 1: node n(i) -> bus b(i/8), gate mb(i mod 8) (low for member c mod 8); pfet W=2.0: about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_0 b0 mb0 n0 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_1 b0 mb1 n1 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_2 b0 mb2 n2 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_3 b0 mb3 n3 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_4 b0 mb4 n4 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_5 b0 mb5 n5 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_6 b0 mb6 n6 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_7 b0 mb7 n7 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_8 b1 mb0 n8 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_9 b1 mb1 n9 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_10 b1 mb2 n10 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_11 b1 mb3 n11 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_12 b1 mb4 n12 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_13 b1 mb5 n13 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_14 b1 mb6 n14 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_15 b1 mb7 n15 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_16 b2 mb0 n16 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_17 b2 mb1 n17 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_18 b2 mb2 n18 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_19 b2 mb3 n19 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_20 b2 mb4 n20 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_21 b2 mb5 n21 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_22 b2 mb6 n22 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_23 b2 mb7 n23 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_24 b3 mb0 n24 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_25 b3 mb1 n25 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_26 b3 mb2 n26 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_27 b3 mb3 n27 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_28 b3 mb4 n28 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_29 b3 mb5 n29 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_30 b3 mb6 n30 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_31 b3 mb7 n31 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_32 b4 mb0 n32 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_33 b4 mb1 n33 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_34 b4 mb2 n34 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_35 b4 mb3 n35 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_36 b4 mb4 n36 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_37 b4 mb5 n37 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_38 b4 mb6 n38 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_39 b4 mb7 n39 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_40 b5 mb0 n40 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_41 b5 mb1 n41 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_42 b5 mb2 n42 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_43 b5 mb3 n43 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_44 b5 mb4 n44 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_45 b5 mb5 n45 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_46 b5 mb6 n46 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_47 b5 mb7 n47 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_48 b6 mb0 n48 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_49 b6 mb1 n49 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_50 b6 mb2 n50 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_51 b6 mb3 n51 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_52 b6 mb4 n52 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_53 b6 mb5 n53 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_54 b6 mb6 n54 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_55 b6 mb7 n55 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_56 b7 mb0 n56 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_57 b7 mb1 n57 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_58 b7 mb2 n58 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_59 b7 mb3 n59 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_60 b7 mb4 n60 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_61 b7 mb5 n61 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_62 b7 mb6 n62 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
XP1_63 b7 mb7 n63 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ level-1 pass: W=2 about 2 kohm at 1.5 V, 1.2 fF on the node when off
* level 2: bus b(g) -> xp when g = c/8, -> xn when g = c/8 xor 4; pfet W=4.0
XP2p0 xp pg0 b0 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2n0 xn pg4 b0 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2p1 xp pg1 b1 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2n1 xn pg5 b1 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2p2 xp pg2 b2 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2n2 xn pg6 b2 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2p3 xp pg3 b3 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2n3 xn pg7 b3 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2p4 xp pg4 b4 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2n4 xn pg0 b4 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2p5 xp pg5 b5 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2n5 xn pg1 b5 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2p6 xp pg6 b6 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2n6 xn pg2 b6 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2p7 xp pg7 b7 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
XP2n7 xn pg3 b7 vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level-2 pass: W=4, 8 of them on each main bus
* shared pair: xp up -> outp up
XMp outp xn xtail vss sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16    $ shared pair: gm ~2 mS at 150 uA, gain ~3-4 with 2 kohm; ~5 fF on each bus
XMn outn xp xtail vss sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ shared pair, other side
XRLp vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=7.5   $ 2 kohm load: ~0.3 V single-ended swing (pair not fully switched by the ~0.2 V it gets)
XRLn vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=7.5   $ 2 kohm load, other side
XMt xtail vbm vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6    $ tail 300 uA = 6 reference units
XRr vdd vbm vss sky130_fd_pr__res_high_po W=0.69 L=35.0   $ ~17 kohm: 50 uA reference = (vdd - Vgs)/Rref
XMr vbm vbm vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ reference diode, one unit
.ends pi_mux
