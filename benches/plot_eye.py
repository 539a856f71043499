#!/usr/bin/env python3
"""Plot the eye at the slicer input from a lane run's full.dat (written by benches/lane.py).

    python3 benches/plot_eye.py RUN/full/full.dat doc/plots/eye_tt.png [LABEL]

Traces from SETTLE on are folded over two UI, starting at the far-end bit boundaries (T0 + k UI),
with the reference level and the mean ck rising edge marked."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import blocks  # noqa: E402  (the eye measurement of the lane bench)
import deck  # noqa: E402  (constants)


def main(data, out, label=""):
    raw = np.loadtxt(data)
    t, din, vref, ck = raw[:, 0], raw[:, 1], raw[:, 3], raw[:, 23]
    keep = t >= deck.SETTLE
    width, crossing, _ = blocks.eye(t, din, vref, deck.SETTLE)
    rises = deck.crossings(t[keep], ck[keep], float(np.max(ck)) / 2, +1)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    span = 2 * deck.UI
    start = deck.T0 + np.ceil((deck.SETTLE - deck.T0) / span) * span
    while start + span <= t[-1]:
        part = (t >= start) & (t <= start + span)
        ax.plot((t[part] - start) * 1e12, din[part], color="tab:blue", lw=0.4, alpha=0.5)
        start += span
    ax.axhline(float(np.median(vref[keep])), color="k", lw=0.6, ls="--", label="vref")
    if len(rises):
        phase = float(np.angle(np.mean(np.exp(2j * np.pi * (rises - deck.T0) / span)))) / (2 * np.pi) * span % span
        ax.axvline(phase * 1e12, color="tab:red", lw=0.8, label="ck rise (mean)")
    ax.set_xlabel("time in two UI from the far-end bit boundary (ps)")
    ax.set_ylabel("slicer input (V)")
    ax.set_title(f"Eye at the slicer input, width {width:.3f} UI" + (f"\n{label}" if label else ""), fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
