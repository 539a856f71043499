"""Own tests of the pi bench's sweep reads (benches/pi.py) on small cases written here.

They run no circuit; the bench itself is judged by `signoff run` (benches `pi` and `pair_pi`)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import pi as P  # noqa: E402

T, LSB, PS = P.T, P.LSB, 1e-12
VDD = 1.8


def test_spacing_error_known_answer():
    ck = np.array([20e-9, 31.3e-9])
    assert P.spacing_error(ck, ck + T / 2 + 3 * PS) == pytest.approx([3 * PS, 3 * PS], abs=1e-18)
    assert P.spacing_error(ck[0], ck[0] + T / 2 - 2 * PS)[0] == pytest.approx(-2 * PS, abs=1e-18)


def test_spacing_error_same_for_the_ckb_rise_before_or_after():
    ck = 20e-9
    after = P.spacing_error(ck, ck + T / 2 + 4 * PS)[0]
    before = P.spacing_error(ck, ck - T / 2 + 4 * PS)[0]     # the ckb rise a period earlier
    assert after == pytest.approx(before, abs=1e-18) == pytest.approx(4 * PS, abs=1e-18)


def test_spacing_error_refuses_garbled_pairs():
    with pytest.raises(ValueError):
        P.spacing_error([20e-9, 21e-9], [20.5e-9])           # a ckb rise missing
    with pytest.raises(ValueError):
        P.spacing_error([20e-9], [np.nan])
    with pytest.raises(ValueError):
        P.spacing_error([20e-9], [21.6e-9])                  # not next to its ck rise


def record(c1, phase0=300e-12, spacing=3 * PS, move=40 * PS):
    """A sweep record: ck and ckb sines with code FIRST + j's phase (j LSB after phase0) from change j,
    each change first moving ck by `move` that decays with 0.2 ns; ckb rises T/2 + spacing after ck."""
    change = [c1 + x for x in P.SCHEDULE.offsets()[1:]]
    t = np.arange(0.0, change[-1] + 0.2e-9, 1e-12)
    j = np.searchsorted(change, t, side="right")              # codes in force: j after change j
    since = t - np.where(j > 0, np.array([0.0] + change)[j], 0.0)
    phase = phase0 + j * LSB + np.where(j > 0, move * np.exp(-since / 0.2e-9), 0.0)
    ck = VDD / 2 * (1 + np.sin(2 * np.pi * (t - phase) / T))
    ckb = VDD / 2 * (1 + np.sin(2 * np.pi * (t - phase - T / 2 - spacing) / T))
    return t, ck, ckb


def c1_for(phase0):
    """The first change placed as the bench places it: code FIRST + 1's rise READ_AT after it."""
    c1 = phase0 + LSB - P.READ_AT
    return c1 + T * np.ceil((P.CHANGE_MIN - c1) / T)


def test_schedule_holds_long_codes_a_period_longer_and_keeps_each_read_in_place():
    sched = P.SCHEDULE
    off = sched.offsets()
    for j in range(1, 64):
        code = (P.FIRST + j) % 64
        hold = off[j + 1] - off[j]
        assert hold == pytest.approx(P.LONG_HOLD if code in P.LONG else P.HOLD)
        assert sched.read_delay(code) + (P.HOLD - P.READ_AT) <= hold + 1e-18    # the read's window inside
        assert (sched.read_delay(code) - P.READ_AT) == pytest.approx(T if code % 2 == 0 else 0.0)
    assert all(c in P.LONG for c in range(0, 64, 2))


def test_read_sweep_reads_each_code_in_place_and_ckb_at_the_long_codes():
    c1 = c1_for(300e-12)
    t, ck, ckb = record(c1)
    read, delay, pairs = P.read_sweep(t, ck, ckb, VDD, c1, "test")
    assert len(read) == 64 and len(delay) == 63
    expect = [P.SCHEDULE.read_delay((P.FIRST + j) % 64) for j in range(1, 64)]
    assert np.allclose(delay, expect, atol=0.01e-12)
    phases = (read - 300e-12 - np.arange(64) * LSB + T / 2) % T - T / 2
    assert np.max(np.abs(phases)) < 0.01e-12                # the 40 ps move has decayed by READ_AT
    assert sorted(pairs) == [j for j in range(1, 64) if (P.FIRST + j) % 64 in P.LONG]
    for j, (early, late, b) in pairs.items():
        assert late - early == pytest.approx(T, abs=0.01e-12) and late - b == pytest.approx(T / 2 - 3 * PS, abs=0.01e-12)
        assert read[j] == (late if (P.FIRST + j) % 2 == 0 else early)
    worst, mean, each = P.spacing_figures(pairs)
    assert worst == pytest.approx(3.0, abs=0.01) and mean == pytest.approx(3.0, abs=0.01)
    assert set(each) == set(P.LONG) - {P.FIRST}


def test_read_sweep_fails_when_the_rises_miss_their_windows():
    c1 = c1_for(300e-12)
    t, ck, ckb = record(c1)
    with pytest.raises(P.D.SimulationFailed):
        P.read_sweep(t, ck, ckb, VDD, c1 + 0.6e-9, "test")   # rises 0.6 ns early for the changes given
    with pytest.raises(P.D.SimulationFailed):
        P.read_sweep(t, ck, ckb, VDD, c1 - 0.3e-9, "test")   # 0.3 ns late: past the next change
    P.read_sweep(t, ck, ckb, VDD, c1 + 0.125e-9, "test")     # a step of 8 LSB early is still read


def test_read_sweep_takes_the_ckb_rise_next_to_the_read_ck_rise():
    c1 = c1_for(300e-12)
    t, ck, ckb = record(c1, spacing=-40 * PS)
    _, _, pairs = P.read_sweep(t, ck, ckb, VDD, c1, "test")
    worst, mean, _ = P.spacing_figures(pairs)
    assert worst == pytest.approx(40.0, abs=0.01) and mean == pytest.approx(-40.0, abs=0.01)
