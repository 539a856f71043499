"""The model in pair mode: 16 bits on 8 clock paths (model/lanes.py, pair_draw; python3 -m model --pair),
on the hand-made example tests/cases/model_measure_example.json and made-up seeds.

A path's two bits (lines 2p and 2p + 1 of every table) share its DLL code and clock-path skew, and
keep their own mismatch seed, slicer offsets and data skew, so their own PI code and deskew. The
single lane's draws do not move (tests/test_model_tables.py holds their own figures).
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from model import Model, load_measure  # noqa: E402
from model.clocking import T  # noqa: E402
from model.lanes import (LANES, PAIR_DRAWS, PATHS, Lane, draws, pair_draw, pair_draws, tables,  # noqa: E402
                         write_draws)

EXAMPLE = ROOT / "tests/cases/model_measure_example.json"
CODES = np.arange(64)
# the same made-up seeds as tests/test_model_tables.py: ck a sine of its own amplitude and phase, ckb
# the same with a duty error of its own
SEEDS = {s: 2e-12 * s * np.sin(2 * np.pi * (CODES + 3 * s) / 64) for s in range(1, 25)}
SEEDS = {s: (d - d.mean(), d - d.mean() + (s - 12) * 1e-12) for s, d in SEEDS.items()}


@pytest.fixture(scope="module")
def model():
    return Model(load_measure(EXAMPLE))


@pytest.fixture(scope="module")
def drawn(model):
    return pair_draws(model, SEEDS)


def test_sixteen_bits_on_eight_paths(drawn):
    assert PATHS * 2 == LANES
    for bits in drawn.values():
        assert len(bits) == 2 * PATHS


def test_a_paths_bits_share_its_clock_path(drawn):
    """Skew and line offset are the path's: one DLL code, one clock placement for both bits."""
    for bits in drawn.values():
        for p in range(PATHS):
            a, b = bits[2 * p], bits[2 * p + 1]
            assert a.skew == b.skew and a.shift == b.shift


def test_a_paths_bits_keep_their_own_seed_offsets_and_data_skew(model, drawn):
    lo, hi = model.m["aggressor_extra_skew_s"]
    for name, bits in drawn.items():
        seeds = [bit.seed for bit in bits if bit.seed]
        assert len(seeds) == len(set(seeds)), f"{name}: a seed twice in one draw"
        first = 1 if name == "draw1" else 0
        for p in range(first, PATHS):
            a, b = bits[2 * p], bits[2 * p + 1]
            assert a.seed != b.seed and a.offsets != b.offsets
            assert a.data_skew == 0.0 and lo <= b.data_skew <= hi


def test_measured_pair_is_nominal(model, drawn):
    """Path 0 of draw1 is the transistor pair: both bits on the nominal curves, no skew of any kind."""
    offset = model.m["slicer_offset_v"]
    for bit in drawn["draw1"][:2]:
        assert bit.seed == 0 and bit.skew == 0.0 and bit.shift == 0.0 and bit.data_skew == 0.0
        assert bit.offsets == (offset, offset)
        assert not bit.deviation.any() and not bit.deviation_b.any()


def test_tables_share_the_dll_lines_and_not_the_bits(model, drawn):
    """pd_late and dac_lock lines (the path's DLL) are equal within a path; pidev is each bit's own
    (its own mux, cml2cmos and divider), and so is clkdly, which holds its seed's deviation at code 0."""
    out, _ = tables(model, drawn["draw2"])
    for name in ("pd_late.mem", "dac_lock.mem"):
        lines = out[name]
        assert len(lines) == 2 * PATHS
        assert all(lines[2 * p] == lines[2 * p + 1] for p in range(PATHS)), name
    pidev = out["pidev.mem"]
    assert len(pidev) == 64 * 2 * PATHS
    assert any(pidev[128 * p:128 * p + 64] != pidev[128 * p + 64:128 * p + 128] for p in range(PATHS))


def test_data_skew_moves_the_clock_on_the_bits_grid(model):
    """A bit whose data come d later sees its path's clock d earlier on its own grid."""
    nominal = (np.zeros(64),) * 2
    offset = model.m["slicer_offset_v"]
    zero = Lane(0, nominal, 300e-12, 0.0, (offset, offset))
    late = Lane(0, nominal, 300e-12, 0.0, (offset, offset), data_skew=40e-12)
    for code in (0, 17, 45):
        for p0, p1 in zip(model.phases(code, zero), model.phases(code, late)):
            assert (p0 - p1) % T == pytest.approx(40e-12, abs=1e-18)


def test_pair_draw_is_repeatable_and_apart_from_the_lane_draws(model):
    one = pair_draw("draw2", SEEDS, model.line.mean_step(), 0.0, 1e-3, (-50e-12, 50e-12))
    two = pair_draw("draw2", SEEDS, model.line.mean_step(), 0.0, 1e-3, (-50e-12, 50e-12))
    assert [b.seed for b in one] == [b.seed for b in two]
    assert [b.skew for b in one] == [b.skew for b in two]
    with pytest.raises(ValueError):
        pair_draw("draw9", SEEDS, model.line.mean_step(), 0.0, 1e-3, (-50e-12, 50e-12))
    assert set(PAIR_DRAWS) == set(draws(model, SEEDS))


def test_too_few_seeds_is_an_error(model):
    few = {s: SEEDS[s] for s in range(1, 10)}
    with pytest.raises(ValueError):
        pair_draw("draw2", few, model.line.mean_step(), 0.0, 1e-3, (-50e-12, 50e-12))


def test_lane_tables_unchanged_by_the_pair_option(model, tmp_path):
    """write_draws without pair writes exactly what the single lane's draws write."""
    plain = write_draws(model, SEEDS, tmp_path / "plain")
    again = {name: tables(model, bits)[0] for name, bits in draws(model, SEEDS).items()}
    for name in plain:
        for table, lines in again[name].items():
            assert (tmp_path / "plain" / name / table).read_text() == "".join(line + "\n" for line in lines)


def test_entry_writes_pair_tables_and_figures(tmp_path):
    done = subprocess.run([sys.executable, "-m", "model", str(EXAMPLE), "--tables", str(tmp_path), "--pair"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    for name in PAIR_DRAWS:
        assert f"model_{name}_paths_without_lock" in figures
        assert f"model_{name}_data_skew_max_ps" in figures
        assert len((tmp_path / name / "dac_lock.mem").read_text().splitlines()) == 2 * PATHS
