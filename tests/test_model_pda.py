"""Peak-distortion eye of the model on hand-made responses whose eye is known by hand.

Cases: tests/cases/model_pda_cases.json (the derivations are in its `about` texts). The eye is also
checked against brute force: every pattern of eight bits through the same responses, crossing
times at vref, and one UI less their spread, which is how the lane bench reads its eye width.
"""
import itertools
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from model.margin import eye_from_crossings  # noqa: E402
from model.pda import UI, Response, worst_case_eye  # noqa: E402

CASES = json.loads((ROOT / "tests/cases/model_pda_cases.json").read_text())
PS = 1e-12
DT = 1 * PS
T_START = -100 * PS                      # records from 100 ps before launch ...
T_END = 1500 * PS                        # ... to 1500 ps after it, sampled every ps


def record(points, scale=1.0):
    """Samples of a response straight between (ps, V) breakpoints, zero outside them."""
    t = np.arange(T_START, T_END + DT / 2, DT)
    ps, v = np.array(points, dtype=float).T
    return scale * np.interp(t, ps * PS, v, left=0.0, right=0.0)


def victim():
    return Response(T_START, DT, record(CASES["two_cursor"]["victim_ps_v"]), 0.0, 0.0, "victim")


def aggressor(x, launch):
    return Response(T_START + launch, DT, record(CASES["aggressor_spike"]["aggressor_ps_v"], x), 0.0, launch,
                    "aggressor")


def eye_of(agg=None, launch=0.0, skew=(0.0, 0.0)):
    return worst_case_eye(victim(), agg, 0.0, 0.0, launch, skew, 0.0)


def test_two_cursor_eye_by_hand():
    case = CASES["two_cursor"]
    eye = eye_of()
    left, right, width = eye.opening(case["vref_v"], case["vref_v"])
    assert left / PS == pytest.approx(case["left_ps"], abs=0.01)
    assert right / PS == pytest.approx(case["right_ps"], abs=0.01)
    assert width / PS == pytest.approx(case["width_ps"], abs=0.01)
    height, _ = eye.height()
    assert height == pytest.approx(case["height_v"], abs=1e-9)


def test_two_cursor_eye_by_brute_force():
    """All 256 patterns of 8 bits: the crossing spread at vref gives the same eye as the PDA."""
    case = CASES["two_cursor"]
    h = victim()
    t = np.arange(3 * UI, 6 * UI, 0.25 * PS)          # bits 3..5 see every cursor of bits 0..7
    crossings = []
    for bits in itertools.product((0, 1), repeat=8):
        v = sum(b * h(t - k * UI) for k, b in enumerate(bits))
        s = v - case["vref_v"]
        i = np.nonzero(np.sign(s[:-1]) != np.sign(s[1:]))[0]
        crossings += list(t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]))
    left, width = eye_from_crossings(crossings, 0.0)
    assert width / PS == pytest.approx(case["width_ps"], abs=0.3)
    assert left / PS == pytest.approx(case["left_ps"], abs=0.3)
    # and the PDA's worst levels are the extremes of the same patterns at a sampling instant
    eye = eye_of()
    tau = 250 * PS
    ones = [sum(b * h(tau + (3 - k) * UI) for k, b in enumerate(bits)) for bits in
            itertools.product((0, 1), repeat=7) if bits[3] == 1]
    zeros = [sum(b * h(tau + (3 - k) * UI) for k, b in enumerate(bits)) for bits in
             itertools.product((0, 1), repeat=7) if bits[3] == 0]
    low1, high0 = eye.levels(tau)
    assert low1 == pytest.approx(min(ones), abs=1e-9)
    assert high0 == pytest.approx(max(zeros), abs=1e-9)


def test_crosstalk_lands_where_its_launch_puts_it():
    spike = CASES["aggressor_spike"]
    x = 0.2
    eye = eye_of(aggressor(x, spike["mid_eye_launch_ps"] * PS), spike["mid_eye_launch_ps"] * PS)
    low1, high0 = eye.levels(spike["mid_eye_tau_ps"] * PS)
    assert low1 == pytest.approx(1.0 - x, abs=1e-9)
    assert high0 == pytest.approx(0.2 + x, abs=1e-9)
    # 30 ps away the spike is gone: the victim's own levels
    low1, high0 = eye.levels((spike["mid_eye_tau_ps"] + 30) * PS)
    assert (low1, high0) == (pytest.approx(1.0), pytest.approx(0.2))
    # mid-eye, X = 0.2 leaves the horizontal eye as it was
    assert eye.opening(0.5, 0.5)[2] / PS == pytest.approx(CASES["two_cursor"]["width_ps"], abs=0.01)


def test_crosstalk_in_the_crossing_band_leaves_the_width():
    spike = CASES["aggressor_spike"]
    launch = spike["in_crossing_launch_ps"] * PS
    agg = aggressor(0.45, launch)
    width = CASES["two_cursor"]["width_ps"]
    assert eye_of(agg, launch).opening(0.5, 0.5)[2] / PS == pytest.approx(width, abs=0.01)
    assert eye_of(agg, launch, (-5 * PS, 5 * PS)).opening(0.5, 0.5)[2] / PS == pytest.approx(width, abs=0.01)
    # a wider skew range lets the spikes into the eye: narrower
    assert eye_of(agg, launch, (-20 * PS, 20 * PS)).opening(0.5, 0.5)[2] / PS < width - 5


def test_any_alignment_closes_the_eye():
    """The spike at 0.45 V, free to sit anywhere in the UI, sums both lobes against every bit:
    the budget no synchronous neighbour can reach (known on these machines, "Channel")."""
    spike = CASES["aggressor_spike"]
    launch = spike["mid_eye_launch_ps"] * PS
    eye = eye_of(aggressor(0.45, launch), launch, (0.0, UI - 1 * PS))
    assert eye.opening(0.5, 0.5)[2] == 0.0


def test_extra_skew_must_stay_within_a_ui():
    with pytest.raises(ValueError):
        eye_of(aggressor(0.1, 0.0), 0.0, (0.0, UI))


def test_short_record_is_refused():
    v = record(CASES["two_cursor"]["victim_ps_v"])
    with pytest.raises(ValueError, match="too short"):
        Response(T_START, DT, v[:700], 0.0, 0.0, "victim")     # ends at 599 ps, mid-pulse


def test_banded_eye_is_inside():
    eye = eye_of()
    left, right, width = eye.opening(0.5, 0.5)
    left_b, right_b, width_b = eye.opening(0.45, 0.55)
    # by hand, band 0.45..0.55: high0 = 1.2 - u < 0.45 from u = 0.75 (75 ps); on the far side
    # high0 = 0.2 + 0.8 u < 0.45 until u = 0.3125 (531.25 ps), before low1 = 1 - 0.8 u reaches 0.55
    assert left_b / PS == pytest.approx(75.0, abs=0.01)
    assert right_b / PS == pytest.approx(531.25, abs=0.01)
    assert left < left_b < right_b < right
