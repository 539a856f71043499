* pi_ring: four differential isolation buffers driving a closed ring of 64 equal res_high_po units.
*
* Function: the eight CML taps of the delay line (45 deg apart) are turned into currents by four
* transconductors; the ring spreads each buffer's current over its neighbours, so node i carries phase
* i*5.625 deg (reference "Phase averaging and interpolation using resistor strings and resistor rings",
* sections II and IV) and averages the taps' delay errors. Node n(i+32) is the complement of n(i).
* Taps (shared convention): n8<-t0p, n16<-t1p, n24<-t2p, n32<-t3p, n40<-t0n, n48<-t1n, n56<-t2n, n0<-t3n.
*
* Buffer k (k = 0..3): an nfet pair steers a 200 uA tail (4 vbn units) between ring nodes n(8k+8) and
* n(8k+40); its drains are the ring nodes, so the buffer is a current source of high output resistance
* (drains kept in saturation: ring common mode 1.35-1.6 V over corners, pair sources near 0.6-0.8 V).
* Load (F1; the isolation buffer of the reference, section V, Fig. 14, in resistor form): a poly
* resistor from each output to vdd supplies the common-mode current and sets the ring common mode
* (about 0.31 V below vdd), and a cross-coupled nfet pair (50 uA tail, 1 vbn unit) cancels the
* resistors' conductance differentially: low common-mode, high differential resistance, no CMFB.
* A closed ring has no DC path of its own; these eight loads are its only DC paths.
* pfets are kept out of the signal path: in this kit they have |Vth| near 1 V and mismatch 5.9 mV*um.
*
* Ring: 64 x res_high_po W=5.73 L=0.51, r = 58.7 (heads) + 43.0 (body) = 102 ohm at tt. L = 0.51 is
* the shortest unit the kit's rules let Magic draw (it draws the body 0.16 shorter than L, and its rule
* P+ poly.1a wants the body 0.35 both ways); the L = 0.5 first written was 0.6 ohm shorter.
* Drawn: layout/pi_ring.tcl (four rows of 16, complements mirrored about the block's axis, buffers
* between the halves); its dummy units, both ends on vss, are not written here (LVS drops them).
* Node capacitance: 1.6 fF of poly (kit model) + the drawn wiring (Magic, C only, `signoff extract
* signoff/ring.toml pi_ring`): 4.8 / 5.7 / 6.2 fF (min / mean / max) at the 56 nodes between taps,
* 2.2 fF of it to the nodes within two steps, and 12.6 to 19.4 fF at the 8 taps (the buffer's drains,
* cross pair and output routes; n0 and n32 also their links across the channel) + the mux's off pass
* gate (1.2 fF, bench b_mux); r*C_node = 0.9 ps at tt between taps. The extraction
* counts each head's poly (1.43 fF a head) where the kit's model already counts (l + 2.08) um of each
* unit, so about one head's poly (~1.3 fF) a node is counted twice: the drawn figures are pessimistic.
* The estimate the schematic carried until the ring was drawn was 3 fF of wiring a node.
* The eight nodes of the selected member (c mod 8) see the mux's group buses through its pass gates,
* and nodes c, c+32 its output buses too (37 fF effective at n(c), short b_mux run of the previous mux
* cut).
* Current: 4 x (200 + 50) uA = 1.0 mA from vdd, nothing else.
* Measured on the schematic with the 3 fF wiring estimate a node and L = 0.5 (b_ring, ideal 0.4 V taps,
* 4 fF mux stand-in, vbn from bias_gen; runs build/h-bias/new1_ring_<corner>): ring CM
* 1.42 / 1.49 / 1.56 V and mid-segment node-to-complement swing 0.38 / 0.44 / 0.49 V pp (tap nodes
* 0.41 / 0.46 / 0.52) at ss / tt / ff; 0.80 / 1.00 / 1.25 mA (the tails follow bias_gen's unit current,
* which holds I*R_load); ring-only DNL 0.38 / 0.36 / 0.35 LSB.
* Measured drawn (bench ring of signoff/ring.toml on the extracted layout: ideal 0.4 V taps, vbn from
* bias_gen, every node loaded by the mux's level-1 cell with its member line off; runs
* build/signoff/ring/spec/ring/<corner> of `make ring`): ring CM 1.42 / 1.49 / 1.56 V, mid-segment
* swing 0.40 / 0.46 / 0.51 V pp (tap nodes 0.43 / 0.49 / 0.54), 0.80 / 1.00 / 1.25 mA at ss / tt / ff;
* ring-only DNL 0.38 / 0.35 / 0.34 LSB, INL 0.61 / 0.55 / 0.49 LSB (best fit). The same bench on the
* schematic as it stood (3 fF estimate, L = 0.5) gave DNL 0.29 and INL 0.29 LSB at tt (run
* build/h-layout/sch_tt): the drawn nodes carry more capacitance, and the taps more than the others.
* Junction geometry of every MOS device: the drawn fingers' diffusions, 0.29 um long (for nf fingers of
* width Wf = W/nf: ad = ceil(nf/2)*Wf*0.29, pd = 2*ceil(nf/2)*(Wf + 0.29), as = (floor(nf/2)+1)*Wf*0.29,
* ps = 2*(floor(nf/2)+1)*(Wf + 0.29)); mult=N beside m=N, so that mismatch scales with the units.

.subckt pi_ring t0p t0n t1p t1n t2p t2n t3p t3n n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14
+ n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38
+ n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62
+ n63 vbn vdd vss
* buffer 0: t0p/t0n -> n8 (follows t0p) / n40 (follows t0n)
XMt0 s0 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4        $ tail 200 uA = 4 vbn units; Vds 0.45-0.7 V
XMa0 n40 t0p s0 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       $ pair: 4 um2 a side for matching (1.7 mV sigma Vt); fully switched by 0.3-0.5 V taps
XMb0 n8 t0n s0 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       $ drain on n8: n8 rises when t0p rises
XRp0 vdd n8 vss sky130_fd_pr__res_high_po W=1.41 L=9.6          $ 2.5 kohm: 125 uA CM current -> ring CM 0.31 V below vdd; poly matches well
XRq0 vdd n40 vss sky130_fd_pr__res_high_po W=1.41 L=9.6   $ CM load resistor, other side
XMxt0 x0 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1        $ cross-pair tail 50 uA = 1 vbn unit
XMxp0 n8 n40 x0 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ cross-coupled: -gm about 1/2.5 kohm near the crossing, small gates on the ring
XMxq0 n40 n8 x0 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cross-coupled, other side
* buffer 1: t1p/t1n -> n16 (follows t1p) / n48 (follows t1n)
XMt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4        $ tail 200 uA = 4 vbn units; Vds 0.45-0.7 V
XMa1 n48 t1p s1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       $ pair: 4 um2 a side for matching (1.7 mV sigma Vt); fully switched by 0.3-0.5 V taps
XMb1 n16 t1n s1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       $ drain on n16: n16 rises when t1p rises
XRp1 vdd n16 vss sky130_fd_pr__res_high_po W=1.41 L=9.6          $ 2.5 kohm: 125 uA CM current -> ring CM 0.31 V below vdd; poly matches well
XRq1 vdd n48 vss sky130_fd_pr__res_high_po W=1.41 L=9.6   $ CM load resistor, other side
XMxt1 x1 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1        $ cross-pair tail 50 uA = 1 vbn unit
XMxp1 n16 n48 x1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ cross-coupled: -gm about 1/2.5 kohm near the crossing, small gates on the ring
XMxq1 n48 n16 x1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cross-coupled, other side
* buffer 2: t2p/t2n -> n24 (follows t2p) / n56 (follows t2n)
XMt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4        $ tail 200 uA = 4 vbn units; Vds 0.45-0.7 V
XMa2 n56 t2p s2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       $ pair: 4 um2 a side for matching (1.7 mV sigma Vt); fully switched by 0.3-0.5 V taps
XMb2 n24 t2n s2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       $ drain on n24: n24 rises when t2p rises
XRp2 vdd n24 vss sky130_fd_pr__res_high_po W=1.41 L=9.6          $ 2.5 kohm: 125 uA CM current -> ring CM 0.31 V below vdd; poly matches well
XRq2 vdd n56 vss sky130_fd_pr__res_high_po W=1.41 L=9.6   $ CM load resistor, other side
XMxt2 x2 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1        $ cross-pair tail 50 uA = 1 vbn unit
XMxp2 n24 n56 x2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ cross-coupled: -gm about 1/2.5 kohm near the crossing, small gates on the ring
XMxq2 n56 n24 x2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cross-coupled, other side
* buffer 3: t3p/t3n -> n32 (follows t3p) / n0 (follows t3n)
XMt3 s3 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4        $ tail 200 uA = 4 vbn units; Vds 0.45-0.7 V
XMa3 n0 t3p s3 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       $ pair: 4 um2 a side for matching (1.7 mV sigma Vt); fully switched by 0.3-0.5 V taps
XMb3 n32 t3n s3 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       $ drain on n32: n32 rises when t3p rises
XRp3 vdd n32 vss sky130_fd_pr__res_high_po W=1.41 L=9.6          $ 2.5 kohm: 125 uA CM current -> ring CM 0.31 V below vdd; poly matches well
XRq3 vdd n0 vss sky130_fd_pr__res_high_po W=1.41 L=9.6   $ CM load resistor, other side
XMxt3 x3 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1        $ cross-pair tail 50 uA = 1 vbn unit
XMxp3 n32 n0 x3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ cross-coupled: -gm about 1/2.5 kohm near the crossing, small gates on the ring
XMxq3 n0 n32 x3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cross-coupled, other side
* the ring: 64 equal units, closed (n63 -> n0); r = 102 ohm at tt, heads ~60 % of it
XR0 n0 n1 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR1 n1 n2 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR2 n2 n3 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR3 n3 n4 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR4 n4 n5 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR5 n5 n6 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR6 n6 n7 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR7 n7 n8 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR8 n8 n9 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR9 n9 n10 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR10 n10 n11 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR11 n11 n12 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR12 n12 n13 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR13 n13 n14 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR14 n14 n15 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR15 n15 n16 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR16 n16 n17 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR17 n17 n18 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR18 n18 n19 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR19 n19 n20 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR20 n20 n21 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR21 n21 n22 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR22 n22 n23 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR23 n23 n24 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR24 n24 n25 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR25 n25 n26 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR26 n26 n27 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR27 n27 n28 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR28 n28 n29 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR29 n29 n30 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR30 n30 n31 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR31 n31 n32 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR32 n32 n33 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR33 n33 n34 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR34 n34 n35 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR35 n35 n36 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR36 n36 n37 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR37 n37 n38 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR38 n38 n39 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR39 n39 n40 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR40 n40 n41 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR41 n41 n42 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR42 n42 n43 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR43 n43 n44 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR44 n44 n45 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR45 n45 n46 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR46 n46 n47 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR47 n47 n48 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR48 n48 n49 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR49 n49 n50 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR50 n50 n51 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR51 n51 n52 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR52 n52 n53 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR53 n53 n54 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR54 n54 n55 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR55 n55 n56 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR56 n56 n57 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR57 n57 n58 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR58 n58 n59 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR59 n59 n60 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR60 n60 n61 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR61 n61 n62 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR62 n62 n63 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
XR63 n63 n0 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ring unit: L the shortest drawable, ~102 ohm
.ends pi_ring
