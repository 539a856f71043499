* slicer: StrongARM latch with an output latch (inp, inm, clk in; q, qb out; vdd, vss)
* On clk rising, q = 1 when inp > inm; while clk is low the StrongARM is precharged and the keeper
* holds q and qb. The inputs sit at vdd/2, where a standard-Vt pair barely conducts at ss, 1.71 V,
* -40 C, so the pair and the latch nmos are low-Vt. The tail stays standard-Vt: with it low-Vt too,
* the lane's operating point at ff did not converge.
* junction geometry: spice/README.md
.subckt slicer inp inm clk q qb vdd vss

* clocked tail
XMt   tail clk vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ wide: short integration window

* input pair
XMip  dp   inp  tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32  $ W*L 2.4 um2: offset; L 0.2: clk->q
XMim  dm   inm  tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32  $ matched to XMip

* cross-coupled latch
XMnp  xp   xm   dp   vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low-Vt: regenerates early at ss cold
XMnm  xm   xp   dm   vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpp  xp   xm   vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ restores the losing side
XMpm  xm   xp   vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while clk is low
XMrxp xp   clk  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ within the 500 ps low phase
XMrxm xm   clk  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdp dp   clk  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears the last decision
XMrdm dm   clk  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch: q and qb driven at once from xp and xm (after Nikolic's SR stage), in place of a
* NAND SR latch, whose second output waits for the first. xp and xm each load one inverter and one
* pmos gate, alike in reset, so the StrongARM's load does not depend on q.
XIpp  xpb  xp   vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ trip near 1.2 V:
XIpn  xpb  xp   vss  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ xpb rises with Mqu
XImp  xmb  xm   vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XIpp
XImn  xmb  xm   vss  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqu  q    xp   vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ q up on xp low
XMqd  q    xmb  vss  vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ q down on xm low
XMbu  qb   xm   vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ qb up on xm low
XMbd  qb   xpb  vss  vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ qb down on xp low

* keeper
XKqp  q    qb   vdd  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak: overdriven within ~20 ps
XKqn  q    qb   vss  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKbp  qb   q    vdd  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKbn  qb   q    vss  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends slicer
