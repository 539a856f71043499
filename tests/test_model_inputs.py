"""The bench's side of the model's new inputs (benches/blocks.py): the lane's data path as the
crossing-shift deck takes it from spice/lane.spice, and the slicers' crossing shifts from two
records. They run no circuit."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import deck  # noqa: E402

PS = 1e-12


def test_data_path_is_the_lanes_own():
    text = blocks.data_path((ROOT / "spice/lane.spice").read_text())
    lines = text.splitlines()
    assert lines[0] == ".subckt lane_data pad vref ck ckb vdd vss" and lines[-1] == ".ends lane_data"
    names = {line.split()[0] for line in lines[1:-1]}
    assert {"xpad", "xse", "xso"} <= names
    assert not names & {"xde", "xdo", "xdiv", "xline", "xmux", "xc2c"}
    # the slicer outputs went to the demuxes: loaded; qeb and qob went nowhere
    assert {"cload_qe", "cload_qo"} <= names and "cload_qeb" not in names


LANE = """.subckt lane pad ckpad_p ckpad_n vref b0 s0 rstb
+ q0 clk250_lane late vdd vss
xline ckpad_p ckpad_n b0 n0 late vdd vss lane_line
xpad  pad din vdd vss rx_pad
xvm   vref vrefm vdd vss vref_match
xse   din vrefm ck  qe qeb vdd vss slicer
xso   din vrefm ckb qo qob vdd vss slicer
xde   qe ck  clk4b q0 vdd vss demux14
.ends lane
"""


def test_data_path_follows_a_new_leaf():
    """A leaf between vref and the slicers (here a made-up vref_match) comes along."""
    lines = blocks.data_path(LANE).splitlines()
    assert "xvm vref vrefm vdd vss vref_match" in lines
    assert "xse din vrefm ck qe qeb vdd vss slicer" in lines
    assert not [line for line in lines if "demux14" in line or "lane_line" in line]


def test_data_path_without_din_fails():
    with pytest.raises(deck.SimulationFailed):
        blocks.data_path(LANE.replace("din", "dout"))


def square(t, edges_rise, edges_fall):
    v = np.zeros_like(t)
    for r, f in zip(edges_rise, edges_fall):
        v += (t >= r) & (t < f)
    return v


def test_crossing_shifts_of_known_records():
    t = np.arange(0, 40e-9, 0.5 * PS)
    rises = np.arange(12) * 3e-9 + 1e-9
    falls = rises + 1.5e-9
    unclocked = square(t, rises, falls)
    late = rises + np.where(np.arange(12) % 2, 5 * PS, 2 * PS)          # rises 2 or 5 ps late
    early = falls - 3 * PS                                               # falls 3 ps early
    out = blocks.shifts_of(t, square(t, late, early), unclocked, 0.5)
    assert out["slicer_shift_late_rise_s"] / PS == pytest.approx(5, abs=0.6)
    assert out["slicer_shift_early_rise_s"] == 0.0
    assert out["slicer_shift_early_fall_s"] / PS == pytest.approx(3, abs=0.6)
    assert out["slicer_shift_late_fall_s"] == 0.0
    # the records the other way round: the signs swap
    back = blocks.shifts_of(t, unclocked, square(t, late, early), 0.5)
    assert back["slicer_shift_early_rise_s"] / PS == pytest.approx(5, abs=0.6)
    assert back["slicer_shift_late_fall_s"] / PS == pytest.approx(3, abs=0.6)


def test_crossing_shifts_need_twins():
    t = np.arange(0, 40e-9, 0.5 * PS)
    rises = np.arange(12) * 3e-9 + 1e-9
    unclocked = square(t, rises, rises + 1.5e-9)
    with pytest.raises(deck.SimulationFailed, match="no unclocked twin"):
        blocks.shifts_of(t, square(t, rises + 300 * PS, rises + 1.5e-9), unclocked, 0.5)
    with pytest.raises(deck.SimulationFailed, match="too few"):
        blocks.shifts_of(t[t < 10e-9], unclocked[t < 10e-9], unclocked[t < 10e-9], 0.5)
