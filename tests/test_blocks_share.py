"""Own tests of the block measurements' sharing between benches of one signoff run (benches/blocks.py,
measure_blocks): a stand-in measurement, no circuit."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402


class FakeRun:
    def __init__(self, run, bench, corner="tt"):
        self.corner = corner
        self.folder = run / "spec" / bench / corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = run / f"header_{corner}.spice"
        self.cells = self.folder / "cells.spice"
        self.header.write_text(f"* {corner}\n.lib {corner}\n")
        self.cells.write_text(f"* The cells of bench {bench}\n.subckt a x\n.ends\n")


@pytest.fixture
def measured(monkeypatch):
    calls = []

    def here(run):
        calls.append(run.folder)
        print("clock_cpu_s = 12.5")
        print("ck_phase_code0_ps = 51.62")
        print("# a remark")
        return {"corner": run.corner, "line": [1.0, 2.5]}

    monkeypatch.setattr(blocks, "measure_blocks_here", here)
    return calls


def test_second_bench_takes_the_first_ones(tmp_path, measured, capsys):
    first = blocks.measure_blocks(FakeRun(tmp_path, "lane"))
    out = capsys.readouterr().out
    assert "clock_cpu_s = 12.5" in out and "blocks_shared = 0" in out
    second = blocks.measure_blocks(FakeRun(tmp_path, "model"))
    out = capsys.readouterr().out
    assert second == first and len(measured) == 1
    assert "blocks_shared = 1" in out and "ck_phase_code0_ps = 51.62" in out and "# a remark" in out
    assert "clock_cpu_s" not in out                 # the other bench's CPU is not reprinted


def test_other_corner_or_netlist_measures_again(tmp_path, measured):
    blocks.measure_blocks(FakeRun(tmp_path, "lane", "tt"))
    blocks.measure_blocks(FakeRun(tmp_path, "model", "ss"))
    changed = FakeRun(tmp_path, "model", "tt")
    changed.cells.write_text("* The cells of bench model\n.subckt a x y\n.ends\n")
    blocks.measure_blocks(changed)
    assert len(measured) == 3


def test_stale_lock_measures_here(tmp_path, measured, capsys):
    run = FakeRun(tmp_path, "model")
    folder = blocks.shared_folder(run)
    folder.mkdir(parents=True)
    dead = os.fork()
    if dead == 0:
        os._exit(0)
    os.waitpid(dead, 0)
    (folder / f"tt-{blocks.inputs_digest(run)}.lock").write_text(str(dead))
    blocks.measure_blocks(run)
    assert len(measured) == 1 and "blocks_shared = 0" in capsys.readouterr().out


def test_failed_measurement_leaves_no_lock(tmp_path, monkeypatch):
    def fails(run):
        raise blocks.SimulationFailed("no")

    monkeypatch.setattr(blocks, "measure_blocks_here", fails)
    run = FakeRun(tmp_path, "lane")
    with pytest.raises(blocks.SimulationFailed):
        blocks.measure_blocks(run)
    assert not list(blocks.shared_folder(run).glob("*.lock")) and not list(blocks.shared_folder(run).glob("*.json"))


def test_blocks_shared_folder_spans_runs(tmp_path, measured, monkeypatch):
    monkeypatch.setenv("BLOCKS_SHARED", str(tmp_path / "shared"))
    blocks.measure_blocks(FakeRun(tmp_path / "lane", "lane"))
    blocks.measure_blocks(FakeRun(tmp_path / "pair", "pair"))
    assert len(measured) == 1 and list((tmp_path / "shared").glob("tt-*.json"))
