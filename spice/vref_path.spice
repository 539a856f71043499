* vref_path: vref to the slicers' inm through a copy of rx_pad's series path (ref in; in out; vdd, vss)
* inm then sees din's source impedance, so each slicer's kickback is common mode.
* junction geometry: spice/README.md
.subckt vref_path ref in vdd vss

XRm   ref in vss sky130_fd_pr__res_high_po W=2.85 L=9.5            $ as rx_pad's XRcdm: same R and C
XMns  in vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1 $ as rx_pad's XMns: its junction C
XMps  in vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1 $ as rx_pad's XMps
Cinw  in  vss 5f                                                   $ as rx_pad's Cinw: slicer wiring
.ends vref_path
