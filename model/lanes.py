"""One lane at the corner from its block measurements, and the 16 lanes of the logic bench's tables.

A lane is the measured data path (pulse and crosstalk responses at the slicer input), the measured
clock path (ck and ckb phase against PI code, clk250_lane delay), the measured delay line and the
slicer's figures; Model holds them and answers, at any PI code, the sampling-phase margin of the
architecture's definition and the pass test of the budget (budget.py).

Two eyes are read. The eye at the lane's own alignment (the aggressor where its launch puts it, as
in the transistor lane) gives the figures compared with the lane: eye width, edges, centre, the
margin at a code. The eye taken worst over the far end's skew range (aggressor_extra_skew_s) is
the one the budget and the pass tables are read on.

The 16 lanes of the tables share lane 0's data path, slicers and curves. Lane 0 is the measured lane
(zero skew, zero delay offset). Lanes 1..15 draw, from one generator seeded with LANE_SEED:
  - a clock-path skew s, uniform over one whole period [0, T): the lane's clk_rx-to-ck path is s
    longer than lane 0's, so its ck, ckb and clk250_lane come s later and its eye sits s earlier in
    PI code;
  - a delay offset of its line, uniform over +-8 DAC steps (lane 0's mean step): its DLL locks a few
    codes away from lane 0's, as another lane's devices would put it.
Both are spreads for the logic bench to train against, not figures of a circuit.

Tables (plain hex for $readmemh, a line a lane, lane 0 first):
  pd_late.mem   32 hex digits: bit c = late at DAC code c
  pass.mem      16 hex digits: bit c = PI code c passes the budget
  centre.mem     2 hex digits: the code 0..31 of the largest pass margin, worst of codes c and c+32
  clkdly.mem     3 hex digits: ps from the forwarded clock's reference edge (the far-end bit grid's
                 origin) to clk250_lane's rise at PI code 0, the divide-by-4 state taken out (0..999)
  dac_lock.mem   2 hex digits: the DAC code whose delay is nearest T/2 as the phase detector sees
                 it (T/2 + its offset): one of the two codes the DLL settles between
"""

from pathlib import Path

import numpy as np

from . import budget
from .clocking import LSB, PI_CODES, T, DelayLine, PhaseCurve, duty_error
from .margin import UI, edge_distance, sampling_margin
from .pda import Response, worst_case_eye

LANES = 16
LANE_SEED = 7                 # the one seed of the lanes' skews and delay offsets (issue 7)
LANE_DLL_SPREAD = 8           # lanes' line delay offsets: +- this many mean DAC steps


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

        def eye(skews):
            return worst_case_eye(victim, aggressor, v0, m["victim_launch_s"], m["aggressor_launch_s"],
                                  skews, m["grid_t0_s"])

        # the lane's own alignment (the launches, no extra skew): the eye compared with the lane's
        self.eye_lane = eye((0.0, 0.0))
        left, right, self.eye_width = self.eye_lane.opening(self.vref, self.vref)
        self.eye_left = self.eye_lane.phase(left)
        self.eye_centre_tau = (left + right) / 2
        self.eye_centre = self.eye_lane.phase(self.eye_centre_tau)
        self.eye_height, _ = self.eye_lane.height()
        # worst over the far end's skew range: the eye the budget and the tables are read on
        self.eye = eye(tuple(m["aggressor_extra_skew_s"]))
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

    # ---- at a PI code (skew: a lane's extra clock-path delay, 0 for the measured lane)

    def phases(self, code, skew=0.0):
        """ck and ckb rising-edge phases (s, mod T on the far-end bit grid) at a PI code."""
        return (self.ck(code) + skew) % T, (self.ckb(code) + skew) % T

    def margin(self, code, skew=0.0):
        """The architecture's sampling-phase margin (s) at a code: the eye at vref in the lane's own
        alignment (as the lane measures it), less the aperture."""
        ck, ckb = self.phases(code, skew)
        return sampling_margin(self.eye_left, self.eye_width, ck, ckb, self.aperture)

    def pass_margin(self, code, skew=0.0):
        """The budgeted margin (s): margin on the eye of the far end's skew range at vref -+ V_b,
        less the DLL, jitter and INL terms."""
        ck, ckb = self.phases(code, skew)
        return sampling_margin(self.banded_left, self.banded_width, ck, ckb, self.aperture) - self.unheld

    def vertical_margin(self, code, skew=0.0):
        """Worst slicer's distance (V) of low1 above vref and high0 below it at its edge, less V_b
        (on the eye of the far end's skew range)."""
        worst = np.inf
        for phase in self.phases(code, skew):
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

    def pass_map(self, skew=0.0):
        """Pass (1) or fail (0) at each of the 64 codes, and the budgeted margins (s)."""
        margins = np.array([self.pass_margin(c, skew) for c in range(PI_CODES)])
        return (margins > 0).astype(int), margins

    def centre_code(self, skew=0.0):
        """The code 0..31 with the largest budgeted margin, worst of c and c + 32; lowest on a tie."""
        _, margins = self.pass_map(skew)
        folded = np.minimum(margins[:32], margins[32:])
        return int(np.argmax(folded))


def lane_spreads(mean_step):
    """Clock-path skews (s) and line delay offsets (s) of the 16 lanes; lane 0 has neither."""
    rng = np.random.default_rng(LANE_SEED)
    skews = np.concatenate([[0.0], rng.uniform(0.0, T, LANES - 1)])
    shifts = np.concatenate([[0.0], rng.uniform(-1.0, 1.0, LANES - 1) * LANE_DLL_SPREAD * mean_step])
    return skews, shifts


def bits(values):
    """An integer whose bit c is values[c]."""
    return sum(int(v) << c for c, v in enumerate(values))


def tables(model):
    """The five tables as lists of lines, and per-lane figures (pass count, lock code)."""
    skews, shifts = lane_spreads(model.line.mean_step())
    clk250 = model.m["clk250_delay_s"]
    out = {"pd_late.mem": [], "pass.mem": [], "centre.mem": [], "clkdly.mem": [], "dac_lock.mem": []}
    lanes = []
    for skew, shift in zip(skews, shifts):
        line = DelayLine(model.m["dac_codes"], model.m["line_half_period_s"], model.m["pd_offset_s"], shift)
        passing, _ = model.pass_map(skew)
        centre = model.centre_code(skew)
        delay_ps = int(round((model.ck(0) + skew + clk250) % T * 1e12)) % 1000
        out["pd_late.mem"].append(f"{bits(line.late()):032x}")
        out["pass.mem"].append(f"{bits(passing):016x}")
        out["centre.mem"].append(f"{centre:02x}")
        out["clkdly.mem"].append(f"{delay_ps:03x}")
        out["dac_lock.mem"].append(f"{line.lock_code():02x}")
        lanes.append({"skew_s": skew, "shift_s": shift, "passing": int(passing.sum()), "centre": centre,
                      "lock": line.lock_code(), "lock_found": line.lock_found()})
    return out, lanes


def write_tables(model, folder):
    """Write the five tables into folder (made if missing); return the per-lane figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out, lanes = tables(model)
    for name, lines in out.items():
        (folder / name).write_text("".join(line + "\n" for line in lines))
    return lanes
