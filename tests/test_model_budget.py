"""The model's budget arithmetic, clock curves and sampling-phase margin, on numbers worked by hand."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from model import budget  # noqa: E402
from model.clocking import LSB, T, DelayLine, PhaseCurve, duty_error  # noqa: E402
from model.margin import UI, edge_distance, eye_from_crossings, sampling_margin  # noqa: E402

PS, MV = 1e-12, 1e-3


def test_voltage_budget_sums_its_terms():
    vb = budget.voltage_budget(offset=-1 * MV, offset_sigma=4 * MV, kickback=24 * MV, sensitivity=10 * MV)
    assert vb["offset"] == pytest.approx(13 * MV)            # |offset| + 3 sigma
    assert vb["total"] == pytest.approx(47 * MV)


def test_timing_budget_rows():
    # eye 400 ps at vref, 390 ps at the band; aperture 25; INL 1.5 LSB; DLL 7; duty 8; jitter 1.5 rms
    tb = budget.timing_budget(400 * PS, 390 * PS, 25 * PS, LSB, 1.5 * LSB, 7 * PS, 8 * PS, 1.5 * PS)
    assert tb["offset_time"] == pytest.approx(5 * PS)
    assert tb["pi"] == pytest.approx(31.25 * PS)             # 7.8125 + 23.4375
    assert tb["jitter"] == pytest.approx(21 * PS)            # 14 sigma
    assert tb["total"] == pytest.approx((25 + 5 + 31.25 + 7 + 8 + 21) * PS)
    assert tb["left"] == pytest.approx((200 - 97.25) * PS)
    assert budget.unheld_terms(7 * PS, 1.5 * PS, 0.5 * LSB) == pytest.approx((7 + 21 + 7.8125) * PS)


def test_delay_line_lock_step_and_detector():
    line = DelayLine([0, 127], [300 * PS, 710 * PS], pd_offset=0.0)
    step = 410 / 127                                          # 3.228 ps a code
    assert line.lock_code() == 62                             # 500.16 ps against 496.93 at 61
    assert line.step_at(62) / PS == pytest.approx(step)
    late = line.late()
    assert late[:62].sum() == 0 and late[62:].all()           # walk-up meets its first 1 at 62
    assert line.lock_found() == 1
    offset = DelayLine([0, 127], [300 * PS, 710 * PS], pd_offset=2 * PS)
    assert int(offset.late().argmax()) == 63                  # late only above 502 ps (503.39 at 63)
    assert offset.lock_code() == 63                           # nearest 502 ps: 503.39 against 500.16
    assert offset.residual() / PS == pytest.approx(2 + step)


def test_delay_line_range_failures():
    high = DelayLine([0, 127], [520 * PS, 800 * PS], 0.0)     # above T/2 at code 0: late from the start
    low = DelayLine([0, 127], [200 * PS, 480 * PS], 0.0)      # never reaches T/2
    assert high.lock_found() == 0 and high.lock_code() == 0
    assert low.lock_found() == 0 and low.lock_code() == 127
    with pytest.raises(ValueError):
        DelayLine([0, 64], [300 * PS, 500 * PS], 0.0)          # code 127 not measured
    with pytest.raises(ValueError):
        DelayLine([0, 64, 127], [300 * PS, float("nan"), 700 * PS], 0.0)


def test_delay_line_interpolates_between_measured_codes():
    line = DelayLine([0, 16, 127], [300 * PS, 340 * PS, 700 * PS], 0.0, shift=5 * PS)
    assert line.delay[8] / PS == pytest.approx(325)           # halfway 300..340, plus the shift
    assert line.step_at(127) / PS == pytest.approx(360 / 111)


def test_phase_curve_wraps_and_interpolates():
    codes = [0, 16, 32, 48]
    phases = [(900 + c * 15.625) % 1000 * PS for c in codes]      # wraps past T between codes 0 and 16
    ck = PhaseCurve(codes, phases, "ck")
    assert ck(8) % T / PS == pytest.approx((900 + 125) % 1000)
    assert ck(56) % T / PS == pytest.approx((900 + 875) % 1000)   # between code 48 and code 64 = 0 + T
    assert ck(64) - ck(0) == pytest.approx(T)
    assert ck.inl() == pytest.approx(0, abs=1e-18)
    bent = PhaseCurve(codes, [phases[0], phases[1] + 3 * PS, phases[2], phases[3]], "ck")
    assert bent.inl() / PS == pytest.approx(2.25)                 # 3 ps less their mean 0.75
    with pytest.raises(ValueError):
        PhaseCurve([0, 32], [100 * PS, 100 * PS], "ck")           # no advance over the period


def test_duty_error():
    codes = [0, 16, 32, 48]
    ck = PhaseCurve(codes, [100 * PS, 350 * PS, 600 * PS, 850 * PS], "ck")
    ckb = PhaseCurve(codes, [606 * PS, 847 * PS, 100 * PS, 350 * PS], "ckb")   # +6, -3, 0, 0 ps
    assert duty_error(ck, ckb) / PS == pytest.approx(6)


def test_sampling_margin_definition():
    left, width = 100 * PS, 300 * PS                  # eye from 100 to 400 ps (mod UI)
    assert edge_distance(left, width, 250 * PS) / PS == pytest.approx(150)
    assert edge_distance(left, width, 130 * PS) / PS == pytest.approx(30)
    assert edge_distance(left, width, 1130 * PS) / PS == pytest.approx(30)     # folded into one UI
    assert edge_distance(left, width, 420 * PS) / PS == pytest.approx(-20)     # outside: negative
    assert edge_distance(left, width, 90 * PS) / PS == pytest.approx(-10)
    # worst of the two slicers, less the aperture
    assert sampling_margin(left, width, 250 * PS, 130 * PS, 25 * PS) / PS == pytest.approx(5)
    assert sampling_margin(left, width, 250 * PS, 420 * PS, 25 * PS) / PS == pytest.approx(-45)


def test_eye_from_crossings_like_the_lane():
    # crossings at phases 40..60 ps (one of them a UI later, one at 1045 ps): eye from 60, 480 ps wide
    times = np.array([40, 50, 60, 545, 1045]) * PS + 1e-9
    left, width = eye_from_crossings(times, 1e-9)
    assert left / PS == pytest.approx(60)
    assert width / PS == pytest.approx(480)
    # across the fold of the UI: crossings at 490..510 ps
    left, width = eye_from_crossings(np.array([490, 495, 505, 510]) * PS, 0.0)
    assert left / PS == pytest.approx(10) and width / PS == pytest.approx(480)
    assert UI == 500 * PS
