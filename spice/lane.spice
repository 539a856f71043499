* lane.spice: one receiver lane of pulseringlane, one data bit with the whole clock path.
* Not a sign-off cell: it only connects the leaf blocks (spice/BLOCK.spice), as the architecture's
* block diagram draws them. Benches .include it after the blocks.
*
* Data:   pad -> rx_pad -> din -> slicer E (clocked by ck) -> demux14 E (shift on ck,  load on clk4b)
*                              -> slicer O (clocked by ckb) -> demux14 O (shift on ckb, load on clk4)
*         vref (mid-supply, from the bench's divider) -> vref_path (rx_pad's series path) -> vrs,
*         the slicers' inm: both inputs see the same source, so kickback is common mode.
* Clock:  forwarded clock pads -> rx_pad x2 -> clk_rx -> cml_dcell x4 (vctl from bias_dac, code b6..b0)
*         taps t0..t3 -> tap_dcb -> pi_ring (64 nodes) -> pi_mux (code s5..s0) -> cml2cmos -> ck, ckb
*         dll_pd compares the line input (l0) with the inverted output of stage 3 (t3n/t3p) -> late
*         bias_gen makes vbn for clk_rx, the delay cells and the ring buffers.
*
* Output bit order. Sample instants in UI: ck rises at 2m (even bits e), ckb at 2m+1 (odd bits o).
* Each demux shifts on its own slicer's rising clock edge and takes the decision made one clock period
* earlier (held by the slicer's SR latch). clk4 rises on a ck edge 2m; clk4b is clk4 retimed on the
* next ckb edge, 2m+1. At clk4, demux O loads the odd decisions 2m-9, 2m-7, 2m-5, 2m-3; at clk4b,
* demux E loads the even decisions 2m-8, 2m-6, 2m-4, 2m-2. The eight bits of one group in time order
* are therefore
*     q0 = o0 (2m-9), q1 = e0 (2m-8), q2 = o1, q3 = e1, q4 = o2, q5 = e2, q6 = o3, q7 = e3 (2m-2),
* odd first. All eight are stable from clk4b plus the load delay until the next clk4, about 6 UI later.
* The lane bench rebuilds the bit stream in this order and compares it with the bits sent.
*
* Two levels: lane_line is the clock path from the forwarded-clock pads to the 64 ring nodes (the
* line's own benches run it alone); lane adds the mux, CML-to-CMOS converter and the data path.
* Pair mode (below lane_line): pair_mux is both bits' muxes and converters on the ring, pair_bit one
* bit's data path, pair is one lane_line, one pair_mux and two pair_bits.
* lane ports: data pad, forwarded-clock pads (+,-), vref, DAC code b0..b6 (b0 LSB), PI code s0..s5
* (s0 LSB), divider reset rstb (active low), bits q0..q7, clk250_lane (= clk4), late, vdd, vss.
.subckt lane_line ckpad_p ckpad_n b0 b1 b2 b3 b4 b5 b6
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ late vdd vss
* both legs of the forwarded clock get the data pad's pad and ESD
xpcp  ckpad_p ckin_p vdd vss rx_pad
xpcn  ckpad_n ckin_n vdd vss rx_pad
xbias vbn vdd vss bias_gen
xcrx  ckin_p ckin_n l0p l0n vbn vdd vss clk_rx
xd0   l0p l0n t0p t0n vctl vbn vdd vss cml_dcell
xd1   t0p t0n t1p t1n vctl vbn vdd vss cml_dcell
xd2   t1p t1n t2p t2n vctl vbn vdd vss cml_dcell
xd3   t2p t2n t3p t3n vctl vbn vdd vss cml_dcell
* the phase detector sees the line input and the inverted output of stage 3 (T/2 at lock)
xpd   l0p l0n t3n t3p late vdd vss dll_pd
xdac  b0 b1 b2 b3 b4 b5 b6 vctl vdd vss bias_dac
* the ring buffers take the taps through a DC block: the taps' offsets stay out of the ring (R5)
xdcb  l0p l0n t0p t0n t1p t1n t2p t2n t3p t3n g0p g0n g1p g1n g2p g2n g3p g3n vss tap_dcb
xring g0p g0n g1p g1n g2p g2n g3p g3n
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ vbn vdd vss pi_ring
.ends lane_line

* ---- Pair mode (architecture, Modes beyond the specification): one clock path, two data bits ----
* pair_mux is the pair's clock share of the ring: both bits' pi_mux on every ring node, each into its
* own cml2cmos; bit a's mux takes select bus sa0..sa5, bit b's sb0..sb5 (the pair_pi bench runs this
* subcircuit with bit a parked and bit b swept); a supply port for each of the four blocks. pair_bit is one bit's data path (pad, reference path,
* slicers, demuxes, divider) on its own ck and ckb, connected as in lane (the lane's own text is kept
* as it is, so the single lane's node names and figures stay). pair is lane_line, pair_mux and two
* pair_bits. Ports as lane's, a bit's own with a or b: pads pada/padb, PI codes sa0..sa5 and sb0..sb5,
* bits qa0..qa7 and qb0..qb7, clk250a/clk250b; one DAC code b0..b6 and one `late`.
.subckt pair_mux
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ sa0 sa1 sa2 sa3 sa4 sa5 sb0 sb1 sb2 sb3 sb4 sb5 ck_a ckb_a ck_b ckb_b vdd_muxa vdd_c2ca vdd_muxb vdd_c2cb vss
xmuxa
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ sa0 sa1 sa2 sa3 sa4 sa5 mxpa mxna vdd_muxa vss pi_mux
xc2ca mxpa mxna ck_a ckb_a vdd_c2ca vss cml2cmos
xmuxb
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ sb0 sb1 sb2 sb3 sb4 sb5 mxpb mxnb vdd_muxb vss pi_mux
xc2cb mxpb mxnb ck_b ckb_b vdd_c2cb vss cml2cmos
.ends pair_mux

.subckt pair_bit pad vref ck ckb rstb q0 q1 q2 q3 q4 q5 q6 q7 clk250_lane vdd vss
xpad  pad din vdd_pad vss rx_pad
xvrp  vref vrs vdd_pad vss vref_path
xse   din vrs ck  qe qeb vdd_slc vss slicer
xso   din vrs ckb qo qob vdd_slc vss slicer
xde   qe ck  clk4b q1 q3 q5 q7 vdd_dmx vss demux14
xdo   qo ckb clk250_lane q0 q2 q4 q6 vdd_dmx vss demux14
xdiv  ck ckb rstb clk250_lane clk4b vdd_dmx vss clk_div
* supply ammeters as in lane, one a block group of this bit
vipad   vdd vdd_pad 0
vislc   vdd vdd_slc 0
vidmx   vdd vdd_dmx 0
.ends pair_bit

.subckt pair pada padb ckpad_p ckpad_n vref b0 b1 b2 b3 b4 b5 b6
+ sa0 sa1 sa2 sa3 sa4 sa5 sb0 sb1 sb2 sb3 sb4 sb5 rstb
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 clk250a clk250b late vdd vss
xline ckpad_p ckpad_n b0 b1 b2 b3 b4 b5 b6
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ late vdd_line vss lane_line
xpm
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ sa0 sa1 sa2 sa3 sa4 sa5 sb0 sb1 sb2 sb3 sb4 sb5 ck_a ckb_a ck_b ckb_b vdd_muxa vdd_c2ca vdd_muxb vdd_c2cb vss
+ pair_mux
xa pada vref ck_a ckb_a rstb qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 clk250a vdd vss pair_bit
xb padb vref ck_b ckb_b rstb qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 clk250b vdd vss pair_bit
* supply ammeters: lane_line's, as in lane (none inside lane_line), and each bit's mux and converter
* (pair_mux has a supply port for each, and no ammeter inside: the pair_pi bench ties them to vdd)
viline  vdd vdd_line 0
vimuxa  vdd vdd_muxa 0
vic2ca  vdd vdd_c2ca 0
vimuxb  vdd vdd_muxb 0
vic2cb  vdd vdd_c2cb 0
.ends pair

.subckt lane pad ckpad_p ckpad_n vref b0 b1 b2 b3 b4 b5 b6 s0 s1 s2 s3 s4 s5 rstb
+ q0 q1 q2 q3 q4 q5 q6 q7 clk250_lane late vdd vss
xline ckpad_p ckpad_n b0 b1 b2 b3 b4 b5 b6
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ late vdd_line vss lane_line
xmux
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
+ n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47
+ n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ s0 s1 s2 s3 s4 s5 mxp mxn vdd_mux vss pi_mux
xc2c  mxp mxn ck ckb vdd_c2c vss cml2cmos
* data path; clk250_lane is clk4
xpad  pad din vdd_pad vss rx_pad
xvrp  vref vrs vdd_pad vss vref_path
xse   din vrs ck  qe qeb vdd_slc vss slicer
xso   din vrs ckb qo qob vdd_slc vss slicer
xde   qe ck  clk4b q1 q3 q5 q7 vdd_dmx vss demux14
xdo   qo ckb clk250_lane q0 q2 q4 q6 vdd_dmx vss demux14
xdiv  ck ckb rstb clk250_lane clk4b vdd_dmx vss clk_div
* supply ammeters (0 V, no circuit of their own), one a block group, read by the lane bench for the
* energy by block: lane_line whole (the forwarded clock's pads, clk_rx, the delay line, dll_pd, the
* bias and the ring), the mux, cml2cmos, the data pad, the two slicers, the two demuxes with the
* divider. None inside lane_line: there they made KLU take some 60 times the Newton iterations in the
* pi bench's deck (design failures, Lane integration).
viline  vdd vdd_line 0
vimux   vdd vdd_mux 0
vic2c   vdd vdd_c2c 0
vipad   vdd vdd_pad 0
vislc   vdd vdd_slc 0
vidmx   vdd vdd_dmx 0
.ends lane
