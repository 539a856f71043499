#!/usr/bin/env python3
"""doc/lane-patterns.md from the runs of `make lane-patterns`.

    python3 benches/patterns.py FOLDER
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

PATTERN_FIGURES = ["prbs_bits", "prbs_errors", "eye_width_ui", "demux_shift_hold_min_ps", "dac_code", "pi_code",
                   "full_sim_cpu_s_per_ns", "bench_cpu_s"]


def record(folder):
    """doc/lane-patterns.md from the runs of `make lane-patterns` under FOLDER: one row a run folder
    (START-SEED), its figures from the bench's log, or the failure the bench reported."""
    rows = []
    for run in sorted(p for p in Path(folder).iterdir() if p.is_dir()):
        start, seed = run.name.split("-")
        logs = sorted(run.glob("spec/lane/*/command.log"))
        text = logs[0].read_text(errors="replace") if logs else ""
        corner = logs[0].parent.name if logs else "?"
        found = dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line and not line.startswith(" "))
        failed = [line.strip() for line in text.splitlines() if line.startswith("lane.py:")]
        if not logs:
            failed = ["no command.log: the bench did not run"]
        elif "bench_cpu_s" not in found and not failed:
            failed = ["the bench stopped before its last figure (see its command.log)"]
        rows.append((run.name, corner, start, seed, found, failed))
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    spice = subprocess.run(["git", "-C", str(ROOT), "status", "--short", "spice"], capture_output=True, text=True)
    tree = (f"Tree when recorded: commit {head.stdout.strip() or '?'}, "
            f"{len(spice.stdout.splitlines())} files under spice/ differing from it.")
    out = ["# Lane patterns at ss", "", tree, "",
           f"Written by `python3 benches/patterns.py {folder}` from the runs in that folder (`make",
           "lane-patterns`): the `lane` bench at one corner with other PRBS7 start states (LANE_PRBS7_START) and",
           "aggressor PRBS9 seeds (LANE_AGGRESSOR_SEED) than the bench's own (0x7F, 0x0AB), one run folder each.", "",
           "| run | corner | PRBS7 start | aggressor seed | " + " | ".join(PATTERN_FIGURES) + " | failure |",
           "|---" * (len(PATTERN_FIGURES) + 5) + "|"]
    for name, corner, start, seed, found, failed in rows:
        out.append(f"| {name} | {corner} | {start} | {seed} | " + " | ".join(found.get(k, "-") for k in PATTERN_FIGURES)
                   + f" | {'; '.join(failed) or 'none'} |")
    if not rows:
        out.append("| (no run folders found) |" + " |" * (len(PATTERN_FIGURES) + 4))
    print("\n".join(out))
    return 1 if not rows or any(failed for *_, failed in rows) else 0   # the record is written either way


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: benches/patterns.py FOLDER")
    sys.exit(record(sys.argv[1]))
