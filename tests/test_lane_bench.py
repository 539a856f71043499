"""Own tests of the lane bench's glue (benches/lane.py): patterns, stimulus, crossings, eye, netlist swap.

They run no circuit; the lane itself is judged by `signoff run` (benches `model` and `lane`)."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402


def test_prbs7_is_maximal_length():
    bits = lane.prbs7(254)
    assert bits[:127] == bits[127:]                      # period 127
    assert sum(bits[:127]) == 64                         # 64 ones, 63 zeros
    words = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words   # every nonzero 7-bit state once


def test_aggressor_pattern_differs_from_victim():
    assert lane.prbs9(127) != lane.prbs7(127)
    assert lane.prbs9(1022)[:511] == lane.prbs9(1022)[511:]


def test_pwl_times_rise_strictly():
    text = lane.pwl("t", "n", lane.prbs7(300), 1.8)
    numbers = [float(x) for x in text.split("pwl(")[1].rstrip(")\n").split()]
    times = numbers[0::2]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_crossings_interpolate():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(-1, 1, 11)
    assert np.allclose(lane.crossings(t, v, 0.0, +1), [0.5e-9])
    assert len(lane.crossings(t, v, 0.0, -1)) == 0


def test_eye_width_of_known_jitter():
    # bit boundaries at T0 + k UI, each shifted by +-20 ps: crossings spread 40 ps, eye 460 ps
    rng = np.random.default_rng(7)
    bits = lane.prbs7(200)
    t = np.arange(0, 100e-9, 1e-12)
    v = np.zeros_like(t)
    for k in range(1, 199):
        edge = lane.T0 + k * lane.UI + rng.choice([-20e-12, 20e-12])
        v[t >= edge] = bits[k]
    width, _, _ = lane.eye(t, v, np.full_like(t, 0.5), 5e-9)
    assert abs(width - (lane.UI - 40e-12) / lane.UI) < 0.01


def test_without_drops_named_subcircuits_only():
    text = ".subckt a x y\nr1 x y 1\n.ends a\n.subckt b x y\nr1 x y 2\n.ends b\n"
    assert lane.without(text, {"a"}) == ".subckt b x y\nr1 x y 2\n.ends b\n"


def test_lane_netlist_documents_odd_first_order():
    text = (ROOT / "spice/lane.spice").read_text()
    assert "xde   qe ck  clk4b q1 q3 q5 q7" in text     # even bits on odd outputs, loaded on clk4b
    assert "xdo   qo ckb clk250_lane q0 q2 q4 q6" in text
