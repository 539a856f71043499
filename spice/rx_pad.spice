* rx_pad: receive pad with ESD and a CDM series resistor (pad in; in out; vdd, vss)
* Data and forwarded-clock legs alike, unterminated: the far end's 50 ohm source absorbs the
* reflection. The positive zap goes through Dp into the chip's vdd clamp, which is not in this cell.
* No n+/pwell diode is used, because in ngspice the kit's pw2nd diodes have a step in junction charge
* at 0.1 V forward, and crosstalk takes the pad there (the transient stops).
* junction geometry: spice/README.md (diodes: the kit's `area` and `perim`; `pj=` is silently dropped)
.subckt rx_pad pad in vdd vss

* pad
Cpadm pad vss 96f                                                  $ pad metal and bump (estimate)
XMn   pad vss vss vss sky130_fd_pr__nfet_01v8 W=75 L=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 m=1 mult=1 $ GGNMOS to vss; W by the 200 fF budget
XDp   pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=52 perim=29  $ to vdd; _esd flavour: the plain one stalls at t = 0

* CDM series resistor
XRcdm pad in vss sky130_fd_pr__res_high_po W=2.85 L=9.5            $ ~1.2 kohm: CDM; keeps slicer kickback off the pad; narrow: less C

* secondary clamps at the slicer gates
XMns  in vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1 $ GGNMOS, current limited by XRcdm
XMps  in vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1 $ gate to vdd
Cinw  in  vss 5f                                                   $ wire to the two slicers (estimate)
.ends rx_pad
