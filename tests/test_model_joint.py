"""Joint-edge shifts and the far end's skew range, on the hand-made case tests/cases/model_joint_case.json
(derivation in its `about` text) and on the model's example input."""
import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from model import Model, load_measure  # noqa: E402
from model.joint import NO_SHIFT, EdgeShift, JointEdges, add, joint_events  # noqa: E402
from model.pda import Response, worst_case_eye  # noqa: E402

PS = 1e-12
CASE = json.loads((ROOT / "tests/cases/model_joint_case.json").read_text())
PDA = json.loads((ROOT / "tests/cases/model_pda_cases.json").read_text())
EXAMPLE = ROOT / "tests/cases/model_measure_example.json"
T_START, T_END, DT = -100 * PS, 1500 * PS, 1 * PS


def response(points, scale, launch, name):
    t = np.arange(T_START, T_END + DT / 2, DT)
    ps, v = np.array(points, dtype=float).T
    return Response(T_START + launch, DT, scale * np.interp(t, ps * PS, v, left=0.0, right=0.0), 0.0, launch, name)


LAUNCH = CASE["aggressor_launch_ps"] * PS
VICTIM = response(PDA["two_cursor"]["victim_ps_v"], 1.0, 0.0, "victim")
AGGRESSOR = response(PDA["aggressor_spike"]["aggressor_ps_v"], CASE["aggressor_scale_v"], LAUNCH, "aggressor")


def measurement(crossings=None):
    """The case as measure.json keys (joint part), grid_t0 at the victim's launch."""
    crossings = crossings or CASE["crossings_ps"]
    m = {"grid_t0_s": 0.0, "joint_skews_s": [s * PS for s in CASE["skews_ps"]], "joint_window_s": CASE["window_ps"] * PS,
         "joint_victim_bits": CASE["victim_bits"], "joint_aggressor_bits": CASE["aggressor_bits"]}
    m.update({f"joint_{p}_crossings_s": [[a * PS, b * PS] for a, b in rows] for p, rows in crossings.items()})
    return m


def eye(joint, skews, slicer=NO_SHIFT):
    def shift(delta):
        return add(joint.shift(LAUNCH + delta), slicer)
    return worst_case_eye(VICTIM, AGGRESSOR, 0.0, 0.0, LAUNCH, [s * PS for s in CASE["extra_skew_ps"]], 0.0, shift,
                          [s * PS for s in skews])


def test_linear_crossings_by_hand():
    joint = JointEdges(measurement(), VICTIM, AGGRESSOR, 0.0, CASE["vref_v"])
    for pair, rows in CASE["crossings_ps"].items():
        expected = np.array(rows) - CASE["linear_ps"][pair]
        assert joint.delta[pair] / PS == pytest.approx(expected, abs=0.01)


def test_joint_edge_narrows_the_eye_by_hand():
    joint = JointEdges(measurement(), VICTIM, AGGRESSOR, 0.0, CASE["vref_v"])
    assert joint.shift(LAUNCH - 10 * PS) == pytest.approx(EdgeShift(8 * PS, 4 * PS, 5 * PS, 0.0), abs=0.01 * PS)
    for skew, width in CASE["width_ps"].items():
        assert eye(joint, [float(skew)]).opening(0.5, 0.5)[2] / PS == pytest.approx(width, abs=0.01)
    left, right, width = eye(joint, [-10.0, 0.0, 10.0]).opening(0.5, 0.5)
    assert [left / PS, right / PS] == pytest.approx(CASE["open_at_every_skew_ps"], abs=0.01)
    # with no shift at all the eye is two_cursor's
    assert eye(joint, [0.0]).opening(0.5, 0.5)[2] / PS == pytest.approx(PDA["two_cursor"]["width_ps"], abs=0.01)


def test_swapped_sign_moves_the_other_edge():
    """The rr rise 8 ps early in place of late: no late rise, early rise 8 takes the right edge to 529.5."""
    crossings = copy.deepcopy(CASE["crossings_ps"])
    crossings["rr"][0] = [42.0, 42.0]
    joint = JointEdges(measurement(crossings), VICTIM, AGGRESSOR, 0.0, CASE["vref_v"])
    left, right, width = eye(joint, [-10.0]).opening(0.5, 0.5)
    assert (left / PS, right / PS, width / PS) == pytest.approx((75.0, 529.5, 454.5), abs=0.01)


def test_slicer_shift_adds_to_the_joint_shift():
    """A late rise of 20 ps from the slicers on top of the joint 8 takes f1's left zero to 78 ps."""
    joint = JointEdges(measurement(), VICTIM, AGGRESSOR, 0.0, CASE["vref_v"])
    left, right, width = eye(joint, [-10.0], EdgeShift(20 * PS, 0.0, 0.0, 0.0)).opening(0.5, 0.5)
    assert (left / PS, width / PS) == pytest.approx((78.0, 455.5), abs=0.01)
    left, right, width = eye(joint, [-10.0], EdgeShift(0.0, 0.0, 0.0, 3 * PS)).opening(0.5, 0.5)
    assert width / PS == pytest.approx(458.5, abs=0.01)      # early fall 3: f1's right zero 559.5, not the edge


def test_skew_not_measured_is_refused():
    joint = JointEdges(measurement(), VICTIM, AGGRESSOR, 0.0, CASE["vref_v"])
    with pytest.raises(ValueError, match="no joint-edge measurement"):
        joint.shift(LAUNCH + 5 * PS)


def test_patterns_need_every_pair_once():
    assert joint_events(CASE["victim_bits"], CASE["aggressor_bits"]) == {"rr": 4, "ff": 9, "rf": 19, "fr": 24}
    with pytest.raises(ValueError, match="no rf, fr edge"):
        joint_events(CASE["victim_bits"][:15], CASE["aggressor_bits"][:15])
    with pytest.raises(ValueError, match="two rr edges"):
        joint_events([0, 1, 0, 1] + CASE["victim_bits"][4:], [0, 1, 0, 1] + CASE["aggressor_bits"][4:])


# ---- the far end's skew range (aggressor_extra_skew_s), a stated input, on the model's example

def example(**keys):
    m = json.loads(EXAMPLE.read_text())
    m.update(keys)
    return m


def late_rise_at(m, index, shift):
    """The example with the rr rise `shift` later than linear at joint skew number `index`."""
    rows = copy.deepcopy(m["joint_rr_crossings_s"])
    rows[index] = [rows[index][0], rows[index][1] + shift]
    return dict(m, joint_rr_crossings_s=rows)


def test_skew_range_is_read():
    m = example()
    assert Model(load_measure(m)).skews == pytest.approx([-10 * PS, -5 * PS, 0.0, 5 * PS, 10 * PS])
    only = Model(load_measure(example(aggressor_extra_skew_s=[0.0, 0.0])))
    assert only.skews == [0.0] and only.worst_skew == 0.0
    assert only.skewed_width == pytest.approx(only.eye_width)
    part = Model(load_measure(example(aggressor_extra_skew_s=[-5e-12, 5e-12])))
    assert part.skews == pytest.approx([-5 * PS, 0.0, 5 * PS])


def test_skew_range_beyond_the_joint_skews_fails():
    with pytest.raises(ValueError, match="do not span the extra skew range"):
        Model(load_measure(example(aggressor_extra_skew_s=[-20e-12, 10e-12])))
    with pytest.raises(ValueError, match="do not span the extra skew range"):
        Model(load_measure(example(aggressor_extra_skew_s=[-7e-12, 10e-12])))


def test_worst_skew_in_both_orders():
    """A joint-edge shift big enough to set the eye's edge, at the first skew and then at the last:
    the worst skew follows it, and the eye open at every skew is no wider than either."""
    base = Model(load_measure(example()))
    for index, skew in ((0, -10 * PS), (4, 10 * PS)):
        model = Model(load_measure(late_rise_at(example(), index, 60 * PS)))
        assert model.worst_skew == pytest.approx(skew)
        assert model.eye_width < min(w for d, w in model.widths.items() if d != model.worst_skew)
        assert model.eye_width < base.eye_width - 20 * PS
        assert model.skewed_width <= model.eye_width + 1e-15


def test_slicer_shift_narrows_the_compared_eye():
    base = Model(load_measure(example()))
    late = Model(load_measure(example(slicer_shift_late_rise_s=60e-12, slicer_shift_late_fall_s=60e-12)))
    assert late.eye_width == pytest.approx(base.eye_width - 60 * PS, abs=1 * PS)
    assert late.linear_width == pytest.approx(base.linear_width)


def test_missing_or_garbled_joint_keys_fail():
    for key in ("joint_ff_crossings_s", "joint_skews_s", "slicer_shift_late_rise_s", "joint_window_s"):
        m = example()
        del m[key]
        with pytest.raises(ValueError, match=key):
            load_measure(m)
    with pytest.raises(ValueError, match="pair of finite numbers"):
        load_measure(example(joint_rr_crossings_s=[[1e-10]] * 5))
    with pytest.raises(ValueError, match="bits"):
        load_measure(example(joint_victim_bits=[2] * 30))
    with pytest.raises(ValueError, match="must not be negative"):
        load_measure(example(slicer_shift_early_fall_s=-1e-12))
