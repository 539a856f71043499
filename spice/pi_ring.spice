* pi_ring: four isolation buffers into a closed ring of 64 poly units; taps t0..t3 (p, n) in, ring nodes n0..n63 out, vbn, vdd, vss
* junction geometry: spice/README.md
.subckt pi_ring t0p t0n t1p t1n t2p t2n t3p t3n n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14
+ n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38
+ n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62
+ n63 vbn vdd vss

* Each buffer is a transconductor whose drains are two ring nodes. Poly loads set the ring's common
* mode and a cross-coupled pair cancels their conductance differentially: the loads are the ring's
* only DC paths, low in common mode and high differentially.

* buffer 0: t0p -> n8, t0n -> n40
XMt0 s0 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4   $ tail 200 uA, 4 vbn units
XMa0 n40 t0p s0 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ pair 4 um2 a side: 1.7 mV sigma Vt
XMb0 n8 t0n s0 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ matched half
XRp0 vdd n8 vss sky130_fd_pr__res_high_po W=1.41 L=9.6   $ 2.5 kohm, 125 uA: ring CM 0.31 V below vdd
XRq0 vdd n40 vss sky130_fd_pr__res_high_po W=1.41 L=9.6   $ matched load
XMxt0 x0 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1   $ cross-pair tail 50 uA, 1 unit
XMxp0 n8 n40 x0 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ -gm ~ 1/2.5 kohm at the crossing; small ring load
XMxq0 n40 n8 x0 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched

* buffer 1: t1p -> n16, t1n -> n48
XMt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMa1 n48 t1p s1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMb1 n16 t1n s1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRp1 vdd n16 vss sky130_fd_pr__res_high_po W=1.41 L=9.6
XRq1 vdd n48 vss sky130_fd_pr__res_high_po W=1.41 L=9.6
XMxt1 x1 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMxp1 n16 n48 x1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMxq1 n48 n16 x1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer 2: t2p -> n24, t2n -> n56
XMt2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMa2 n56 t2p s2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMb2 n24 t2n s2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRp2 vdd n24 vss sky130_fd_pr__res_high_po W=1.41 L=9.6
XRq2 vdd n56 vss sky130_fd_pr__res_high_po W=1.41 L=9.6
XMxt2 x2 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMxp2 n24 n56 x2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMxq2 n56 n24 x2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer 3: t3p -> n32, t3n -> n0
XMt3 s3 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMa3 n0 t3p s3 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMb3 n32 t3n s3 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRp3 vdd n32 vss sky130_fd_pr__res_high_po W=1.41 L=9.6
XRq3 vdd n0 vss sky130_fd_pr__res_high_po W=1.41 L=9.6
XMxt3 x3 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XMxp3 n32 n0 x3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMxq3 n0 n32 x3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring: 64 equal units, closed
XR0 n0 n1 vss sky130_fd_pr__res_high_po W=5.73 L=0.51   $ ~102 ohm: the shortest unit Magic draws, heads ~60 % of it
XR1 n1 n2 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR2 n2 n3 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR3 n3 n4 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR4 n4 n5 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR5 n5 n6 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR6 n6 n7 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR7 n7 n8 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR8 n8 n9 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR9 n9 n10 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR10 n10 n11 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR11 n11 n12 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR12 n12 n13 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR13 n13 n14 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR14 n14 n15 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR15 n15 n16 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR16 n16 n17 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR17 n17 n18 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR18 n18 n19 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR19 n19 n20 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR20 n20 n21 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR21 n21 n22 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR22 n22 n23 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR23 n23 n24 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR24 n24 n25 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR25 n25 n26 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR26 n26 n27 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR27 n27 n28 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR28 n28 n29 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR29 n29 n30 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR30 n30 n31 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR31 n31 n32 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR32 n32 n33 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR33 n33 n34 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR34 n34 n35 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR35 n35 n36 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR36 n36 n37 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR37 n37 n38 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR38 n38 n39 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR39 n39 n40 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR40 n40 n41 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR41 n41 n42 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR42 n42 n43 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR43 n43 n44 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR44 n44 n45 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR45 n45 n46 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR46 n46 n47 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR47 n47 n48 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR48 n48 n49 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR49 n49 n50 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR50 n50 n51 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR51 n51 n52 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR52 n52 n53 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR53 n53 n54 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR54 n54 n55 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR55 n55 n56 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR56 n56 n57 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR57 n57 n58 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR58 n58 n59 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR59 n59 n60 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR60 n60 n61 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR61 n61 n62 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR62 n62 n63 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XR63 n63 n0 vss sky130_fd_pr__res_high_po W=5.73 L=0.51
.ends pi_ring
