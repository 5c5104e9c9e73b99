#!/usr/bin/env python3
"""Draws docs/img/lock_transient.png: the detector's phase error (FB minus REF at the detector) a
reference cycle, from the transistor loop run and the behavioural loop run.

Usage: python3 docs/plots.py LOOP_PHASE_CSV BEHAV_PHASE_CSV LABEL
  LOOP_PHASE_CSV   loop_phase.csv of a `loop` bench run (its run folder under build/signoff/...)
  BEHAV_PHASE_CSV  behav_phase.csv of `make behav` (build/behav/behav_phase.csv)
  LABEL            the run that made the transistor curve, printed in the title
Needs matplotlib (python3 -m pip install matplotlib). The PNG is generated: do not edit it."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path) as f:
        rows = list(csv.DictReader(f))
    return [float(r["fb_minus_ref_s"]) * 1e12 for r in rows]


def main():
    loop, behav, label = read(sys.argv[1]), read(sys.argv[2]), sys.argv[3]
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
    ax.plot(range(len(loop)), loop, "o-", ms=2.5, lw=0.8, label="transistors (schematic)")
    ax.plot(range(len(behav)), behav, "-", lw=0.8, color="gray", label="behavioural blocks")
    if len(loop) >= 40:
        ax.axvspan(len(loop) - 40, len(loop) - 1, color="green", alpha=0.08, label="hold window")
    ax.axhline(20, color="red", lw=0.6, ls="--")
    ax.axhline(-20, color="red", lw=0.6, ls="--", label="+-20 ps (lock rows)")
    ax.set_xlabel("reference cycle after release (acquisition gear)")
    ax.set_ylabel("FB - REF at the detector (ps)")
    ax.set_title(f"Lock transient at tt: {label}", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "img", "lock_transient.png")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
