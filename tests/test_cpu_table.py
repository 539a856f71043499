"""benches/cpu_table.py: the CPU table of a make test run, on small made-up build folders."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_table  # noqa: E402


def build_folder(tmp_path, lane_time="300.0 20.0 100.0"):
    cpu = tmp_path / "cpu"
    cpu.mkdir()
    (cpu / "build.time").write_text("6.0 1.0 9.0\n")
    (cpu / "tests.time").write_text("50.0 10.0 90.0\n")
    (cpu / "ring.time").write_text("30.0 0.0 40.0\n")
    (cpu / "lane.time").write_text(lane_time + "\n")
    (cpu / "pair.time").write_text("Command exited with non-zero status 1\n100.0 0.0 70.0\n")
    runs = {"lane/spec/pi/tt": "bench_cpu_s = 100.0\n", "lane/spec/pi/tt_sample_1": "x = 1\nbench_cpu_s = 90.5\n",
            "lane/spec/flow/tt": "flow_cpu_min = 2.0\n",
            "lane/faults/mux_row_swap/run/spec/mux_select/ss": "bench_cpu_s = 4.5\n",
            "pair/spec/pair/tt": "bench_cpu_s = 60.0\n"}
    ring = tmp_path / "signoff/ring/spec/ring/ss"
    ring.mkdir(parents=True)
    (ring / "run.log").write_text("ring_dnl = 0.3\nring_cpu_s = 8.2230000000e+01\n")
    for where, text in runs.items():
        folder = tmp_path / "signoff" / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_known_sum_and_rest(tmp_path):
    rows, total, missing = cpu_table.table(build_folder(tmp_path))
    assert missing == []
    assert total == pytest.approx(7 + 60 + 30 + 320 + 100)
    got = {(c, i, p): v for c, i, p, v in rows}
    assert got[("lane", "flow", "tt")] == pytest.approx(120.0)          # minutes to seconds
    assert got[("lane", "fault mux_row_swap: mux_select", "ss")] == pytest.approx(4.5)
    rest = got[("lane", "rest (signoff, extraction, DRC, LVS, deck benches)", "")]
    assert rest == pytest.approx(320 - 100 - 90.5 - 120 - 4.5)
    assert got[("pair", "total (70 s wall)", "")] == pytest.approx(100.0)  # the last line of a failed run's file
    assert got[("ring", "ring", "ss")] == pytest.approx(82.23)                 # a deck bench's own line


def test_missing_or_garbled_part_is_incomplete(tmp_path, capsys):
    build = build_folder(tmp_path, lane_time="300.0 twenty 100.0")
    assert cpu_table.main(build) == 1
    assert "incomplete" in capsys.readouterr().out
    (build / "cpu" / "lane.time").unlink()
    assert cpu_table.table(build)[2] == ["build/cpu/lane.time"]


def test_run_without_cpu_is_incomplete(tmp_path):
    build = build_folder(tmp_path)
    (build / "signoff/lane/spec/pi/tt/command.log").write_text("dnl_lsb = 0.3\n")
    rows, _, missing = cpu_table.table(build)
    assert any("lane/pi/tt" in m for m in missing)
    assert ("lane", "pi", "tt", None) in rows


def test_markdown_sums_a_bench(tmp_path):
    rows, total, _ = cpu_table.table(build_folder(tmp_path))
    text = cpu_table.markdown(rows, total)
    assert "| lane | pi | 2 | 3.2 |" in text                      # (100 + 90.5) / 60
    assert "| lane | fault mux_row_swap | 1 | 0.1 |" in text
    assert text.splitlines()[-1] == f"| **sum** | | | **{total / 60:.1f}** |"
