* cml2cmos: CML to rail-to-rail CMOS clock (inp, inn in; ck, ckb out; vdd, vss)
* ck rises when inp - inn rises through zero. An nfet pair into pfet diodes feeds a symmetrical
* comparator whose nodes a and b swing rail to rail through identical halves, so the ck and ckb rises
* come through equal paths. Weak cross-coupled inverters keep ck and ckb complementary.
* The input is CML from pi_mux, common mode vdd - 0.32..0.35 V, 0.40-0.50 V pp differential (ss, tt); ck and ckb each drive 40 fF.
* junction geometry: spice/README.md
.subckt cml2cmos inp inn ck ckb vdd vss

* self bias: 50 uA unit
XMr vbc vbc vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit, diode-connected
XRr vdd vbc vss sky130_fd_pr__res_high_po W=0.69 L=35.0   $ ~17 kohm: 50 uA = (vdd - Vgs)/Rref
XMt tl vbc vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3   $ tail 150 uA = 3 units: at 100 uA a and b slewed so slowly at ss that an input offset came out as 2-3x its duty error

* input pair into pfet diodes
XM1 dA inp tl vss sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ fully switched by 0.3 V; L=0.15 for speed
XM2 dB inn tl vss sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMdA dA dA vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ Vsg ~0.8 V keeps the pair's drains near 1 V
XMdB dB dB vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator: a pushed by the inp side and pulled by the inn side, b the other way round
XMpa a dA vdd vdd sky130_fd_pr__pfet_01v8 W=8.0 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 2:1 copy of the inp-side current: a slews twice as fast, less duty error from a slow input
XMpb b dB vdd vdd sky130_fd_pr__pfet_01v8 W=8.0 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 2:1 copy of the inn-side current
XMqA cA dA vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ inp-side copy into cA, pulls b
XMqB cB dB vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ inn-side copy into cB, pulls a
XMcA cA cA vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ W=2 for a fast pole
XMcB cB cB vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ W=2 for a fast pole
XMna a cB vss vss sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ 2:1 from cB, matching Mpa
XMnb b cA vss vss sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ 2:1 from cA, matching Mpb

* inverters: a -> a1 -> ck, b -> b1 -> ckb
XIa1p a1 a vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ small: light load on a
XIa1n a1 a vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIb1p b1 b vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XIb1n b1 b vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIa2p ck a1 vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16   $ 40 fF; p 2.5x n for equal edges
XIa2n ck a1 vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIb2p ckb b1 vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XIb2n ckb b1 vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* weak cross-coupled inverters a1/b1
XXabp b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak, holds a1 and b1 complementary
XXabn b1 a1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXbap a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXban a1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cml2cmos
