#!/usr/bin/env python3
"""Draws docs/img/lock_transient.png: the detector's phase error (FB minus REF at the detector) a
reference cycle, from the transistor loop run (schematic) and the behavioural loop run.

Usage: python3 docs/plots.py LOOP_PHASE_CSV SETTLE BEHAV_PHASE_CSV LABEL
  LOOP_PHASE_CSV   loop_phase.csv of a `loop` bench run (its run folder under build/signoff/...)
  SETTLE           that run's printed settle_cycles: the hold window is drawn from it on
  BEHAV_PHASE_CSV  behav_phase.csv of `make behav` (build/behav/behav_phase.csv)
  LABEL            the run that made the transistor curve, printed in the title
Needs matplotlib (python3 -m pip install matplotlib). The PNG is generated: do not edit it."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HOLD_CYCLES = 40


def read(path):
    with open(path) as f:
        rows = list(csv.DictReader(f))
    return [float(r["fb_minus_ref_s"]) * 1e12 for r in rows]


def main():
    loop, settle, behav, label = read(sys.argv[1]), int(sys.argv[2]), read(sys.argv[3]), sys.argv[4]
    fig, ax = plt.subplots(figsize=(7, 3.4), dpi=100)
    ax.plot(range(len(loop)), loop, "o-", ms=2.5, lw=0.8,
            label="schematic: transistor loop, logic RTL in d_cosim (loop bench)")
    ax.plot(range(len(behav)), behav, "-", lw=0.9, color="gray",
            label="behavioural model: plan-gain oscillator, ideal divider\n"
                  "and detector, the same RTL (make behav)")
    ax.axvline(settle, color="green", lw=0.8, ls=":")
    ax.axvspan(settle, settle + HOLD_CYCLES - 1, color="green", alpha=0.08,
               label=f"hold window of the schematic run (cycles {settle} to "
                     f"{settle + HOLD_CYCLES - 1}, from settling on)")
    ax.axhline(20, color="red", lw=0.6, ls="--")
    ax.axhline(-20, color="red", lw=0.6, ls="--", label="+-20 ps (lock rows)")
    ax.set_xlabel("reference cycle after release (acquisition gear)")
    ax.set_ylabel("FB - REF at the detector (ps)")
    ax.set_title(f"Lock transient at tt: {label}", fontsize=9)
    ax.set_ylim(-25, 25)
    ax.legend(fontsize=6.5, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "img", "lock_transient.png")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
