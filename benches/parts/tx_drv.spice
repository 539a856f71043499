* tx_drv: far-end CMOS driver of the lane's data and aggressor (bench part, not IP).
*
* Function: a source-terminated single-ended CMOS driver, about 50 ohm output impedance at the
* corner's supply. in is a 0..vdd logic edge (the bench gives it ~30 ps edges); out follows it,
* NON-inverting (in high -> out high), swinging 0..vdd into an open end and vdd/4..3vdd/4 into 50 ohm
* to mid-supply.
* Topology: four inverters, tapered about x4 a stage (even count: non-inverting), the last
* driving out through one series poly resistor shared by pull-up and pull-down.
* Output impedance split at mid-swing (tt): about 30 ohm poly + about 19 ohm transistor. The poly
* share keeps the V-I line straight (slope 54..60 ohm against a 49 ohm chord at tt; with a 20 ohm
* poly share the pull-down slope was 150 ohm as the NMOS neared saturation). It does not steady the
* corners: generic poly moves about as much as the transistors (25.1 ohm at ff against ~30 at tt),
* so the driver is 49 ohm at tt and 35..64 ohm over ss/ff (bench b_txdrv); it is not calibrated.
* Sizes: L = 0.15 (minimum) throughout; PMOS 2.8 x NMOS width for even rise and fall; nf keeps
* each finger <= 7 um.
* Junction geometry (every device): the areas and perimeters of its drawn fingers, finger width
* Wf = W/nf with 0.29 um of diffusion beside each gate (the kit's xschem symbols' rule):
* ad = int((nf+1)/2)*Wf*0.29, pd = 2*int((nf+1)/2)*(Wf+0.29), as = int((nf+2)/2)*Wf*0.29,
* ps = 2*int((nf+2)/2)*(Wf+0.29) (um2, um). Without them the output stage's drain node nd had no
* junction at all.
.subckt tx_drv in out vdd vss
* stage 1: takes the ideal edge; small so that it is the only light load on the source
XM1N n1 in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ x1 unit
XM1P n1 in vdd vdd sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18      $ 2.8 x NMOS: equal edges
* stage 2: fan-out 5 from stage 1
XM2N n2 n1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ x5 taper
XM2P n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16       $ x5 taper, 2.8 x NMOS
* stage 3: fan-out 4 from stage 2, drives the final gates (270 um of gate)
XM3N n3 n2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=3 ad=3.867 as=3.867 pd=27.83 ps=27.83       $ x4 taper
XM3P n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9       $ x4 taper, 2.8 x NMOS
* stage 4: output stage; on-resistance about 19 ohm chord at mid-swing (tt), plus the poly below
XM4N nd n3 vss vss sky130_fd_pr__nfet_01v8 W=54 L=0.15 nf=8 ad=7.83 as=9.787 pd=56.32 ps=70.4       $ pull-down ~19 ohm at Vds ~0.3 V
XM4P nd n3 vdd vdd sky130_fd_pr__pfet_01v8 W=215 L=0.15 nf=31 ad=32.18 as=32.18 pd=231.2 ps=231.2    $ pull-up ~19 ohm (4 x NMOS: hole mobility in triode)
* series termination: generic poly, 48 ohm/sq; W=20 um for the ~20 mA peak, 0.63 sq
XR1 nd out sky130_fd_pr__res_generic_po w=20 l=12.6               $ ~30 ohm of the 50 (tt)
.ends tx_drv
