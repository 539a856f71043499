#!/usr/bin/env python3
"""logic: the sign-off bench of the receive logic (Icarus; no transistor corner bears on it).

Builds tb/rx_tb.sv around rtl/rx_top.sv and runs its cases on the model's tables:
  normal   training of 16 lanes (random divider start state a lane, lane 5's window straddling
           31/0, lane 12 with two equal windows), trained DAC codes (+-1) and PI codes (+-2 modulo
           32) against the model, lock and training time, payload after the word marker at every
           bit-slip 0..15, no DLL's lock lost; then a lane whose far end sends no marker: the
           alignment time-out
  pinlow   a DLL pinned at code 0, pinhigh  a DLL pinned at code 127: range failure codes
  nocode   a lane with no passing PI code and a lane stuck at 0: the no-passing-code failure
  locktmo  a lane whose DAC and line settle five times slower: its code hunts, never locks, and
           training ends in the lock time-out
  scantmo  a lane whose checker never gives a verdict: training ends in the scan time-out
  lockloss after training: a long run with noisy phase detectors on every lane (no loss of lock
           flagged), a 12-code step of one lane's T/2 crossing (its loss flagged and tracked, a
           4-code step on another not flagged), count clear, a lane's line beyond the DAC's range
           (loss at the rail, no range failure in service) and back
  replay   the transistor lane's recorded groups through retime and PRBS7 checker
  resetx   every output of rx_top for X or Z from reset to 128 word clocks after its release
Prints failures, checks, reset_unknowns and bench_cpu_s as `name = number`. Exits non-zero when a
build or a run does not complete or prints a line it does not understand.

    python3 benches/logic.py [--tables DIR] [--groups FILE] [--out DIR]
"""
import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import run_tb  # noqa: E402

TABLES = "tests/cases/model_tables_tt"        # the model's tables for the logic bench
GROUPS = "tests/cases/lane_groups_tt.txt"      # the transistor lane's recorded groups (case 5)
CASES = ["normal", "pinlow", "pinhigh", "nocode", "locktmo", "scantmo", "lockloss", "replay",
         "resetx"]


def cpu_s():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tables", default=TABLES)
    ap.add_argument("--groups", default=GROUPS)
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    out = Path(a.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    tables = (ROOT / a.tables).resolve()
    groups = (ROOT / a.groups).resolve()

    failures, checks, unknowns = 0, 0, None
    try:
        run_tb.check_tables(tables)
        if not groups.is_file():
            raise run_tb.RunError(f"replay: no record of lane groups at {groups}")
        vvp = run_tb.build(out)
        for case in CASES:
            extra = []
            if case == "replay":
                extra = [f"+groups={groups}"]
            t0 = cpu_s()
            res, figs = run_tb.run_case(vvp, out, case, tables, extra)
            if case == "resetx":
                if "reset_unknowns" not in figs:
                    raise run_tb.RunError("resetx printed no reset_unknowns")
                unknowns = figs["reset_unknowns"]
            elif not res:
                raise run_tb.RunError(f"case {case} made no check")
            for ok, name, detail in res:
                checks += 1
                if not ok:
                    failures += 1
                    print(f"# FAIL {name}: {detail}")
            print(f"# {case}: {sum(ok for ok, _, _ in res)} of {len(res)} checks pass, "
                  f"{cpu_s() - t0:.1f} CPU-s")
    except run_tb.RunError as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")
    print(f"bench_cpu_s = {cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
