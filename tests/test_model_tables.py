"""The model's entry and tables, on the hand-made example tests/cases/model_measure_example.json.

The tables' format is the one the logic bench's stand-in reads with $readmemh: a line a lane, lane 0
first, fixed-width lowercase hex (pd_late 32 digits, pass 16, centre 2, clkdly 3, dac_lock 2).
"""
import copy
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from model import Model, load_measure  # noqa: E402
from model.clocking import LSB, T  # noqa: E402
from model.lanes import LANES, lane_spreads, tables, write_tables  # noqa: E402

EXAMPLE = ROOT / "tests/cases/model_measure_example.json"
WIDTHS = {"pd_late.mem": 32, "pass.mem": 16, "centre.mem": 2, "clkdly.mem": 3, "dac_lock.mem": 2}


@pytest.fixture(scope="module")
def measure():
    return load_measure(EXAMPLE)


@pytest.fixture(scope="module")
def model(measure):
    return Model(measure)


def ideal_clocks(measure):
    """The example with ck on an exact LSB line and ckb half a period after it at every code."""
    m = copy.deepcopy(measure)
    m["ck_rise_phase_s"] = [(260e-12 + c * LSB) % T for c in m["pi_codes"]]
    m["ckb_rise_phase_s"] = [(260e-12 + c * LSB + T / 2) % T for c in m["pi_codes"]]
    return m


def test_codes_c_and_c_plus_32_repeat(measure):
    """Code c + 32 samples the instants of code c with the slicers swapped: same margins, same pass."""
    model = Model(ideal_clocks(measure))
    skews, _ = lane_spreads(model.line.mean_step())
    for skew in skews:
        passing, margins = model.pass_map(skew)
        assert np.allclose(margins[:32], margins[32:], atol=1e-15)
        assert list(passing[:32]) == list(passing[32:])
        assert 0 < passing.sum() < 64
    out, _ = tables(model)
    for line in out["pass.mem"]:
        value = int(line, 16)
        assert value >> 32 == value & 0xFFFFFFFF


def test_table_format(model, tmp_path):
    lanes = write_tables(model, tmp_path)
    assert len(lanes) == LANES
    for name, width in WIDTHS.items():
        lines = (tmp_path / name).read_text().split("\n")
        assert lines[-1] == "" and len(lines) == LANES + 1, name       # 16 lines, each ended
        for line in lines[:-1]:
            assert re.fullmatch(f"[0-9a-f]{{{width}}}", line), (name, line)
    late = [int(x, 16) for x in (tmp_path / "pd_late.mem").read_text().split()]
    assert late[0] == sum(int(b) << c for c, b in enumerate(model.line.late()))   # lane 0: the measured curve
    for value in late:                                                     # low codes 0, top code 1
        assert value & 1 == 0 and value >> 127 == 1
    passing, _ = model.pass_map()
    assert int((tmp_path / "pass.mem").read_text().split()[0], 16) == sum(int(b) << c for c, b in enumerate(passing))
    assert all(int(x, 16) < 32 for x in (tmp_path / "centre.mem").read_text().split())
    assert all(int(x, 16) < 1000 for x in (tmp_path / "clkdly.mem").read_text().split())
    locks = [int(x, 16) for x in (tmp_path / "dac_lock.mem").read_text().split()]
    assert locks[0] == model.line.lock_code() and all(0 < x < 127 for x in locks)


def test_lane_spreads_fixed_and_lane_zero_plain():
    skews, shifts = lane_spreads(3e-12)
    again, shifts_again = lane_spreads(3e-12)
    assert skews[0] == 0 and shifts[0] == 0
    assert np.array_equal(skews, again) and np.array_equal(shifts, shifts_again)
    assert np.all((skews >= 0) & (skews < T)) and np.all(np.abs(shifts) <= 8 * 3e-12)
    assert len(np.unique(np.round(skews[1:] / LSB))) > 8            # spread over the period


def test_clkdly_follows_code_zero(model, measure):
    out, _ = tables(model)
    ps = (model.ck(0) + measure["clk250_delay_s"]) % T * 1e12
    assert int(out["clkdly.mem"][0], 16) == int(round(ps)) % 1000


def test_centre_code_is_the_eye_centre(model):
    """Lane 0's centre code puts ck within a code of the eye centre, or ckb (swapped slicers)."""
    code = int(np.argmax(np.minimum(model.pass_map()[1][:32], model.pass_map()[1][32:])))
    assert code == model.centre_code()
    ck, ckb = model.phases(code)
    off = min(abs((p - model.eye_centre + 250e-12) % 500e-12 - 250e-12) for p in (ck, ckb))
    assert off <= LSB + model.duty


def test_entry_prints_figures_and_writes_tables(tmp_path):
    done = subprocess.run([sys.executable, "-m", "model", str(EXAMPLE), "--tables", str(tmp_path / "t")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    pattern = re.compile(r"model_[a-z0-9_]+ = -?[0-9.]+(e[-+][0-9]+)?")
    assert all(pattern.fullmatch(line) for line in lines), lines
    figures = dict(line.split(" = ") for line in lines)
    for name in ("model_eye_width_ui", "model_eye_centre_ps", "model_margin_ps", "model_centre_code",
                 "model_dac_lock_code", "model_dac_step_ps", "model_tbudget_left_ps", "model_vbudget_total_mv"):
        assert name in figures
    assert 0 < float(figures["model_eye_width_ui"]) < 1
    assert sorted(p.name for p in (tmp_path / "t").iterdir()) == sorted(WIDTHS)


def test_entry_fails_on_a_missing_key(tmp_path):
    m = json.loads(EXAMPLE.read_text())
    del m["clock_jitter_rms_s"]
    path = tmp_path / "measure.json"
    path.write_text(json.dumps(m))
    done = subprocess.run([sys.executable, "-m", "model", str(path), "--tables", str(tmp_path / "t")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "clock_jitter_rms_s" in done.stderr
    assert done.stdout == ""


def test_entry_fails_on_a_short_record(tmp_path):
    m = json.loads(EXAMPLE.read_text())
    for key in ("victim_zero_v", "victim_pulse_v", "aggressor_pulse_v"):
        m[key] = m[key][:30]                                  # ends mid-pulse
    path = tmp_path / "measure.json"
    path.write_text(json.dumps(m))
    done = subprocess.run([sys.executable, "-m", "model", str(path), "--tables", str(tmp_path / "t")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "too short" in done.stderr


def test_lane_api_at_a_code(model):
    """What lane.py reads at its trained code: the margin by the architecture's definition."""
    at = model.at_code(model.centre_code())
    assert at["margin_s"] == pytest.approx(min(at["ck_distance_s"], at["ckb_distance_s"]) - model.aperture)
    assert at["eye_width_ui"] == pytest.approx(model.eye_width / 500e-12)
