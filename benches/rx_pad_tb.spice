b_pad: rx_pad capacitance at the pad and at in, series resistance, DC leakage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/rx_pad.spice
.include ../spice/slicer.spice
.include ../spice/vref_path.spice
* Pads 1-3: a 1 A AC current into the pad, biased through 10 Mohm at three levels (in left open: the
* slicers' gates are on the slicer's own budget); C = -1/(omega*Im(V)).
* Pad 4: pad held by a source, AC current into in; C_in = Im(1/V)/omega, R_cdm = 1/Re(1/V).
* Pad 5: as pad 4 with the lane's two slicers on in (clock low: reset), their inm on vref_path.
Vdd  vdd 0 {vdd}
Vb1  b1  0 {vdd/2}
Rb1  b1  p1 10meg
I1   0   p1 dc 0 ac 1
Xp1  p1  i1 vdd 0 rx_pad
Vb2  b2  0 0.1
Rb2  b2  p2 10meg
I2   0   p2 dc 0 ac 1
Xp2  p2  i2 vdd 0 rx_pad
Vb3  b3  0 {vdd-0.1}
Rb3  b3  p3 10meg
I3   0   p3 dc 0 ac 1
Xp3  p3  i3 vdd 0 rx_pad
Vp4  p4  0 {vdd/2}
Rb4  p4  i4 10meg
I4   0   i4 dc 0 ac 1
Xp4  p4  i4 vdd 0 rx_pad
Vp5  p5  0 {vdd/2}
Rb5  p5  i5 10meg
I5   0   i5 dc 0 ac 1
Xp5  p5  i5 vdd 0 rx_pad
Vdd5 vdd5 0 {vdd}                    $ own supply: out of the pads' leakage
Xv5  p5  r5 vdd5 0 vref_path
Xe5  i5  r5 0 qe5 qeb5 vdd5 0 slicer
Xo5  i5  r5 0 qo5 qob5 vdd5 0 slicer
.control
ac lin 1 100meg 100meg
let w = 2*pi*1e8
let cpad_mid_ff  = -1e15/(w*imag(v(p1)))
let cpad_low_ff  = -1e15/(w*imag(v(p2)))
let cpad_high_ff = -1e15/(w*imag(v(p3)))
let y4 = 1/v(i4)
let cin_ff   = 1e15*imag(y4)/w
let rcdm_ohm = 1/real(y4)
let cin_slicers_ff = 1e15*imag(1/v(i5))/w
print cpad_mid_ff cpad_low_ff cpad_high_ff cin_ff rcdm_ohm cin_slicers_ff
* DC current drawn from vdd by the five pads (diode leakage at their DC levels), nA a pad
op
let ileak_na = -1e9*i(Vdd)/5
print ileak_na
.endc
.end
