* demux14: 1:4 demultiplexer of one slicer's decisions (d, clk, ld in; q0..q3 out; vdd, vss)
* A 4-bit shift register on clk, the slicer's own clock, and a load register on ld. The shift edge is
* the slicer's evaluation edge, so d is still the previous decision, held by its latch, and the shift
* flop must close before the slicer's q moves. q0 is the oldest bit of the group and q3 the newest.
* junction geometry: spice/README.md
.subckt demux14 d clk ld q0 q1 q2 q3 vdd vss

* shift clock buffer: clk -> sn -> sp, 4 flops (16 TG gates)
XCsa1 sn  clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ p 2x n for equal edges
XCsa2 sn  clk vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ small load on cml2cmos
XCsb1 sp  sn  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCsb2 sp  sn  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* load clock buffer: ld -> ln -> lp
XCla1 ln  ld  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCla2 ln  ld  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XClb1 lp  ln  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XClb2 lp  ln  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* shift register: s0 newest .. s3 oldest
XS0   d   s0  sp sn vdd vss demux14_dff   $ takes the slicer's held decision
XS1   s0  s1  sp sn vdd vss demux14_dff
XS2   s1  s2  sp sn vdd vss demux14_dff
XS3   s2  s3  sp sn vdd vss demux14_dff

* load register: q0 oldest .. q3 newest
XL0   s3  q0  lp ln vdd vss demux14_dff
XL1   s2  q1  lp ln vdd vss demux14_dff
XL2   s1  q2  lp ln vdd vss demux14_dff
XL3   s0  q3  lp ln vdd vss demux14_dff
.ends demux14

* demux14_dff: positive-edge transmission-gate master-slave flop
.subckt demux14_dff d q ck ckn vdd vss
XTmn  d   ckn m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master TG, on while ck low
XTmp  d   ck  m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XImp  mb  m   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ master inverter
XImn  mb  m   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIfp  mf  mb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master keeper, weak
XIfn  mf  mb  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTfn  mf  ck  m   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper TG, on while ck high
XTfp  mf  ckn m   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTsn  mb  ck  sl  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slave TG, on while ck high
XTsp  mb  ckn sl  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIop  q   sl  vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ output inverter: the next flop or the lane
XIon  q   sl  vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XIkp  sf  q   vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slave keeper, weak
XIkn  sf  q   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTkn  sf  ckn sl  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper TG, on while ck low
XTkp  sf  ck  sl  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux14_dff
