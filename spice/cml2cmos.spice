* cml2cmos: CML (pi_mux output) to rail-to-rail CMOS, complementary outputs ck and ckb.
*
* ck rises when inp - inn rises through zero (after a fixed delay); ckb is its complement. Drives two
* slicer clocks, a demux clock tree and the divider: 40 fF on each of ck and ckb.
* Topology:
*  - input nfet pair (inp, inn; 100 uA tail) into pfet diodes dA (inp side) and dB (inn side);
*  - symmetrical comparator: node a is pushed by a pfet copy of the inp-side current and pulled by an
*    nfet copy of the inn-side current (pfet copy into nfet diode cB); node b the other way round. a and b
*    swing rail to rail, a rises when inp > inn, b when inn > inp; the two halves are identical, so the
*    ck rise and the ckb rise come through equal paths (even/odd spacing follows the input's symmetry);
*  - two inverters a -> ck and b -> ckb (the last sized for 40 fF), with weak cross-coupled inverters
*    between the middle nodes so that ck and ckb stay complementary and cross together.
* Input: CML, high level ~vdd, 0.3-0.4 V single-ended swing (common mode ~vdd-0.18 V).
* Bias: self-biased; a poly resistor from vdd into a diode nfet sets 50 uA, the tail mirrors 2 units.
* Current: 100 uA tail + 4 x 50 uA mirror legs + 50 uA reference, plus the inverters' C*V*f.
* Junction geometry (every MOS device): the areas and perimeters of its drawn fingers, finger width
* Wf = W/nf with 0.29 um of diffusion beside each gate (the rule of the kit's xschem symbols):
* ad = int((nf+1)/2)*Wf*0.29, pd = 2*int((nf+1)/2)*(Wf+0.29), as = int((nf+2)/2)*Wf*0.29,
* ps = 2*int((nf+2)/2)*(Wf+0.29) (um2, um) for one unit; m=N units carry mult=N beside it, so the
* kit's mismatch is that of N units.

.subckt cml2cmos inp inn ck ckb vdd vss
XMr vbc vbc vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ reference diode, one unit
XRr vdd vbc vss sky130_fd_pr__res_high_po W=0.69 L=35.0     $ ~17 kohm: 50 uA = (vdd - Vgs)/Rref
XMt tl vbc vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2           $ tail 100 uA = 2 units
XM1 dA inp tl vss sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16        $ input pair: fully switched by 0.3 V; L=0.15 for speed
XM2 dB inn tl vss sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ input pair, other side
XMdA dA dA vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ pfet diodes: Vsg ~0.8 V keeps the pair's drains near 1 V
XMdB dB dB vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pfet diode, other side
XMpa a dA vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ push a with the inp-side current (1:1)
XMpb b dB vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ push b with the inn-side current
XMqA cA dA vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ inp-side current into nfet diode cA (pulls b)
XMqB cB dB vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ inn-side current into nfet diode cB (pulls a)
XMcA cA cA vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ nfet diode taking the copied current; W=2 for a fast pole
XMcB cB cB vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ nfet diode taking the copied current; W=2 for a fast pole
XMna a cB vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ pull a with the inn-side current
XMnb b cA vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ pull b with the inp-side current
* inverters: a -> a1 -> ck, b -> b1 -> ckb
XIa1p a1 a vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58                    $ first inverter, small: light load on a
XIa1n a1 a vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ first inverter
XIb1p b1 b vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ first inverter
XIb1n b1 b vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ first inverter
XIa2p ck a1 vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16                    $ output inverter for 40 fF: pfet 2.5x for equal edges
XIa2n ck a1 vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ output inverter for 40 fF
XIb2p ckb b1 vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16   $ output inverter for 40 fF
XIb2n ckb b1 vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ output inverter for 40 fF
XXabp b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ weak cross-coupled pair a1/b1: holds them complementary
XXabn b1 a1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak cross-coupled inverter
XXbap a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak cross-coupled inverter
XXban a1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak cross-coupled inverter
.ends cml2cmos
