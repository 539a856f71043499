"""Joint edges: the crossing shifts that the linear superposition misses where victim and aggressor
switch at the same bit boundary, and the clocked slicers' shift of din's crossings.

The far-end drivers are CMOS, not linear sources: when both lines switch together, the victim's
crossing at vref moves by up to about 12 ps (tt) from where the sum of the single-bit responses puts
it. The bench drives the victim and aggressor patterns (bits b_k, a_k, bit k from grid_t0 + k UI, the
aggressor's `s` later) through the transistor far end, channel and pad; each pattern holds one joint
edge of each direction pair p = (victim, aggressor) in rr, rf, fr, ff, five bits from the next. At
each skew s of the stated range it gives din's first and last crossing of vref within a window
after the victim's far-end boundary, t_meas. The linear superposition of the same patterns

    v_lin(t) = v0 + sum_k b_k h(t - t_k) + sum_k a_k x(t - t_k - s),   t_k = grid_t0 + k UI

crosses vref at t_lin (first and last in the same window), and the joint-edge shift is

    D_p(s) = t_meas - t_lin.

An edge of the victim at skew s moves at most, later and earlier,

    late_r(s)  = max(0, D_rr,last(s), D_rf,last(s))      early_r(s) = max(0, -D_rr,first(s), -D_rf,first(s))
    late_f(s)  = max(0, D_fr,last(s), D_ff,last(s))      early_f(s) = max(0, -D_fr,first(s), -D_ff,first(s))

whichever way the aggressor switches. The clocked slicers (their kickback and their input load,
which changes with the clock) move din's crossings by a measured amount of their own (rising and
falling crossings with the slicers clocked, less the same crossings with their clocks held low),
added to these. pda.py moves the eye's edges by them: a rising crossing sets low1's left zero and
high0's right zero, a falling one high0's left zero and low1's right zero.
"""

from collections import namedtuple

import numpy as np

from .pda import UI

EdgeShift = namedtuple("EdgeShift", "late_rise early_rise late_fall early_fall")
NO_SHIFT = EdgeShift(0.0, 0.0, 0.0, 0.0)
PAIRS = ("rr", "rf", "fr", "ff")      # victim direction, aggressor direction
SKEW_MATCH = 0.05e-12                 # a skew asked for is a measured one within this
STEP = 0.25e-12                       # time step of the linear prediction's crossing search


def add(a, b):
    return EdgeShift(*(x + y for x, y in zip(a, b)))


def joint_events(victim, aggressor):
    """{pair: bit boundary k} of the patterns' joint edges (bit k - 1 to bit k on both lines)."""
    events = {}
    for k in range(1, len(victim)):
        dv, da = victim[k] - victim[k - 1], aggressor[k] - aggressor[k - 1]
        if dv and da:
            pair = "rf"[dv < 0] + "rf"[da < 0]
            if pair in events:
                raise ValueError(f"joint patterns: two {pair} edges (bits {events[pair]} and {k})")
            events[pair] = k
    missing = [p for p in PAIRS if p not in events]
    if missing:
        raise ValueError(f"joint patterns: no {', '.join(missing)} edge")
    return events


def crossings(t, v, level):
    s = v - level
    k = np.nonzero(np.sign(s[:-1]) != np.sign(s[1:]))[0]
    return t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k])


class JointEdges:
    """The joint-edge shifts D_p(s) at the measured skews, from the measurement dict and the model's
    own victim and aggressor responses (pda.Response), all-zero level v0 and threshold vref."""

    def __init__(self, m, victim, aggressor, v0, vref):
        self.skews = np.asarray(m["joint_skews_s"], dtype=float)
        bits_v, bits_a = m["joint_victim_bits"], m["joint_aggressor_bits"]
        t_bits = m["grid_t0_s"] + UI * np.arange(len(bits_v))
        window = np.arange(0.0, m["joint_window_s"] + STEP / 2, STEP)
        self.delta = {}                                   # pair: (skew, first/last) in s
        for pair, k in joint_events(bits_v, bits_a).items():
            rows = []
            for skew, measured in zip(self.skews, m[f"joint_{pair}_crossings_s"]):
                t = t_bits[k] + window
                v = v0 + sum(b * victim(t - tk) for b, tk in zip(bits_v, t_bits) if b)
                v = v + sum(a * aggressor(t - tk - skew) for a, tk in zip(bits_a, t_bits) if a)
                linear = crossings(window, v, vref)
                if not len(linear):
                    raise ValueError(f"joint {pair} edge at skew {skew * 1e12:.1f} ps: the linear superposition "
                                     f"does not cross vref within {m['joint_window_s'] * 1e9:g} ns")
                rows.append((measured[0] - linear[0], measured[1] - linear[-1]))
            self.delta[pair] = np.array(rows)

    def index(self, skew):
        k = int(np.argmin(np.abs(self.skews - skew)))
        if abs(self.skews[k] - skew) > SKEW_MATCH:
            raise ValueError(f"no joint-edge measurement at skew {skew * 1e12:.2f} ps "
                             f"(measured: {', '.join(f'{s * 1e12:g}' for s in self.skews)} ps)")
        return k

    def shift(self, skew):
        """EdgeShift of a victim edge with the aggressor's edge `skew` after it (s, each >= 0)."""
        k = self.index(skew)
        d = {pair: self.delta[pair][k] for pair in PAIRS}
        return EdgeShift(late_rise=max(0.0, d["rr"][1], d["rf"][1]),
                         early_rise=max(0.0, -d["rr"][0], -d["rf"][0]),
                         late_fall=max(0.0, d["fr"][1], d["ff"][1]),
                         early_fall=max(0.0, -d["fr"][0], -d["ff"][0]))
