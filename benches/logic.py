#!/usr/bin/env python3
"""logic: the sign-off bench of the receive logic (Icarus; no transistor corner bears on it).

Builds tb/rx_tb.sv around rx_top (rtl/sources.f: 17 lanes, 16 and the spare) and runs its cases on
the model's first lane draw (DIR/draw1), each lane with its own PI phase deviation and pass map (the
spare reads lane 0's rows):
  normal    training of 17 lanes (random divider start state a lane, lane 5's window straddling
            31/0, lane 12 with two equal windows), trained DAC codes (+-1) and PI codes (+-2 modulo
            32) against the model, lock and training time, payload after the word marker at every
            bit-slip 0..15, one lane realigned alone under traffic, no DLL's lock lost; then a lane
            whose far end sends no marker: the alignment time-out
  pinlow    a DLL pinned at code 0, pinhigh  a DLL pinned at code 127: range failure codes
  nocode    a lane stuck at 0 taken out (stuck, code 9, in REPAIR) and a lane with no passing PI
            code: the second failure ends training in the no-passing-code failure
  zeroscan  repair off, a lane whose data sticks at 0 once the scan starts (after the clear step's
            stuck check): its all-zero words are errors, so it ends training without a passing code
  locktmo   a lane whose DAC and line settle five times slower: its code hunts, never locks, and
            training ends in the lock time-out
  scantmo   a lane whose checker never gives a verdict: training ends in the scan time-out
  lockloss  after training: a long run with noisy phase detectors on every lane (no loss of lock
            flagged), a 12-code step of one lane's T/2 crossing (its loss flagged and tracked, a
            4-code step on another not flagged), count clear, a lane's line beyond the DAC's range
            (loss at the rail, no range failure in service) and back
  retrain   a range failure, the line repaired and a retrain (trains), then a retrain after DONE
            (the scan waits until every DLL has locked again)
  freeze    freeze inside the scan with judgements in the checker's pipeline: training succeeds
  scanloss  a loss of lock inside the scan: training ends in the loss-of-lock failure code
  lanetrain one lane retrained alone while the other fifteen carry traffic, every word compared
  replay    the transistor lane's recorded groups through retime and PRBS7 checker
  resetx    every output of rx_top for X or Z from reset to 384 word clocks after its release
  repair_a, repair_b  each of the 17 lanes failed in turn (stuck, DLL range at code 0 and 127, no
            passing code, errors at the trained code, round in that order; lanes 0-8 and 9-16): the
            spare mapped in, REPAIR read, every output position's words compared through the map;
            then (repair_b) two lanes failing at one clock: the second failure ends training in its
            code
(pinlow, pinhigh and retrain with repair off, CTRL bit 6), trains on the second and third draws (case
train: training, codes against the model's, payload), and in the pair setting (rx_top's
BITS_PER_PATH = 2, 18 bit-lanes on 9 clock paths) on the pair tables' first draw (PAIR_TABLES):
  pair_train  training, codes, payload
  pairbit   bit 6 and then bit 7 retrained alone under the partner's traffic: path 3's DLL not restarted
  pairrange path 4's DLL pinned at code 0: both bits answer; repair off: failure code 1 on bit 8;
            repair: the spare pair mapped in, words compared
  pair_resetx  the reset-X run in the pair setting
reset_unknowns is the sum over both settings' reset-X runs. The runs go BENCH_JOBS at a time (deck.py; one thread each);
each run's CPU time is its own rusage.
Every draw's tables are checked first (files, lines, digits, range). Prints failures, checks,
reset_unknowns and bench_cpu_s as `name = number`, and each draw's training and lock time. Exits
non-zero when a table is missing or wrong, or a build or a run does not complete or prints a line
it does not understand.

    python3 benches/logic.py [--tables DIR] [--groups FILE] [--out DIR]
"""
import argparse
import concurrent.futures
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import run_tb  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import deck as D  # noqa: E402  (BENCH_JOBS)

TABLES = "tests/cases/model_tables_tt"        # the model's tables: three lane draws
PAIR_TABLES = "tests/cases/model_tables_tt_pair"   # ... of the pair: 8 clock paths of two bits
GROUPS = "tests/cases/lane_groups_tt.txt"      # the transistor lane's recorded groups (replay)
DRAWS = ["draw1", "draw2", "draw3"]
CASES = ["normal", "pinlow", "pinhigh", "nocode", "zeroscan", "locktmo", "scantmo", "lockloss", "retrain",
         "freeze", "scanloss", "lanetrain", "replay", "resetx"]
# the repair case in two runs, lanes 0-8 and 9-16 (seventeen trainings)
REPAIR_RUNS = [("repair_a", ["+rep_to=9", "+second=0"]), ("repair_b", ["+rep_from=9"])]
JOBS = D.JOBS                                 # runs at a time (BENCH_JOBS, deck.py)
PAIR_CASES = [("pair_train", "train"), ("pairbit", "pairbit"), ("pairrange", "pairrange"),
              ("pair_resetx", "resetx")]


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
    pair_tables = (ROOT / PAIR_TABLES).resolve()
    groups = (ROOT / a.groups).resolve()

    failures, checks, unknowns, draw_figs = 0, 0, None, {}
    try:
        for d in DRAWS:
            run_tb.check_tables(tables / d)
        run_tb.check_tables(pair_tables / "draw1")
        if not groups.is_file():
            raise run_tb.RunError(f"replay: no record of lane groups at {groups}")
        vvp = run_tb.build(out)
        vvp_pair = run_tb.build(out, bpp=2)
        runs = [(case, case, "draw1", [], vvp, tables) for case in CASES] + \
               [(tag, "repair", "draw1", extra, vvp, tables) for tag, extra in REPAIR_RUNS] + \
               [(f"train_{d}", "train", d, [f"+seed={n + 1}"], vvp, tables) for n, d in enumerate(DRAWS)
                if d != "draw1"] + \
               [(tag, case, "draw1", [], vvp_pair, pair_tables) for tag, case in PAIR_CASES]
        def one(run):
            tag, case, draw, extra, build, tabs = run
            if case == "replay":
                extra = extra + [f"+groups={groups}"]
            return run_tb.run_case_cpu(build, out, case, tabs / draw, extra, tag=tag)
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            results = list(pool.map(one, runs))
        for (tag, case, draw, extra, build, tabs), (res, figs, run_cpu) in zip(runs, results):
            if case == "resetx":
                if "reset_unknowns" not in figs:
                    raise run_tb.RunError(f"{tag} printed no reset_unknowns")
                unknowns = (unknowns or 0) + figs["reset_unknowns"]
            elif not res:
                raise run_tb.RunError(f"case {tag} made no check")
            if case in ("normal", "train"):
                for k in ("train_word_clocks", "lock_word_clocks"):
                    if k not in figs:
                        raise run_tb.RunError(f"case {tag} printed no {k}")
                    draw_figs[f"{k}_{draw}" if tabs == tables else f"{k}_pair_{draw}"] = figs[k]
            for ok, name, detail in res:
                checks += 1
                if not ok:
                    failures += 1
                    print(f"# FAIL {tag}/{name}: {detail}")
            print(f"# {tag} ({draw}): {sum(ok for ok, _, _ in res)} of {len(res)} checks pass, "
                  f"{run_cpu:.1f} CPU-s")
    except run_tb.RunError as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")
    for k, v in draw_figs.items():
        print(f"{k} = {v}")
    print(f"bench_cpu_s = {cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
