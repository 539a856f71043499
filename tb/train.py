#!/usr/bin/env python3
"""Train 16 lanes on the model's tables with the real logic (rx_top in Icarus).

    python3 tb/train.py --tables DIR/drawN [--out DIR] [--pair]

rx_top carries its spare (the stand-in reads the table's first rows again) and trains it with the
others. --pair: rx_top's pair setting (BITS_PER_PATH = 2, 16 bits on 8 clock paths and the spare
pair) on the pair's tables (python3 -m model --pair); dac_code_lane<N> is then bit N's clock path's
code, and pi_code_lane1 is path 0's second bit.

Prints `name = number` lines: train_word_clocks, lock_word_clocks, failure_code, lane 0's dac_code
and pi_code, every lane's dac_code_lane<N>, pi_code_lane<N> and trained_window_lane<N> (the pass
window in PI codes, modulo 32, that the deskew chose: the bench's win_len_lane<N>), and
trained_window_min_codes and trained_window_max_codes, the least and largest of them. Writes the training trace (a
word clock a row: lane 0's DAC code, PI code, lock, done) to OUT/train_trace.csv. Exits non-zero
when the simulation can't be built or run; a training that fails is a failure_code, not an exit.

A training that does not finish (not trained, or a failure code) has no training time: the run lets
it go on for up to RUN_WORD_CLOCKS word clocks (+maxwc), and train_word_clocks is printed as that
length, a lower bound above the 4096 of the train_time row, after a comment line with the failure
code and the word clock at which the bench stopped (rx_tb ends a training at its failure code).
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import run_tb  # noqa: E402

RUN_WORD_CLOCKS = 8192        # a training not done by then is reported as not finished
LANES = 16


def windows(figs):
    """(least, largest) trained pass window over the lanes, from win_len_lane<N>; all must be there."""
    missing = [n for n in range(LANES) if f"win_len_lane{n}" not in figs]
    if missing:
        raise run_tb.RunError("the train case printed no win_len_lane for lane(s) "
                              + ", ".join(str(n) for n in missing))
    lengths = [figs[f"win_len_lane{n}"] for n in range(LANES)]
    return min(lengths), max(lengths)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tables", required=True)
    ap.add_argument("--out", default=str(ROOT / "build/train"))
    ap.add_argument("--pair", action="store_true", help="the pair setting (two bits a clock path)")
    a = ap.parse_args()
    out = Path(a.out).resolve()
    tables = Path(a.tables).resolve()
    try:
        run_tb.check_tables(tables)
        vvp = run_tb.build(out, bpp=2 if a.pair else 1)
        trace = out / "train_trace.csv"
        checks, figs = run_tb.run_case(vvp, out, "train", tables,
                                       [f"+trace={trace}", f"+maxwc={RUN_WORD_CLOCKS}"])
        if not trace.is_file():
            raise run_tb.RunError("no training trace written")
        rows = [line for line in trace.read_text().splitlines()[1:] if line.strip()]
    except (run_tb.RunError, OSError) as e:
        print(f"train: {e}", file=sys.stderr)
        return 1
    trained = [ok for ok, name, _ in checks if name == "train.trained"]
    if len(trained) != 1:
        print("train: the bench printed no 'trained' check", file=sys.stderr)
        return 1
    done = trained[0] and figs.get("failure_code", 1) == 0
    needed = ["train_word_clocks", "lock_word_clocks", "failure_code"] + \
             [f"{k}_lane{n}" for n in range(LANES) for k in ("dac_code", "pi_code")]
    if not done:
        needed = needed[:3]           # a failed training has no codes to report
    missing = [k for k in needed if k not in figs]
    if missing:
        print(f"train: figures missing: {', '.join(missing)}", file=sys.stderr)
        return 1
    if done:
        try:
            least, largest = windows(figs)
        except run_tb.RunError as e:
            print(f"train: {e}", file=sys.stderr)
            return 1
    if not done:
        stopped = int(rows[-1].split(",")[0]) if rows else 0
        print(f"# training did not finish: failure code {figs['failure_code']}, stopped at word clock "
              f"{stopped} of the {RUN_WORD_CLOCKS} the run allows; train_word_clocks is printed as "
              f"{RUN_WORD_CLOCKS}, a lower bound")
        figs["train_word_clocks"] = RUN_WORD_CLOCKS
    for k in needed[:3]:
        print(f"{k} = {figs[k]}")
    if done:
        print(f"dac_code = {figs['dac_code_lane0']}")
        print(f"pi_code = {figs['pi_code_lane0']}")
        for n in range(LANES):
            print(f"dac_code_lane{n} = {figs[f'dac_code_lane{n}']}")
        for n in range(LANES):
            print(f"pi_code_lane{n} = {figs[f'pi_code_lane{n}']}")
        for n in range(LANES):
            print(f"trained_window_lane{n} = {figs[f'win_len_lane{n}']}")
        print(f"trained_window_min_codes = {least}")
        print(f"trained_window_max_codes = {largest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
