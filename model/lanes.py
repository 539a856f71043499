"""One lane at the corner from its block measurements, and the 16 lanes of the logic bench's tables.

A lane is the measured data path (pulse and crosstalk responses at the slicer input), the measured
clock path (ck and ckb phase against PI code, clk250_lane delay), the measured delay line and the
slicer's figures; Model holds them and answers, at any PI code, the sampling-phase margin of the
architecture's definition and the pass test of the budget (budget.py).

Two eyes are read, both with the joint-edge and clocked-slicer shifts (joint.py). The eye at the
worst skew of the far end's range (aggressor_extra_skew_s, read at the joint-edge deck's skews),
where the lane bench runs its aggressor, gives the figures compared with the lane: eye width, edges,
centre, the margin at a code. The eye open at every skew of the range is the one the budget and the
pass tables are read on.

Lanes of the tables. The 16 lanes share the measured data path and the corner's measured curves,
and each carries its own mismatch and placement: lane l of a draw has

    ck_l(c)  = ck(c)  + d_s(c) + s_l          ckb_l(c) = ckb(c) + b_s(c) + s_l
    D_l(k)   = D(k) + h_l                      (the line's half-period delay at DAC code k)
    o_l,even = offset + sigma z_l,even         o_l,odd  = offset + sigma z_l,odd

d_s and b_s the ck and ckb phase deviations of mismatch seed s of the pi bench (seeds.py: that
seed's curves less the nominal ones, their common offset removed, ckb's duty error kept); s_l a
clock-path skew uniform over [0, T) (its ck, ckb and clk250_lane come s_l later, its eye s_l
earlier in PI code); h_l a line delay offset uniform over +-8 mean DAC steps; o_l the input offsets
of its even (ck) and odd (ckb) slicer, the systematic offset plus sigma = slicer_offset_sigma_v
times a standard normal draw. Seeds, skews, line offsets and offset draws come from one generator a
draw (DRAWS), the seeds without repeats inside a draw, drawn from the seed numbers in ascending
order, so that the seeds tables' column order does not move them. A draw takes first the seeds that
the draws before it left out (with 30 seeds, draw1 and draw2 hold every one, so every measured seed
is trained), then others. Lane 0 of draw1 is the measured
lane: the nominal curves (seed 0 in the figures), no skew, no line offset, the systematic slicer
offset. The lane bench runs the transistor lane, nominal devices, at the codes the logic trains for
lane 0 of draw1, so those codes must come from the nominal curves.

A lane knows its offsets, so its pass test reads the eye at its own threshold band: each slicer's
band is [vref + o - V_l, vref + o + V_l], V_l = kickback + sensitivity (budget.lane_band), in place
of the budget's symmetric vref -+ V_b with its 3 sigma. Its budgeted margin at code c is

    M_l(c) = min( dist(E_even, ck_l(c)), dist(E_odd, ckb_l(c)) ) - aperture - U

E the eye against a slicer's band, dist the signed edge distance of margin.py, U the terms a
code's deterministic margin cannot hold (budget.unheld_terms: DLL residual, jitter, the measured
nominal INL for the codes between the measured ones). Code c passes when M_l(c) > 0; the centre is
the code 0..31 of the largest min(M_l(c), M_l(c + 32)).

Tables (plain hex for $readmemh, a line a lane, lane 0 first), one folder a draw:
  pd_late.mem   32 hex digits: bit c = late at DAC code c
  pass.mem      16 hex digits: bit c = PI code c passes the budget
  centre.mem     2 hex digits: the code 0..31 of the largest pass margin, worst of codes c and c+32
  clkdly.mem     3 hex digits: ps from the forwarded clock's reference edge (the far-end bit grid's
                 origin) to clk250_lane's rise at PI code 0, the divide-by-4 state taken out (0..999)
  dac_lock.mem   2 hex digits: the DAC code whose delay is nearest T/2 as the phase detector sees
                 it (T/2 + its offset): one of the two codes the DLL settles between
  pidev.mem      3 hex digits, 64 lines a lane: line 64 l + c is lane l's clk250_lane phase at code c
                 less (clkdly + c LSB), in ps, wrapped to a clock period (-500..+499), signed 12-bit
                 two's complement (a line off lock, as with a DAC that misses its span, moves it far)
"""

from pathlib import Path

import numpy as np

from . import budget
from .clocking import LSB, PI_CODES, T, DelayLine, PhaseCurve, duty_error, wrap
from .margin import UI, edge_distance, sampling_margin
from .joint import SKEW_MATCH, EdgeShift, JointEdges, add
from .pda import Response, worst_case_eye
from .seeds import linearity

LANES = 16
DRAWS = {"draw1": 1001, "draw2": 1002, "draw3": 1003}   # generator seed of each lane draw
MEASURED_DRAW = "draw1"       # its lane 0 is the measured lane
LANE_DLL_SPREAD = 8           # lanes' line delay offsets: +- this many mean DAC steps
PS = 1e-12


def skews_of_range(joint_skews, offset, extra_skew):
    """The extra skews delta in [lo, hi] at which the joint edges were measured (s = offset + delta,
    offset = aggressor launch - victim launch, mod UI); both ends of the range must be among them."""
    lo, hi = extra_skew
    deltas = sorted(float(wrap(s - offset, UI)) for s in joint_skews)
    inside = [d for d in deltas if lo - SKEW_MATCH <= d <= hi + SKEW_MATCH]
    if not inside or abs(inside[0] - lo) > SKEW_MATCH or abs(inside[-1] - hi) > SKEW_MATCH:
        raise ValueError(f"the joint edges were measured at skews {[round(d * 1e12, 2) for d in deltas]} ps, "
                         f"which do not span the extra skew range [{lo * 1e12:g}, {hi * 1e12:g}] ps")
    return inside


class Lane:
    """One lane of a draw: mismatch seed (0: the nominal curves), its ck and ckb deviations d_s and
    b_s at the 64 codes (s), clock-path skew (s), line delay offset (s), even and odd slicer offsets
    (V), and in pair mode the bit's data skew (s, its bits that much later than its clock path's
    first bit's; 0 for a lane of its own)."""

    def __init__(self, seed, deviations, skew, shift, offsets, data_skew=0.0):
        self.seed = seed
        self.deviation, self.deviation_b = (np.asarray(d, dtype=float) for d in deviations)
        self.skew, self.shift, self.offsets = skew, shift, tuple(offsets)
        self.data_skew = data_skew


class Model:
    """The peak-distortion model of one lane at the corner, from the measurement dict."""

    def __init__(self, m):
        self.m = m
        self.vref = m["vref_v"]
        zero = m["victim_zero_v"]                 # the all-zero record, taken off both responses
        victim = Response(m["response_t_start_s"], m["response_dt_s"], m["victim_pulse_v"], zero,
                          m["victim_launch_s"], "victim_pulse_v")
        aggressor = Response(m["response_t_start_s"], m["response_dt_s"], m["aggressor_pulse_v"], zero,
                             m["aggressor_launch_s"], "aggressor_pulse_v")
        self.victim, self.aggressor = victim, aggressor
        v0 = float(np.mean(zero))                 # the level the eye sits on
        self.joint = JointEdges(m, victim, aggressor, v0, self.vref)
        self.slicer_shift = EdgeShift(m["slicer_shift_late_rise_s"], m["slicer_shift_early_rise_s"],
                                      m["slicer_shift_late_fall_s"], m["slicer_shift_early_fall_s"])
        self.skews = skews_of_range(self.joint.skews, m["aggressor_launch_s"] - m["victim_launch_s"],
                                    m["aggressor_extra_skew_s"])

        def shift(delta):
            return add(self.joint_shift(delta), self.slicer_shift)

        def eye(skews, edges=shift):
            return worst_case_eye(victim, aggressor, v0, m["victim_launch_s"], m["aggressor_launch_s"],
                                  m["aggressor_extra_skew_s"], m["grid_t0_s"], edges, skews)

        # the eye at each skew of the range, alone: the worst is the one compared with the lane, which
        # runs its aggressor at that skew (lowest |skew| first on a tie)
        self.widths = {delta: eye([delta]).opening(self.vref, self.vref)[2] for delta in self.skews}
        self.worst_skew = min(self.skews, key=lambda delta: (round(self.widths[delta] / 1e-15), abs(delta), delta))
        self.eye_lane = eye([self.worst_skew])
        left, right, self.eye_width = self.eye_lane.opening(self.vref, self.vref)
        self.eye_left = self.eye_lane.phase(left)
        self.eye_centre_tau = (left + right) / 2
        self.eye_centre = self.eye_lane.phase(self.eye_centre_tau)
        self.eye_height, _ = self.eye_lane.height()
        self.linear_width = eye([self.worst_skew], None).opening(self.vref, self.vref)[2]
        self.joint_width = eye([self.worst_skew], self.joint_shift).opening(self.vref, self.vref)[2]
        # open at every skew of the range: the eye the budget and the tables are read on
        self.eye = eye(self.skews)
        left_s, right_s, self.skewed_width = self.eye.opening(self.vref, self.vref)
        self.skewed_centre_tau = (left_s + right_s) / 2
        # voltage budget and the skewed eye at vref -+ V_b
        self.vbudget = budget.voltage_budget(m["slicer_offset_v"], m["slicer_offset_sigma_v"],
                                             m["slicer_kickback_v"], m["slicer_sensitivity_v"])
        vb = self.vbudget["total"]
        left_b, _, self.banded_width = self.eye.opening(self.vref - vb, self.vref + vb)
        self.banded_left = self.eye.phase(left_b)
        # clock path
        self.line = DelayLine(m["dac_codes"], m["line_half_period_s"], m["pd_offset_s"])
        self.ck = PhaseCurve(m["pi_codes"], m["ck_rise_phase_s"], "ck_rise_phase_s")
        self.ckb = PhaseCurve(m["pi_codes"], m["ckb_rise_phase_s"], "ckb_rise_phase_s")
        self.aperture = m["slicer_aperture_s"]
        self.pi_inl = max(self.ck.inl(), self.ckb.inl())
        self.duty = duty_error(self.ck, self.ckb)
        self.tbudget = budget.timing_budget(self.skewed_width, self.banded_width, self.aperture, LSB,
                                            self.pi_inl, self.line.residual(), self.duty,
                                            m["clock_jitter_rms_s"])
        self.unheld = budget.unheld_terms(self.line.residual(), m["clock_jitter_rms_s"], self.pi_inl)
        self._lane_eyes = {}

    def joint_shift(self, delta):
        """The joint-edge shifts (joint.EdgeShift) with the aggressor's grid at extra skew delta."""
        offset = self.m["aggressor_launch_s"] - self.m["victim_launch_s"]
        return self.joint.shift(float(wrap(offset + delta, UI)))

    # ---- at a PI code (lane: one lane of a draw; None for the measured lane under the budget)

    def phases(self, code, lane=None):
        """ck and ckb rising-edge phases (s, mod T on the far-end bit grid) at a PI code."""
        if lane is None:
            return self.ck(code) % T, self.ckb(code) % T
        c = code % PI_CODES
        late = lane.skew - lane.data_skew       # the clock's phase on this bit's own grid
        return ((self.ck(code) + lane.deviation[c] + late) % T,
                (self.ckb(code) + lane.deviation_b[c] + late) % T)

    def margin(self, code):
        """The architecture's sampling-phase margin (s) at a code: the eye at vref in the lane's own
        alignment (as the lane measures it), less the aperture."""
        ck, ckb = self.phases(code)
        return sampling_margin(self.eye_left, self.eye_width, ck, ckb, self.aperture)

    def lane_eye(self, offset):
        """(left edge phase, width) of the eye of the far end's skew range against a slicer's band
        with input offset `offset` (V)."""
        if offset not in self._lane_eyes:
            lo, hi = budget.lane_band(offset, self.m["slicer_kickback_v"], self.m["slicer_sensitivity_v"])
            left, _, width = self.eye.opening(self.vref + lo, self.vref + hi)
            self._lane_eyes[offset] = (self.eye.phase(left), width)
        return self._lane_eyes[offset]

    def pass_margin(self, code, lane=None):
        """The budgeted margin (s): margin on the eye of the far end's skew range at vref -+ V_b
        (a lane: at each slicer's own band), less the DLL, jitter and INL terms."""
        ck, ckb = self.phases(code, lane)
        if lane is None:
            return sampling_margin(self.banded_left, self.banded_width, ck, ckb, self.aperture) - self.unheld
        even, odd = (self.lane_eye(offset) for offset in lane.offsets)
        return min(edge_distance(*even, ck), edge_distance(*odd, ckb)) - self.aperture - self.unheld

    def vertical_margin(self, code):
        """Worst slicer's distance (V) of low1 above vref and high0 below it at its edge, less V_b
        (on the eye of the far end's skew range)."""
        worst = np.inf
        for phase in self.phases(code):
            low1, high0 = self.eye.levels(self.eye.tau_at(phase % UI, self.skewed_centre_tau))
            worst = min(worst, low1 - self.vref, self.vref - high0)
        return worst - self.vbudget["total"]

    def at_code(self, code):
        """What lane.py compares at a (trained) PI code: margin, eye and the clock phases, in s."""
        ck, ckb = self.phases(code)
        figures = {"margin_s": self.margin(code), "eye_width_ui": self.eye_width / UI,
                   "eye_left_s": self.eye_left, "eye_width_s": self.eye_width,
                   "ck_phase_s": ck, "ckb_phase_s": ckb,
                   "ck_distance_s": edge_distance(self.eye_left, self.eye_width, ck),
                   "ckb_distance_s": edge_distance(self.eye_left, self.eye_width, ckb)}
        return {name: float(value) for name, value in figures.items()}

    def pass_map(self, lane=None):
        """Pass (1) or fail (0) at each of the 64 codes, and the budgeted margins (s)."""
        margins = np.array([self.pass_margin(c, lane) for c in range(PI_CODES)])
        return (margins > 0).astype(int), margins

    def centre_code(self, lane=None):
        """The code 0..31 with the largest budgeted margin, worst of c and c + 32; lowest on a tie."""
        _, margins = self.pass_map(lane)
        folded = np.minimum(margins[:32], margins[32:])
        return int(np.argmax(folded))

    def lane_inl(self, lane):
        """INL (s) of a lane's ck over the 64 codes: the corner's curve as interpolated plus d_s."""
        return linearity((self.ck(np.arange(PI_CODES)) + lane.deviation) % T)[1] * LSB

    def lane_duty(self, lane):
        """Largest |ckb_l - ck_l - T/2| (s) of a lane over the 64 codes."""
        codes = np.arange(PI_CODES)
        duty = self.ckb(codes) + lane.deviation_b - self.ck(codes) - lane.deviation - T / 2
        return float(np.max(np.abs(wrap(duty, T))))


# ---- lane draws

def lane_draw(name, seed_deviations, mean_step, offset, offset_sigma, taken=()):
    """The 16 lanes of draw `name`: Lane objects, lane 0 first. seed_deviations: {seed: (d_s, b_s)}
    (seeds.seed_deviations); taken: the seeds of the draws before it, which it takes only once the
    others are used up."""
    if name not in DRAWS:
        raise ValueError(f"no lane draw {name!r} (draws: {', '.join(DRAWS)})")
    measured = name == MEASURED_DRAW
    count = LANES - measured
    if len(seed_deviations) < count:
        raise ValueError(f"{len(seed_deviations)} mismatch seeds, a draw takes {count}")
    rng = np.random.default_rng(DRAWS[name])
    fresh = [s for s in sorted(seed_deviations) if s not in taken]
    used = [s for s in sorted(seed_deviations) if s in taken]
    if len(fresh) >= count:
        seeds = rng.choice(fresh, count, replace=False)
    else:
        seeds = rng.permutation(np.concatenate([fresh, rng.choice(used, count - len(fresh), replace=False)]))
    skews = rng.uniform(0.0, T, count)
    shifts = rng.uniform(-1.0, 1.0, count) * LANE_DLL_SPREAD * mean_step
    offsets = offset + offset_sigma * rng.standard_normal((count, 2))
    lanes = [Lane(0, (np.zeros(PI_CODES),) * 2, 0.0, 0.0, (offset, offset))] if measured else []
    lanes += [Lane(int(seed), seed_deviations[seed], skew, shift, tuple(pair))
              for seed, skew, shift, pair in zip(seeds, skews, shifts, offsets)]
    return lanes


def draws(model, seed_deviations):
    """Every draw's lanes at the model's corner, in turn: {name: [Lane]}."""
    out, taken = {}, set()
    for name in DRAWS:
        out[name] = lane_draw(name, seed_deviations, model.line.mean_step(), model.m["slicer_offset_v"],
                              model.m["slicer_offset_sigma_v"], taken)
        taken |= {lane.seed for lane in out[name] if lane.seed}
    return out


# ---- pair mode: 8 clock paths of two bits

PATHS = 8
PAIR_DRAWS = {"draw1": 2001, "draw2": 2002, "draw3": 2003}   # generator seed of each pair draw


def pair_draw(name, seed_deviations, mean_step, offset, offset_sigma, data_skew_range, taken=()):
    """The 16 bits of pair draw `name` on 8 clock paths, bit 2p and 2p + 1 on path p: Lane objects,
    bit 0 first. The two bits of a path share its clock-path skew s_p (uniform over [0, T)) and line
    delay offset h_p (one DLL code); each has its own mismatch seed (its own pi_mux and cml2cmos; the
    seed's curve also holds the line's and the ring's share, which the two bits in fact share, so the
    draw spreads a path's two bits more than one clock path can), its own slicer offsets and a data
    skew: 0 for the path's first bit, uniform over data_skew_range (the far end's lane-to-lane skew)
    for the second. Path 0 of draw1 is the measured pair: both bits on the nominal curves, no skew, no
    line offset, the systematic slicer offset, as the transistor pair has them. Seeds are taken as
    lane_draw takes them: those the draws before it left out first, none twice in a draw."""
    if name not in PAIR_DRAWS:
        raise ValueError(f"no pair draw {name!r} (draws: {', '.join(PAIR_DRAWS)})")
    measured = name == MEASURED_DRAW
    paths = PATHS - measured
    count = 2 * paths
    if len(seed_deviations) < count:
        raise ValueError(f"{len(seed_deviations)} mismatch seeds, a pair draw takes {count}")
    rng = np.random.default_rng(PAIR_DRAWS[name])
    fresh = [s for s in sorted(seed_deviations) if s not in taken]
    used = [s for s in sorted(seed_deviations) if s in taken]
    if len(fresh) >= count:
        seeds = rng.choice(fresh, count, replace=False)
    else:
        seeds = rng.permutation(np.concatenate([fresh, rng.choice(used, count - len(fresh), replace=False)]))
    skews = rng.uniform(0.0, T, paths)
    shifts = rng.uniform(-1.0, 1.0, paths) * LANE_DLL_SPREAD * mean_step
    offsets = offset + offset_sigma * rng.standard_normal((count, 2))
    lo, hi = data_skew_range
    data_skews = rng.uniform(lo, hi, paths)
    nominal = (np.zeros(PI_CODES),) * 2
    bits = [Lane(0, nominal, 0.0, 0.0, (offset, offset)), Lane(0, nominal, 0.0, 0.0, (offset, offset))] if measured else []
    for p in range(paths):
        for k in range(2):
            seed = seeds[2 * p + k]
            bits.append(Lane(int(seed), seed_deviations[seed], skews[p], shifts[p], tuple(offsets[2 * p + k]),
                             data_skews[p] if k else 0.0))
    return bits


def pair_draws(model, seed_deviations):
    """Every pair draw's 16 bits at the model's corner, in turn: {name: [Lane]}."""
    out, taken = {}, set()
    for name in PAIR_DRAWS:
        out[name] = pair_draw(name, seed_deviations, model.line.mean_step(), model.m["slicer_offset_v"],
                              model.m["slicer_offset_sigma_v"], model.m["aggressor_extra_skew_s"], taken)
        taken |= {lane.seed for lane in out[name] if lane.seed}
    return out


# ---- tables

def bits(values):
    """An integer whose bit c is values[c]."""
    return sum(int(v) << c for c, v in enumerate(values))


def window(passing):
    """Length of the largest circular run of ones in the map folded modulo 32 (pass at c and c + 32),
    as the deskew searches it: 0..32."""
    folded = np.asarray(passing[:32]) & np.asarray(passing[32:])
    if folded.all():
        return 32
    run = best = 0
    for value in np.concatenate([folded, folded]):
        run = run + 1 if value else 0
        best = max(best, run)
    return best


def clock_deviation(model, lane):
    """clkdly (ps, 0..999) and the 64 pidev values (ps) of a lane: clk250_lane's phase at code c is
    P(c) = ck(c) + d_s(c) + s + clk250_delay, clkdly = P(0) mod T, pidev(c) = wrap(P(c) - clkdly - c LSB)."""
    codes = np.arange(PI_CODES)
    phase = model.ck(codes) + lane.deviation + lane.skew + model.m["clk250_delay_s"]
    delay_ps = int(round(phase[0] % T / PS)) % 1000
    dev = np.rint(wrap(phase - delay_ps * PS - codes * LSB, T) / PS).astype(int)
    if np.any(np.abs(dev) > 2047):
        raise ValueError(f"lane of seed {lane.seed}: clock phase deviation {np.abs(dev).max()} ps, beyond pidev's 12 bits")
    return delay_ps, dev


def tables(model, lanes):
    """The six tables of one draw as lists of lines, and per-lane figures."""
    out = {name: [] for name in ("pd_late.mem", "pass.mem", "centre.mem", "clkdly.mem", "dac_lock.mem", "pidev.mem")}
    figures = []
    for lane in lanes:
        line = DelayLine(model.m["dac_codes"], model.m["line_half_period_s"], model.m["pd_offset_s"], lane.shift)
        passing, _ = model.pass_map(lane)
        centre = model.centre_code(lane)
        delay_ps, dev = clock_deviation(model, lane)
        out["pd_late.mem"].append(f"{bits(line.late()):032x}")
        out["pass.mem"].append(f"{bits(passing):016x}")
        out["centre.mem"].append(f"{centre:02x}")
        out["clkdly.mem"].append(f"{delay_ps:03x}")
        out["dac_lock.mem"].append(f"{line.lock_code():02x}")
        out["pidev.mem"] += [f"{int(v) & 0xFFF:03x}" for v in dev]
        figures.append({"seed": lane.seed, "skew_s": lane.skew, "shift_s": lane.shift, "offsets_v": lane.offsets,
                        "passing": int(passing.sum()), "window": window(passing), "centre": centre,
                        "inl_s": model.lane_inl(lane), "duty_s": model.lane_duty(lane), "lock": line.lock_code(), "lock_found": line.lock_found(),
                        "data_skew_s": lane.data_skew})
    return out, figures


def write_tables(model, lanes, folder):
    """Write one draw's six tables into folder (made if missing); return the per-lane figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out, figures = tables(model, lanes)
    for name, lines in out.items():
        (folder / name).write_text("".join(line + "\n" for line in lines))
    return figures


def write_draws(model, seed_deviations, folder, pair=False):
    """Every draw's tables into folder/<draw>; returns {draw: per-lane figures}. pair: the pair
    draws, 16 bits on 8 clock paths (a line a bit, bit 2p and 2p + 1 on path p: their pd_late.mem
    and dac_lock.mem lines are the path's, the same in both)."""
    drawn = pair_draws(model, seed_deviations) if pair else draws(model, seed_deviations)
    return {name: write_tables(model, lanes, Path(folder) / name) for name, lanes in drawn.items()}
