#!/usr/bin/env python3
"""doc/crossed-lane.md from the runs of `make crossed-lane`.

    python3 benches/crossed_lane.py FOLDER
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the crossings `make crossed-lane` runs: run folder, process, supply, temperature, passives
CROSSINGS = [("ss_cold_lv", "ss", "1.71 V", "-40 °C", "high"),
             ("ff_hot_lv", "ff", "1.71 V", "105 °C", "low")]
BLOCK_FIGURES = ["slicer_clkq_10mv_ps", "slicer_clkq_worst_ps", "slicer_aperture_ps", "slicer_offset_pad_e_mv",
                 "slicer_offset_pad_o_mv", "slicer_kickback_mv", "slicer_kick_other_diff_mv", "clk250_delay_ps"]
LANE_FIGURES = ["model_eye_width_ui", "dac_code", "pi_code", "prbs_bits", "prbs_errors", "eye_width_ui",
                "demux_shift_hold_min_ps", "model_eye_error_pct", "bench_cpu_s"]


def read(run):
    """The figures of one run folder's command.log, and its failure lines (none: it ran to its end)."""
    logs = sorted(run.glob("spec/lane/*/command.log"))
    text = logs[0].read_text(errors="replace") if logs else ""
    found = dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line and not line.startswith((" ", "#")))
    failed = [line.strip() for line in text.splitlines() if line.startswith("lane.py:")]
    if not logs:
        failed = ["no command.log: the bench did not run"]
    elif "bench_cpu_s" not in found and not failed:
        failed = ["the bench stopped before its last figure (see its command.log)"]
    elif "prbs_errors" not in found and not failed:
        failed = ["no lane figures (see its command.log)"]
    return found, failed


def table(names, rows):
    out = ["| crossing | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    out += [f"| {name} | " + " | ".join(found.get(k, "-") for k in names) + " |" for name, found, _ in rows]
    return out


def record(folder):
    rows = [(name, *read(Path(folder) / name)) for name, *_ in CROSSINGS]
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    spice = subprocess.run(["git", "-C", str(ROOT), "status", "--short", "spice", "benches"], capture_output=True, text=True)
    out = ["# Lane at the crossed corners", "",
           "The `lane` bench (blocks measured at the crossing, the model, training of 16 lanes in the logic, then",
           "the whole transistor lane with PRBS7 and the aggressor at lane 0's trained codes) at the two",
           "crossings of process, supply and temperature where it once stopped (design review R11): the locked",
           "corner's process and passives, supply and temperature set by `signoff sim --at`.", "",
           "| crossing | process | supply | temperature | passives |", "|---|---|---|---|---|"]
    out += [f"| {name} | {process} | {vdd} | {temp} | {rc} |" for name, process, vdd, temp, rc in CROSSINGS]
    out += ["", "## Blocks at the crossing (the bench's block stage)", ""] + table(BLOCK_FIGURES, rows)
    out += ["", "## Model, training and the whole lane", ""] + table(LANE_FIGURES, rows)
    out += ["", "## Failures", ""]
    out += [f"- {name}: {'; '.join(failed) or 'none (ran to its end)'}" for name, _, failed in rows]
    out += ["", f"Tree when recorded: commit {head.stdout.strip() or '?'}, "
                f"{len(spice.stdout.splitlines())} files under spice/ and benches/ differing from it.",
            f"Written by `python3 benches/crossed_lane.py {folder}` from the runs of `make crossed-lane`, one run",
            "folder a crossing (each run's figures in its spec/lane/*/command.log)."]
    print("\n".join(out))
    return 1 if any(failed for *_, failed in rows) else 0   # the record is written either way


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: benches/crossed_lane.py FOLDER")
    sys.exit(record(sys.argv[1]))
