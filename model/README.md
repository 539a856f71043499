# model: peak-distortion budget of the lane at one corner

Python with numpy only. Input: one corner's block measurements as a JSON object (MEASURE.json; every
key, its unit and the run that gives it are listed at the top of `model/__main__.py`), and the
interpolator's phases over the pi bench's 30 mismatch seeds at tt (two committed tables, ck's and
ckb's). Output: every figure as `name = number` and, for each of three lane draws, six tables for
the logic bench.

    python3 -m model MEASURE.json --tables DIR        # DIR/draw1, DIR/draw2, DIR/draw3

It exits non-zero, with the reason, when a key is missing or malformed or a measurement can't be
used (a record that ends before the response has died away, a delay curve not measured at DAC codes
0 and 127, clock phases that don't advance once round the period, joint edges not measured at the
skews it reads). Nothing is defaulted: a budget term with no block run yet (the slicer's offset
sigma, the clock's random jitter) and the far end's lane-to-lane skew range are input keys, and the
model does not run without them.

## Equations

Times are on the far-end bit grid: a phase is (t - grid_t0) mod UI (or mod T for clocks).
UI = 500 ps, T = 1000 ps, LSB = T/64 (specification).

**Eye (pda.py).** The slicer input is taken as linear about its all-zero record, and the edges that
this misses are moved afterwards (joint.py, below). With unipolar bits,
v(tau) = v0 + sum_k b_k h(tau + k UI) + sum_j a_j x(tau + d + j UI), h and x the victim's and the
aggressor's single-bit responses less the all-zero record, each from its own launch, and
d = victim launch - aggressor launch - delta. Worst-case levels over every pattern, at an extra
skew delta of the aggressor's grid:

    low1(tau)  = v0 + h(tau) + sum_{k!=0} min(0, h_k) + sum_j min(0, x_j)
    high0(tau) = v0 +          sum_{k!=0} max(0, h_k) + sum_j max(0, x_j)

The eye against a threshold band [lo, hi] is open where min(low1 - hi, lo - high0) > 0; its edges
are the zeros of that function around its largest value, its width their distance. At the band
vref..vref it is the interval in which no trace of any pattern sits at vref, which, when each trace
crosses vref once per transition, is one UI less the spread of all crossing times at vref: the
lane's eye width (one UI less the crossing spread of its PRBS7 record) measures the same thing over
the patterns its record holds. The aggressor is a neighbouring lane on the same forwarded clock: it
shares the victim's bit grid, so delta spans only the far end's lane-to-lane skew range; free to
take any alignment, its spike would count against every bit and close the eye.

A lane pair has one skew, not one a bit, so the levels are read at each skew delta of the range
alone. At delta, the linear edges are the zeros of f1 = low1 - th_hi (a rising crossing on the left,
a falling one on the right) and f0 = th_lo - high0 (falling on the left, rising on the right) around
the most open point, and the edge shifts of that skew move them in:

    left(delta)  = max(z1_left + late_r(delta),  z0_left + late_f(delta))
    right(delta) = min(z1_right - early_f(delta), z0_right - early_r(delta))
    W(delta)     = right(delta) - left(delta)

The eye compared with the lane is the one at the worst skew, delta* = argmin W(delta); the lane bench
runs its aggressor at delta*. The budget's eye is open at every skew of the range:
[max left(delta), min right(delta)].

**Joint edges and the clocked slicers (joint.py).** The far-end drivers are CMOS, not linear
sources, and the slicers load and kick `din` while they are clocked, so two things move a crossing
that the sum of single-bit responses does not. Both are measured at the corner. The joint-edge deck
drives victim and aggressor patterns (bits b_k, a_k, bit k from t_k = grid_t0 + k UI, the
aggressor's s later) through the transistor far end, channel and pad; they hold one joint edge of
each direction pair p in rr, rf, fr, ff (victim direction first), and the deck gives din's first and
last crossing of vref after each, t_meas, at every skew s of the stated range. The linear
superposition of the same patterns

    v_lin(t) = v0 + sum_k b_k h(t - t_k) + sum_k a_k x(t - t_k - s)

crosses vref at t_lin, and D_p(s) = t_meas - t_lin. A victim edge moves at most

    late_r(s) = max(0, D_rr,last, D_rf,last)      early_r(s) = max(0, -D_rr,first, -D_rf,first)
    late_f(s) = max(0, D_fr,last, D_ff,last)      early_f(s) = max(0, -D_fr,first, -D_ff,first)

whichever way the aggressor switches, s = aggressor launch + delta - victim launch (mod UI). The
crossing-shift deck runs the lane's data path (as the `lane` subcircuit connects it) twice on the
lane's patterns, its slicers clocked at the pad eye's centre and held; every clocked crossing less
its unclocked twin gives the slicers' own late and early shifts of rising and falling crossings,
added to the joint ones at every skew. Each shift is the worst over the crossings it was read on,
so the model's eye is a bound, not a fit.

**Clock (clocking.py).** The line's half-period delay D(c) is straight between the measured DAC
codes; the detector reads late(c) = [D(c) > T/2 + pd_offset]; the lock code is the code with D
nearest T/2 + pd_offset (T/2 as the detector sees it: one of the two codes the DLL settles
between), its step D(c+1) - D(c); walk-up acquisition finds a lock only if late(0) = 0 and some
code reads late; the DLL's residual is |pd_offset| plus that step. ck's and ckb's rising-edge
phases against PI code are straight between the measured codes, code c + 64 being code c one period
later; the measured INL is the largest deviation of the measured ck (ckb) phases from a line of
slope LSB through their mean; the duty error the largest |ckb - ck - T/2|.

**Ring averaging (ring.py).** Not part of `python3 -m model`: the pi bench calls it. The ring's
node voltages at 1 GHz from V = Y^-1 I, Y = L/r + jwC (L the ring's Laplacian, C the node
capacitance, ideal current-source buffers at the eight taps), linearised in the tap phases: the
ratio of the rms phase error at the eight driven nodes to that at the taps for stage delay errors
shared by a tap and its complement (design review F4's floor, `floor_ratio`) and for stage duty
errors, opposite at a tap and its complement (`duty_ratio`), exactly from the errors' covariance.

**Sampling-phase margin (margin.py),** as the architecture defines it ("Link budget at 2 Gb/s"):
from the ck (ckb) edge to the nearer edge of the eye at vref, negative outside the eye, less the
slicer's aperture, worst of the two slicers. The same function serves the lane, with the lane's
eye edges from its crossing times (`eye_from_crossings`).

**Budget (budget.py).** Voltage, each side of vref: V_b = |offset| + 3 sigma_offset + kickback +
sensitivity. Timing, each side of the sampling point: aperture, offset-to-time (half the width lost
at the band vref -+ V_b), PI (LSB/2 + measured INL), DLL residual, duty error, 14 sigma of clock
jitter; what is left is half the eye width less their sum. A PI code passes when the margin read on
the eye at vref -+ V_b with that code's own ck and ckb phases (so its quantisation, interpolated
INL and duty error are in it), less the DLL residual, the jitter term and the measured INL, is above
zero.

**Mismatch seeds (seeds.py, collect.py).** `tests/cases/pi_phase_seeds_tt.csv` and
`pi_ckb_phase_seeds_tt.csv` hold ck's and ckb's rising phase at every PI code for the pi bench's
nominal run and its 30 mismatch samples at tt, collected from the runs by

    python3 -m model.collect RUN NOMINAL --commit C --command ... --ck CK.csv --ckb CKB.csv

which checks each run's DNL and INL against what it printed. Seed s carries, against the nominal
curves p_0 (ck) and q_0 (ckb), the deviations d_s(c) = wrap(p_s(c) - p_0(c)) - m_s and
b_s(c) = wrap(q_s(c) - q_0(c)) - m_s, m_s the mean of ck's wrapped error: the lane's common delay
goes, its duty error against ck stays.

**Lanes and tables (lanes.py).** Each draw is 16 lanes, each with its own seed s (no repeats in a
draw), clock-path skew s_l uniform over [0, T), line delay offset h_l uniform over +-8 mean DAC
steps, and even and odd slicer offsets o = offset + sigma z (z standard normal, sigma the
`slicer_offset_sigma_v` input), from one generator a draw:

    ck_l(c) = ck(c) + d_s(c) + s_l,   ckb_l(c) = ckb(c) + b_s(c) + s_l,   D_l(k) = D(k) + h_l

on the corner's measured curves. Lane 0 of draw1 is the measured lane (nominal curves, no skew or
offset, the systematic slicer offset), so that the `lane` bench runs the transistor lane, which has
nominal devices, at codes trained on its own curves. A lane's pass test reads each slicer's eye at
its own band [vref + o - V_l, vref + o + V_l], V_l = kickback + sensitivity, with ck_l (even) and
ckb_l (odd), less the DLL, jitter and nominal INL terms. Per draw folder, one line a lane, lane 0
first, lowercase hex: `pd_late.mem` (32 digits, bit c = late at DAC code c), `pass.mem` (16 digits,
bit c = PI code c passes), `centre.mem` (2 digits, the code 0..31 of the largest budgeted margin,
worst of c and c + 32), `clkdly.mem` (3 digits, ps from the forwarded clock's reference edge, the
bit grid's origin, to clk250_lane's rise at PI code 0, mod 1000), `dac_lock.mem` (2 digits, the DAC
code nearest T/2 + pd_offset), and `pidev.mem` (3 digits, 64 lines a lane: line 64 l + c is
clk250_lane's phase at code c less clkdly + c LSB, in ps, wrapped to a clock period, signed 12-bit).

## Two eyes

The figures compared with the transistor lane (`model_eye_width_ui`, `model_margin_ps`, and
`Model.at_code`) use the eye at the worst skew of the range (`model_worst_skew_ps`), where the lane
bench runs its aggressor; the lane bench prints `model_minus_lane_eye_ui`, which is at most 0 where
the model bounds the lane. The budget and the tables use the eye open at every skew of
`aggressor_extra_skew_s`, the far end's lane-to-lane skew of +-50 ps, a stated input with no block
run (listed under `stated` in measure.json). The skews are those of the joint-edge deck, every
10 ps.

## Use from the lane bench

    from model import Model, load_measure, sampling_margin, eye_from_crossings
    model = Model(load_measure(measure_dict))
    at = model.at_code(code)        # margin_s, eye_width_ui, eye_left_s, eye_width_s, ck/ckb phases
    left, width = eye_from_crossings(din_crossing_times, grid_t0)          # the lane's own eye
    lane_margin = sampling_margin(left, width, ck_phase, ckb_phase, aperture)

## Figures

Listed at the top of `model/__main__.py`, all with the `model_` prefix: the eye (width, left edge,
centre, height, cursor sums at the centre), the skewed and banded eye widths, the voltage and timing
budgets term by term, the interpolator's measured INL and duty error, the line delay at each
measured DAC code, lock found, lock code, step and residual, lane 0's centre code with its margin,
budgeted margin, vertical margin and passing-code count under the budget, and for each draw every
lane's seed, the counts of lanes without a passing code or a lock, the least passing-code count,
the least and largest pass window modulo 32, the lanes' largest ck INL and duty error, and the
largest slicer offset drawn.

## What the model does not hold

It is linear between edges: the single-bit responses stand for every pattern, and only the crossings
of a victim edge that the aggressor switches with, and the slicers' shift of every crossing, are
corrected by measurement. A victim edge with the aggressor quiet keeps the linear crossing, and a
run of ones is the sum of its pulses (a pulse's rise and fall are not alike, so that sum has a
bump at each boundary inside the run, away from the crossings). The joint shifts are
taken worst over both aggressor directions and added to the slicers' worst, and each is applied
at every edge, so the model's eye sits below the lane's by up to their overlap. The lanes' mismatch is the clock path's from the pi bench (at tt, added at
every corner) and the slicers' offsets; the data path and the line's delay curve under mismatch are
not from seeds (the line's is the drawn offset h_l). Its tests (`tests/test_model_*.py`) run on hand-made cases in `tests/cases/`.
