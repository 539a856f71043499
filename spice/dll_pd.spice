* dll_pd: bang-bang phase detector of the DLL; ports refp refn (line input), fbp fbn (stage 3, inverted), late (CMOS, 1 = fb rises after ref), vdd vss.
* Two identical CML-to-CMOS converters (NMOS pair into a PMOS mirror, PMOS common source, inverter), an arbiter of
* two cross-coupled NAND2 on the rising-edge race, and a latch that takes its result only while both converters are
* high; symmetric, so its offset is set by matching. The input pairs sit in triode at the crossing (design review R6,
* pending review_R6): the low-Vt-load fix let the detector stick under mismatch and was taken back out.
* junction geometry: spice/README.md
.subckt dll_pd refp refn fbp fbn late vdd vss
* local tail bias
XRB  vdd  pvbn vss sky130_fd_pr__res_high_po W=0.69 L=35     $ ~17 kohm: (vdd - Vgs)/R = 50 uA into one unit
XMB  pvbn pvbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode-connected unit sink: pvbn = the unit's Vgs at 50 uA
XMBC vss  pvbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pvbn decoupling, ~0.14 pF
* ref converter: rc high when refp > refn
XR1  rd   refp rt  vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ input pair (+): 150 uA steered fully by ~0.15 V (the first cut, W=2 at 100 uA, lost the line's small top-code swing)
XR2  ro   refn rt  vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ input pair (-)
XR3  rd   rd   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror diode
XR4  ro   rd   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror output: ro rises when refp > refn (~0.6..1.78 V)
XR5  rt   pvbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3  $ tail 3 units = 150 uA
XR6  rs   ro   vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS common source, twice the mirror's W at 4/3 its current: switches near balance
XR7  rs   pvbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ its 2-unit sink (100 uA): rs low when ro is high
XR8  rc   rs   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverter: rc = not rs = high when refp > refn
XR9  rc   rs   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fb converter: identical; fc high when fbp > fbn
XF1  fd   fbp  ft  vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as XR1
XF2  fo   fbn  ft  vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as XR2
XF3  fd   fd   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XR3
XF4  fo   fd   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XR4
XF5  ft   pvbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3  $ as XR5
XF6  fs   fo   vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XR6
XF7  fs   pvbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ as XR7
XF8  fc   fs   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XR8
XF9  fc   fs   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XR9
* arbiter: a = NAND(rc, b), b = NAND(fc, a); external input on the lower NMOS of each stack
XA1  a    rc   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND a, pull-up from rc
XA2  a    b    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND a, pull-up from b
XA3  a    b    an  vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND a, upper NMOS (cross-coupled input)
XA4  an   rc   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND a, lower NMOS (external input rc)
XA5  b    fc   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND b, mirror image of NAND a
XA6  b    a    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA7  b    a    bn  vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA8  bn   fc   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* both-high window: en = rc AND fc. While both requests are high the arbiter holds the winner of
* the rising-edge race; once either falls, the other one may take the arbiter (a falling-edge race
* that means nothing), so the result is only taken inside that window.
XW1  nb   rc   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND(rc, fc): low while both are high
XW2  nb   fc   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW3  nb   rc   nbn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW4  nbn  fc   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW5  en   nb   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ en = not nb
XW6  en   nb   vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* arbiter outputs delayed by two inverters, so that the latch below closes (one gate after a request
* falls) before a falling-edge race can reach it (three gates); b gets the same load as a
XD1  ab   a    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a -> ab
XD2  ab   a    vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3  ad   ab   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ab -> ad (a delayed)
XD4  ad   ab   vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD5  bb   b    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy: same load on b as on a (arbiter symmetry)
XD6  bb   b    vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD7  bd   bb   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD8  bd   bb   vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* D latch, transparent while en is high: x follows ad; late = not x (a low = ref first = late)
XL1  ad   en   x   vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input transmission gate, NMOS half
XL2  ad   nb   x   vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input transmission gate, PMOS half
XL3  xb   x    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ storage inverter x -> xb
XL4  xb   x    vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL5  y    xb   vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback inverter xb -> y
XL6  y    xb   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL7  y    nb   x   vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback transmission gate, closed while en is low (hold)
XL8  y    en   x   vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output buffer: late = xb, buffered twice
XO1  lb   xb   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
XO2  lb   xb   vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO3  late lb   vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output inverter: drives the synchroniser's input and wiring
XO4  late lb   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dll_pd
