* Supplies, the slicers' reference and the integration method, shared by every lane deck (not IP).
vdd    vdd    0 {vdd}   $ receiver IP supply: the energy row integrates its current
vddtx  vddtx  0 {vdd}   $ far-end drivers, excluded from the receiver's energy
vddb   vddb   0 {vdd}   $ receiver-side bench parts: reference divider, neighbour lane's pad
xref   vref vddb 0 vref_div
* Gear integration: with trapezoidal, the drivers' 20 ps edges into the tightly coupled ladder
* stopped the transient ("timestep too small" at a driver's output device) at tt. rshunt (10 Gohm
* from every node: 0.2 nA, a 10 us time constant on a femtofarad node) was added when the pad deck
* still stopped near 53.5 ns; that stop was later traced to the input ramps' ends and cured by the
* RC on the driver inputs, so rshunt may no longer be needed (not yet tried without it).
.options method=gear rshunt=1e10
* KLU in place of Sparse 1.3: the same time points and iterations, a faster factor and solve. Clock
* deck at tt on the same blocks (runs after_tt, klu_clock_tt): 104 s of analysis against 129 s,
* factor 9.2 s against 26.2 s, every ck, ckb and line crossing within 0.015 ps.
.options klu
