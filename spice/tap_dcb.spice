* tap_dcb: DC block from the delay line's taps t0..t3 (p, n) to pi_ring's buffer inputs g0..g3; line input l0 (p, n); vss
* Each gate is biased at its own tap pair's common mode m_k, so a tap's differential DC offset stays on
* the capacitors and out of the ring. Corner near 90 MHz (tau 1.8 ns): benches read 8.5 tau after
* the clock starts. Not drawn: wire loads estimated.
.subckt tap_dcb l0p l0n t0p t0n t1p t1n t2p t2n t3p t3n g0p g0n g1p g1n g2p g2n g3p g3n vss
* buffer 0
XC0p t0p g0p sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1   $ 150 fF, 4x the pair's gate and wiring: 0.8 of the tap reaches it
XC0n t0n g0n sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1   $ matched
XRb0p g0p m0 vss sky130_fd_pr__res_high_po W=1.41 L=40     $ 9.3 kohm: tau = R (C + C_gate) = 1.75 ns; ~13 kohm AC load on the tap
XRb0n g0n m0 vss sky130_fd_pr__res_high_po W=1.41 L=40     $ matched; no DC current, so its mismatch adds no offset. 4.7 kohm (0.3 pF) moved dll_pd's flip 40 ps
XRm0p t0p m0 vss sky130_fd_pr__res_xhigh_po W=0.35 L=15    $ 110 kohm: the pair's common mode, 0.6 % tap load
XRm0n t0n m0 vss sky130_fd_pr__res_xhigh_po W=0.35 L=15    $ other half
* buffer 1
XC1p t1p g1p sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1   $ as buffer 0
XC1n t1n g1n sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XRb1p g1p m1 vss sky130_fd_pr__res_high_po W=1.41 L=40
XRb1n g1n m1 vss sky130_fd_pr__res_high_po W=1.41 L=40
XRm1p t1p m1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=15
XRm1n t1n m1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=15
* buffer 2
XC2p t2p g2p sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC2n t2n g2n sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XRb2p g2p m2 vss sky130_fd_pr__res_high_po W=1.41 L=40
XRb2n g2n m2 vss sky130_fd_pr__res_high_po W=1.41 L=40
XRm2p t2p m2 vss sky130_fd_pr__res_xhigh_po W=0.35 L=15
XRm2n t2n m2 vss sky130_fd_pr__res_xhigh_po W=0.35 L=15
* buffer 3
XC3p t3p g3p sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC3n t3n g3n sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XRb3p g3p m3 vss sky130_fd_pr__res_high_po W=1.41 L=40
XRb3n g3n m3 vss sky130_fd_pr__res_high_po W=1.41 L=40
XRm3p t3p m3 vss sky130_fd_pr__res_xhigh_po W=0.35 L=15
XRm3n t3n m3 vss sky130_fd_pr__res_xhigh_po W=0.35 L=15
* wire loads (estimate): 60 um of met2 from the taps' bus to the capacitors, 40 um on to pi_ring's gates
Cw0p t0p vss 6f
Cw0n t0n vss 6f
Cw1p t1p vss 6f
Cw1n t1n vss 6f
Cw2p t2p vss 6f
Cw2n t2n vss 6f
Cw3p t3p vss 6f
Cw3n t3n vss 6f
Cv0p g0p vss 4f
Cv0n g0n vss 4f
Cv1p g1p vss 4f
Cv1n g1n vss 4f
Cv2p g2p vss 4f
Cv2n g2n vss 4f
Cv3p g3p vss 4f
Cv3n g3n vss 4f
* dummy channel on the line input: dll_pd compares l0 with t3, so both carry the same load
XC4p l0p d4p sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1   $ as buffer 0
XC4n l0n d4n sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XRb4p d4p m4 vss sky130_fd_pr__res_high_po W=1.41 L=40
XRb4n d4n m4 vss sky130_fd_pr__res_high_po W=1.41 L=40
XRm4p l0p m4 vss sky130_fd_pr__res_xhigh_po W=0.35 L=15
XRm4n l0n m4 vss sky130_fd_pr__res_xhigh_po W=0.35 L=15
XCg4p d4p vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1     $ 35 fF: a buffer pair's gate
XCg4n d4n vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
Cw4p l0p vss 6f
Cw4n l0n vss 6f
Cv4p d4p vss 4f
Cv4n d4n vss 4f
.ends tap_dcb
