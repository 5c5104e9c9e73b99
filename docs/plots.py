#!/usr/bin/env python3
"""Draws the README's plots (generated PNGs: do not edit them).

docs/img/lock_transient.png: the detector's phase error (FB minus REF at the detector) a
reference cycle, from the transistor loop run (schematic) and the behavioural loop run.
  python3 docs/plots.py LOOP_PHASE_CSV SETTLE BEHAV_PHASE_CSV LABEL
  LOOP_PHASE_CSV   loop_phase.csv of a `loop` bench run (its run folder under build/signoff/...)
  SETTLE           that run's printed settle_cycles: the hold window is drawn from it on
  BEHAV_PHASE_CSV  behav_phase.csv of `make behav` (build/behav/behav_phase.csv)
  LABEL            the run that made the transistor curve, printed in the title

docs/img/phase_noise.png: L(f) at the /1 output by source, from the loop model's noise run.
  python3 docs/plots.py phase-noise PHASE_NOISE_CSV LABEL
  PHASE_NOISE_CSV  phase_noise.csv that pll_model writes beside its parameters (offset_hz, total,
                   each source, quantisation; dBc/Hz)
  LABEL            the run that made it (command, corner, gains), printed in the title

Needs matplotlib (python3 -m pip install matplotlib)."""
import csv
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HOLD_CYCLES = 40


def read(path):
    with open(path) as f:
        rows = list(csv.DictReader(f))
    return [float(r["fb_minus_ref_s"]) * 1e12 for r in rows]


BAND = (10e3, 50e6)          # the jitter row's integration band
SOURCE_LABELS = {
    "vbn": "VBN (bias devices) x DCO pushing", "iref": "VBN from IREF's stated noise",
    "dco_pair": "DCO pair", "dco_tail": "DCO tail", "dco_banks": "DCO bank switches",
    "dco_coil": "DCO coil loss", "xo": "reference XO", "refbuf": "refbuf (REF edge)",
    "div": "dividers (FB edge)", "pfd": "detector (input-referred)",
}


def read_phase_noise(path):
    """The noise run's table: offsets and each column, dBc/Hz (nan where a share is none)."""
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or "offset_hz" not in rows[0] or "total" not in rows[0]:
        raise SystemExit(f"{path}: not a phase-noise table (offset_hz, total, ...)")
    cols = {k: [] for k in rows[0]}
    for i, r in enumerate(rows):
        for k in cols:
            try:
                cols[k].append(float(r[k]))
            except (TypeError, ValueError):
                raise SystemExit(f"{path}: row {i + 1}, column {k}: {r[k]!r} is no number")
    return cols


def phase_noise(path, label):
    cols = read_phase_noise(path)
    f = cols.pop("offset_hz")
    total = cols.pop("total")
    quant = cols.pop("quantisation", None)
    fig, ax = plt.subplots(figsize=(7.5, 4.4), dpi=100)
    ax.axvspan(*BAND, color="green", alpha=0.06,
               label="jitter band, 10 kHz to 50 MHz")
    for name, v in cols.items():
        ax.semilogx(f, v, lw=2.0 if name == "vbn" else 0.9,
                    color="tab:red" if name == "vbn" else None,
                    label=SOURCE_LABELS.get(name, name))
    if quant is not None:
        ax.semilogx(f, quant, "k--", lw=0.9,
                    label="quantisation (total less the sources: bang-bang and modulator)")
    ax.semilogx(f, total, "k-", lw=2.2, label="total (the output's PSD)")
    ax.set_xlabel("offset from 3.0 GHz (Hz)")
    ax.set_ylabel("L(f) at the /1 output (dBc/Hz)")
    ax.set_title(textwrap.fill(f"Phase noise by source (model; sources from .noise and the ISF, schematic): {label}", 110),
                 fontsize=7.5)
    ax.set_xlim(min(f), max(f))
    lo = min(v for v in total if v == v)
    ax.set_ylim(max(lo - 45, -180), max(v for v in total if v == v) + 10)
    ax.legend(fontsize=6, loc="lower left", ncol=2)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "img", "phase_noise.png")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    print(out)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "phase-noise":
        if len(sys.argv) != 4:
            raise SystemExit("usage: python3 docs/plots.py phase-noise PHASE_NOISE_CSV LABEL")
        phase_noise(sys.argv[2], sys.argv[3])
        return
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
