#!/usr/bin/env python3
"""Training trace plot: lane 0's DAC code and PI code against word clocks, lock and done marked.

    python3 benches/plot_training.py TRAIN_TRACE.csv OUT.png --run "model bench, tt, build/.../model_tt"

TRAIN_TRACE.csv is tb/train.py's trace (word_clock, dac_code, pi_code, locked, done; a row a word
clock), as the `model` bench writes it into its run folder (train/train_trace.csv). The figure's
title names the run that made it (--run).
"""
import argparse
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("trace")
    ap.add_argument("out")
    ap.add_argument("--run", required=True, help="bench, corner and out folder of the run that wrote the trace")
    a = ap.parse_args()
    with open(a.trace) as f:
        rows = [{k: int(v) for k, v in row.items()} for row in csv.DictReader(f)]
    if not rows:
        sys.exit(f"plot_training: no rows in {a.trace}")
    wc = [r["word_clock"] for r in rows]
    lock = next((r["word_clock"] for r in rows if r["locked"]), None)
    done = next((r["word_clock"] for r in rows if r["done"]), None)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.step(wc, [r["dac_code"] for r in rows], where="post", color="tab:blue", lw=1)
    top.set_ylabel("DAC code")
    bottom.step(wc, [r["pi_code"] for r in rows], where="post", color="tab:green", lw=0.8)
    bottom.set_ylabel("PI code")
    bottom.set_xlabel("word clocks (125 MHz)")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
        if lock is not None:
            ax.axvline(lock, color="tab:orange", ls="--", lw=1)
        if done is not None:
            ax.axvline(done, color="tab:red", ls="--", lw=1)
    marks = []
    if lock is not None:
        marks.append(f"lane 0 locked at {lock}")
    if done is not None:
        marks.append(f"done at {done}")
    top.set_title(f"Training, lane 0 (lock orange, done red): {', '.join(marks) or 'not done'}\n{a.run}",
                  fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
