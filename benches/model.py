#!/usr/bin/env python3
"""The `model` bench: the block measurements of the loop model (model/params.h) at one corner,
then the C++ loop model on them (architecture, "Benches and figures", row model).

A command bench of the sign-off tool, run once for each corner. Every measurement is one task of
ngspice runs, each run in its own folder under $SIGNOFF_DIR, through $SIGNOFF_HEADER (the
corner's models) and $SIGNOFF_NETLIST (the leaf blocks). The tasks run side by side in WORKERS
processes, one ngspice process (one thread) at a time each, so that each task's CPU is its own:
  dco_low, dco_mid   the dco level with its real loads (pllsim.dco_level: bias_mirror, div2_cml,
                     outbuf enabled with its loads), codes held, at CB 0 FT 0 and CB 63 FT 8, 10.5 ns
                     from a preset near the oscillating state (PRESET: the tank's common mode with
                     a 0.1 V imbalance, the tail node); the frequency from the differential's rising
                     zero crossings over 3 ns to the end (least squares), the means of VBN and
                     V(IREF) over the same window, and VBN's DC value (the run's first point);
  dco_step           the same level at CB 64 with fine units 8 to 23 stepped on mid-run: each unit's
                     source/drain through its kit inverter (sg13g2_inv_1, as in pll_analog) from an
                     input edge of 20 ps at STEP_NS; 20 ns. The cycle count at each crossing before
                     the step (4 ns to the edge) and after it (AFTER_STEP_NS past the edge to the end)
                     is fitted with a line each and one common curvature (the drift); the lag is
                     where the two lines meet, after the driver's input edge;
  dco_cbrec,         the same level at CB 64 FT 8 with each coarse bit through its kit buffer
  dco_cbrec_hold     (sg13g2_buf_1, as in pll_analog), the buffers' inputs stepped to CB 63 at
                     CBREC_NS (64 units off, 63 on), and CB 63 held in the same deck; 40 ns each at
                     tmax TMAX_CBREC_PS,
                     VM saved: the recovery after a band step (design review N15; cbrec_figures);
  dco_iref           dco_step's deck before the step (CB 64 FT 8, 10.5 ns) with IREF 1 % higher (VBN
                     about 1 mV higher, moved by the mirror itself, no preset): the frequency's gain
                     from VBN, against dco_step over the same window (3 to 10.5 ns, before its step);
  dco_cold           the dco level at CB 64 FT 16 (the logic's reset codes) from its DC point, as at
                     power-up: a 1 fC differential kick at 0.1 ns starts it; 6.5 ns. VBN less its DC
                     value over the 2 ns after the swing first reaches 90 % of its final peak;
  dco_ac             .ac of the same level at its DC point (no oscillation): the small-signal
                     resonance (Im Y of the tank = 0) at CB 2^k FT 0, k = 0..5, against CB 0 (each
                     coarse bit's share of the tank), the tank's 1/f^2 with 1 fF more on each side at
                     CB 64 (its sensitivity to a capacitance), and VBN's answer to IREF (its -3 dB
                     frequency) at CB 64 FT 8, as benches/dco.sp takes vbn_tau;
  outbuf             outbuf with its loads on a 3 GHz sine of the tank's swing and common mode (from
                     dco_step's first window), EN through a kit buffer at 1, then at 0, 7.5 ns each:
                     the fundamental admittance of each input over 10 periods from 4 ns,
                     C = Im(Y)/w, as benches/buf.sp takes it;
  divider            div2_cml and div15_tspc with their real loads (the RSTB retiming flip-flop on
                     CK2, CNT's kit buffer, bbpd_sa on FB, refbuf with the capture flip-flops and the
                     clock tree's buffer on REFB) on the same sine, REF through 50 ohm and refbuf;
                     RSTB and CNTEN from kit flip-flops on REFB (the logic's outputs, reset until
                     0.5 ns) through their kit buffers, as in the loop decks. RSTB is released on one
                     REFB edge, CNTEN rises on the same edge and falls on the next; 19.5 ns at
                     tmax 20 ps (only edges are timed). Then the boundary run, planned from it (the
                     same start, so CK2's rises fall at the same times): RSTB released seven times,
                     reaching the retiming flip-flop's D 20 to 230 ps before a CK2 rise
                     (PROBE_LEAD_PS); which CK2 rise retimes it brackets that flip-flop's setup;
  pfd                benches/pfd.py's prime run and its two sessions (nominal sample): the flip points
                     after an EARLY and after a LATE decision, and the StrongARM's decision times
                     0.125 ps and 5 ps past them.
From these (every value from this run's simulations, except pfd_setup_s, the capture
flip-flops' setup, which the pfd bench also takes from the kit's Liberty):
  - the settled DCO law 1/f^2 = a0 + sum_k w_k bit_k + ft n_ft: each run's frequency is corrected
    to VBN at its DC value (the run's first point, where the bias filter carries no current) by
    dco_kvbn_hz_v times its mean VBN less that value; a0 from dco_low; ft from dco_step (the 16 units' step, per unit); bit 6 from
    dco_step's first window (CB 64 FT 8) against a0; bits 0 to 5 share what dco_mid (CB 63 FT 8)
    adds to a0 in the proportions of their small-signal shares (dco_ac). So the law goes through
    CB 0, 63 and 64 as the transients put them, and the MSB's transition, 63 to 64, comes from two
    runs in nearly the same state (CB 127 is the law's extrapolation);
  - dco_cbrec_hz_unit, dco_cbrec_tau_s: the step run's frequency less the held run's, fitted as
    A exp(-(t - t_step)/tau) by A (its plateau after the fast transient) and its area (tau =
    area / A), A over the 64 units turned off (cbrec_figures says why);
  - dco_kvbn_hz_v: dco_iref less dco_step over 3 to 10.5 ns, frequency over mean VBN; dco_kick_v
    from dco_cold; dco_tau_vbn_s = 1/(2 pi f_3dB) from dco_ac; dco_code_lag_s: dco_step's lag;
  - the divider's figures from crossings (50 % of VDD): div_ratio and cnt_ratio as the sine's
    cycles counted in an FB period and in a CNT period (whole numbers, since the tank's edges
    launch FB's and CNT's; a period off a whole count by more than 0.05 fails); div_rstb_delay_s
    as REFB's rise to RSTB's 50 % rise at the retiming flip-flop's D plus that flip-flop's setup
    from the boundary run (the middle of its bracket);
    div_release_ck2 as the CK2 periods from the retiming CK2 rise (the last before RSTBR's rise)
    to the one that launches FB's first rise, and div_fb_delay_s as FB's 50 % rise after that CK2
    rise; the release rule is checked on the release (the first CK2 rise after REFB +
    div_rstb_delay_s is the one that retimed it); cnt_en_delay_s as the larger of REFB's rise to
    CNT's first rise after CNTEN rises and to CNT's last edge after CNTEN falls; refb_after_ref_s
    as REFB's rise at the capture flip-flops after REF's rise at the detector, for a REF pulse of
    5 ns;
  - pfd_flip_late_s, pfd_flip_early_s from the sessions (FB - REF at the pins); pfd_dec_near_s
    and pfd_dec_far_s as the longer of the LATE and the EARLY decision 0.125 ps and 5 ps past the
    flip point; pfd_setup_s as pfd.py's SETUP_NS;
  - outbuf_en_step_hz = -(f^3/2) S (dC_TP + dC_TN)/2 at 3.0 GHz, dC the change of each input's
    capacitance when EN goes 0 -> 1 and S the tank's 1/f^2 for 1 fF more on each side.
It writes $SIGNOFF_DIR/model.params (key = value, SI units, "corner = NAME" first, a comment
header naming the runs and their CPU; coarse bit k's weight is dco_wK_s2), logs the
measurements and the law's band steps, prints each measurement's CPU seconds and their total as
"# cpu" lines, checks every value against a generous range (RANGES),
then runs build/model/pll_model on the file and passes its output through. Exit status is
non-zero when a simulation fails, a measure is missing or out of its range, or the model is not
built or fails. Schematic view (the leaf blocks' schematics with estimated wire loads).
"""
import concurrent.futures
import contextlib
import io
import math
import multiprocessing
import os
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pllsim  # noqa: E402  (run folders, the dco level and its loads, the kit's paths)
import pfd  # noqa: E402  (the detector's prime run and sessions, the tank sine, the Liberty setup)
from pllsim import SimError  # noqa: E402
import importlib  # noqa: E402

# The noise sources of the model's noise run (benches/noise_*.py): each module's TASKS run side
# by side with the measurements above, and its derive() gives its keys of model/params.h.
NOISE_MODULES = ["noise_vbn", "noise_dco", "noise_timing"]
NOISE = [importlib.import_module(m) for m in NOISE_MODULES]

MODEL = os.path.join("build", "model", "pll_model")
WORKERS = 4                 # ngspice processes at once, one thread each
F_TANK = pfd.F_TANK         # the divider's and outbuf's sine (Hz)
F_TARGET = 3.0e9            # the locked DCO, for outbuf's step
TMAX_DCO_PS = 6             # the dco fit's and the pfd sessions' step (50 a 3 GHz cycle and more)
TMAX_CBREC_PS = 8           # the recovery pair: at tt against 6 ps, A +0.8 %, tau -0.3 %, the 2 ns
                            # windows' residual 16 kHz rms for 10, for ~17 % less CPU
                            # (docs/notes/model-bench-cpu.md)
TMAX_DIV_PS = 20            # the divider run times edges only, to a few ps
TMAX_BUF_PS = 6.667         # benches/buf.sp's step
# the dco level's preset near its oscillating state, so that the start kicks VBN little: the
# tank's common mode with a small imbalance, and the tail node; the means this bench's runs measured
# at CB 0 and CB 63 (schematic), between them
PRESET = {"tt": (0.742, 0.278), "slow": (0.685, 0.224), "fast": (0.810, 0.346)}
IMBALANCE_V = 0.05
T_DCO_NS = 10.5             # dco_low, dco_mid and dco_iref: the window is ANCHOR_FROM_NS to the end
ANCHOR_FROM_NS = 3.0        # (each half of it holds 10 cycles or more, as freq_over asks; read on
                            # the former runs of 12 and 11 ns at tt, [3, 10.5] ns against [4, 12]
                            # moves the frequency by +9 / -4 / -3 kHz at CB 0 / 63 / 64 FT 8,
                            # under the 37 kHz that the CB 0 run drifts from one half of the
                            # former window to the other; docs/notes/model-bench-cpu.md)
WIN_FROM_NS = 4.0           # dco_step's and the recovery's windows: the oscillation is at its full
                            # swing from ~2 ns on
STEP_CB, STEP_FT = 64, (8, 24)   # dco_step: band 64, units 8..23 on at STEP_NS
STEP_NS, T_STEP_NS = 11.0, 20.0
AFTER_STEP_NS = 2.0         # the fit after the step starts this long past the driver's edge, when
                            # the amplitude's transient (~2Q/w = 1.2 ns) is over
                            # (docs/notes/model-bench-runs.md)
IREF_UP = 1.01              # dco_iref: IREF 1 % higher
# dco_cbrec / dco_cbrec_hold: the coarse bank's recovery after a band step (design review N15;
# docs/notes/dco-cbank-recovery.md). CB 64 -> 63 at CBREC_NS (bit 6 off: 64 units off; bits 0 to 5
# on), and CB 63 held in the same deck. The runs end 34 ns after the step; the area past the run
# comes from VM (cbrec_figures). On the merged bank, runs ending 40 ns after the step gave the
# area 5 to 7 % under runs of 300 ns at each corner (the note); on the 127-cell bank VM recovers
# with ~18 ns, and at tt runs of 40 ns gave tau 0.6 % under runs of 46 ns, A the same
# (docs/notes/model-bench-cpu.md).
CBREC_CB, CBREC_NS, T_CBREC_NS = (64, 63), 6.0, 40.0
CBREC_SKIP_NS = 6.0         # the fast transient of the plates turning (tens of MHz either way
                            # for ~4 ns) is over by here: A and the area are taken from it on
CBREC_A_NS = 6.0            # A: the deviation's mean over this long from CBREC_SKIP_NS
CBREC_WIN_NS = 2.0          # the deviation's frequency windows
CBREC_FIT_NS = 12.0         # the deviation against VM's sag: fitted from here on
CBREC_VM_NS = 12.0          # VM's sag: its exponential fitted from here to the run's end (VM
                            # recovers with ~18 ns on the 127-cell bank: runs of 40 ns with the fit
                            # from 12 ns gave tau 0.6 % under runs of 46 ns with it from 16 ns, A
                            # the same; docs/notes/model-bench-cpu.md)
T_COLD_NS = 6.5
KICK_WIN_NS = 2.0
BUF_FROM_NS, BUF_PERIODS = 4.0, 10
TEST_CAP_F = 1e-15          # dco_ac: the tank's sensitivity, 1 fF more on each side
NB_CB = pllsim.NB_CB


def log(msg):
    print("# " + msg, flush=True)


# ---------------------------------------------------------------- waveform helpers

def rising_zero(t, v, level=0.0):
    """Rising crossings of `level`, linear between samples."""
    a, b = v[:-1] - level, v[1:] - level
    i = np.nonzero((a < 0) & (b >= 0))[0]
    return t[i] + (-a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])


def crossings(t, v, level, rising):
    a, b = v[:-1] - level, v[1:] - level
    i = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[i] + (-a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])


def mean_over(t, v, a, b):
    sel = (t >= a) & (t <= b)
    if sel.sum() < 3:
        raise SimError(f"no samples between {a} and {b}")
    tt, vv = t[sel], v[sel]
    return float(np.trapezoid(vv, tt) / (tt[-1] - tt[0]))


def freq_over(z, a, b):
    """Frequency (Hz) from the crossings z in [a, b]: least-squares slope of the cycle count."""
    sel = z[(z >= a) & (z <= b)]
    if len(sel) < 10:
        raise SimError(f"{len(sel)} DCO cycles between {a} and {b}")
    n = np.arange(len(sel), dtype=float)
    return float(np.polyfit(sel, n, 1)[0])


def dco_waves(d):
    w = pfd.read_wrdata(os.path.join(d, "waves.txt"))
    t = w["time"]
    vd = w["v(tp)"] - w["v(tn)"]
    return w, t, vd


# ---------------------------------------------------------------- DCO runs

def dco_deck(env, title, cb, ft, t_stop_ns, iref=1.0, step=None, cold=False, cb_step=None,
             tmax_ps=TMAX_DCO_PS):
    """The dco level with its real loads (pllsim.dco_level), codes held; step = (first, last + 1,
    t_ns): those fine units' drives through their kit inverters, stepped on at t_ns; cb_step =
    (new CB, t_ns): every coarse bit through its kit buffer (sg13g2_buf_1, as in pll_analog), the
    buffers' inputs moved from CB to the new CB by edges of 20 ps at t_ns."""
    vdd = env.vdd
    body = pllsim.dco_level(env, cb, ft)
    if cb_step:
        cb_new, t_ns = cb_step
        lines = body.splitlines()
        for k in range(NB_CB):
            v0, v1 = (vdd if (cb >> k) & 1 else 0), (vdd if (cb_new >> k) & 1 else 0)
            old = f"VCCB{k} cb{k} 0 {v0}"
            if old not in lines:
                raise SimError(f"dco level: no source {old!r} to replace")
            lines[lines.index(old)] = (
                f"XDCB{k} cb{k} cbi{k} vdd 0 sg13g2_buf_1\n"
                f"VCBI{k} cbi{k} 0 PWL(0 {v0} {t_ns:.4f}n {v0} {t_ns + 0.02:.4f}n {v1})")
        body = "\n".join(lines)
    if iref != 1.0:
        old = "IREF vdd iref 20u"
        if old not in body:
            raise SimError("dco level: no 20 uA IREF line to scale")
        body = body.replace(old, f"IREF vdd iref {20.0 * iref:.4f}u")
    save = "v(tp) v(tn) v(vbn) v(iref) v(xd.xc.tail)"
    if step:
        a, b, t_ns = step
        for i in range(a, b):
            old = f"VCFT{i} ft{i} 0 {vdd}"
            if old not in body.splitlines():
                raise SimError(f"dco level: fine unit {i} is not off at FT {ft}")
            body = body.replace(old + "\n", "").replace("\n" + old, "")
            body += (f"\nXDFT{i} ft{i} fti{i} vdd 0 sg13g2_inv_1"
                     f"\nVFTI{i} fti{i} 0 PWL(0 0 {t_ns:.4f}n 0 {t_ns + 0.02:.4f}n {vdd})")
        save += f" v(fti{a})"
    if cb_step:
        save += " v(cbi6) v(xd.xcb.vm)"
    if cold:
        start = ("* the DC point, as at power-up; a 1 fC differential kick (20 uA for 50 ps) starts it\n"
                 "IKICK tp tn PULSE(0 20u 0.1n 10p 10p 50p 1)")
    else:
        cm, tail = PRESET[env.corner]
        start = (f"* preset near the oscillating state: tank common mode {cm:.3f} V with a small\n"
                 f"* imbalance, the tail node near its oscillating mean\n"
                 f".ic v(tp)={cm + IMBALANCE_V:.4f} v(tn)={cm - IMBALANCE_V:.4f} "
                 f"v(xd.xc.tail)={tail}")
    return f"""kurrin-coil model bench: {title} at {env.corner}
{body}
{start}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {save}
tran 2p {t_stop_ns:.3f}n 0 {tmax_ps:g}p
wrdata waves.txt {save}
echo "run done"
.endc
.end
"""


def _done(name, text):
    if "run done" not in text:
        raise SimError(f"{name}: the transient did not finish")


def dco_anchor(env, name, cb, ft, iref=1.0, t_stop_ns=T_DCO_NS):
    title = f"{name}, CB {cb} FT {ft}" + (f", IREF x{iref:g}" if iref != 1.0 else "")
    d, text = pllsim.run_ngspice(env, name, dco_deck(env, title, cb, ft, t_stop_ns, iref=iref))
    _done(name, text)
    w, t, vd = dco_waves(d)
    a, b = ANCHOR_FROM_NS * 1e-9, t[-1]
    z = rising_zero(t, vd)
    f = freq_over(z, a, b)
    vbn, iref = mean_over(t, w["v(vbn)"], a, b), mean_over(t, w["v(iref)"], a, b)
    sel = (t >= a) & (t <= b)
    swing = float((vd[sel].max() - vd[sel].min()) / 2)
    cm = mean_over(t, (w["v(tp)"] + w["v(tn)"]) / 2, a, b)
    # the first and the last half of the window, for the log: what drift is left
    m = (a + b) / 2
    return {"f": f, "vbn": vbn, "iref": iref, "vbn0": float(w["v(vbn)"][0]), "swing": swing, "cm": cm,
            "tail": mean_over(t, w["v(xd.xc.tail)"], a, b),
            "f_halves": (freq_over(z, a, m), freq_over(z, m, b))}


def dco_step(env, name):
    a_u, b_u = STEP_FT
    deck = dco_deck(env, f"{name}, CB {STEP_CB}, fine units {a_u}..{b_u - 1} stepped on at "
                    f"{STEP_NS:g} ns", STEP_CB, a_u, T_STEP_NS,
                    step=(a_u, b_u, STEP_NS))
    d, text = pllsim.run_ngspice(env, name, deck)
    _done(name, text)
    return step_figures(env, name, d)


def step_figures(env, name, d, after_ns=AFTER_STEP_NS):
    a_u = STEP_FT[0]
    w, t, vd = dco_waves(d)
    vdd = env.vdd
    edge = crossings(t, w[f"v(fti{a_u})"], vdd / 2, True)
    if len(edge) != 1:
        raise SimError(f"{name}: {len(edge)} driver input edges")
    t_d = float(edge[0])
    z = rising_zero(t, vd)
    n = np.arange(len(z), dtype=float)
    t0, t1 = WIN_FROM_NS * 1e-9, t_d + after_ns * 1e-9
    bef = (z >= t0) & (z <= t_d - 0.1e-9)
    aft = (z >= t1) & (z <= t[-1])
    if bef.sum() < 15 or aft.sum() < 15:
        raise SimError(f"{name}: too few cycles around the step ({bef.sum()}, {aft.sum()})")
    # cycle count = a1 + f1 x + c x^2 before, a2 + f2 x + c x^2 after (x = t - t_d, in ns)
    x = (z - t_d) * 1e9
    rows, rhs = [], []
    for sel, k in ((bef, 0), (aft, 1)):
        for xi, ni in zip(x[sel], n[sel]):
            rows.append([1.0 - k, float(k), xi * (1 - k), xi * k, xi * xi])
            rhs.append(ni)
    p, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    a1, a2, f1, f2, c = p
    resid = np.array(rhs) - np.array(rows) @ p
    if f2 == f1:
        raise SimError(f"{name}: no frequency step")
    lag = (a1 - a2) / (f2 - f1)                          # ns
    fb1, fb2 = f1 + 2 * c * lag, f2 + 2 * c * lag        # each line's frequency at the step, per ns
    sel = (t >= t0) & (t <= t_d)
    swing = float((vd[sel].max() - vd[sel].min()) / 2)
    cm = mean_over(t, (w["v(tp)"] + w["v(tn)"]) / 2, t0, t_d)
    # the anchors' window (ANCHOR_FROM_NS to T_DCO_NS, before the step), for dco_iref's gain
    ia, ib = ANCHOR_FROM_NS * 1e-9, min(T_DCO_NS * 1e-9, t_d - 0.1e-9)
    return {"f_anchor": freq_over(z, ia, ib), "vbn_anchor": mean_over(t, w["v(vbn)"], ia, ib),
            "lag": float(lag) * 1e-9, "f1": float(fb1) * 1e9, "f2": float(fb2) * 1e9, "t_d": t_d,
            "fw": freq_over(z, t0, t_d - 0.1e-9),
            "drift": float(2 * c) * 1e18, "resid_rms": float(np.sqrt(np.mean(resid ** 2))),
            "vbn1": mean_over(t, w["v(vbn)"], t0, t_d), "iref1": mean_over(t, w["v(iref)"], t0, t_d),
            "vbn2": mean_over(t, w["v(vbn)"], t1, t[-1]), "iref2": mean_over(t, w["v(iref)"], t1, t[-1]),
            "vbn0": float(w["v(vbn)"][0]),
            "swing": swing, "cm": cm}


def dco_cbrec(env, name, cb0, cb_new):
    """The dco level at CB cb0 FT 8 with every coarse bit through its kit buffer, the buffers'
    inputs moved to cb_new at CBREC_NS; T_CBREC_NS. The DCO's rising crossings, VM's and VBN's
    1 ns means, and bit 6's driver input edge (None when nothing moves)."""
    title = (f"{name}, CB {cb0} -> {cb_new} at {CBREC_NS:g} ns" if cb_new != cb0 else
             f"{name}, CB {cb0} held, driven as in the step's run")
    deck = dco_deck(env, title, cb0, STEP_FT[0], T_CBREC_NS, cb_step=(cb_new, CBREC_NS),
                    tmax_ps=TMAX_CBREC_PS)
    d, text = pllsim.run_ngspice(env, name, deck)
    _done(name, text)
    return cbrec_read(name, d, env.vdd, cb_new != cb0)


def cbrec_read(name, d, vdd, moved):
    w, t, vd = dco_waves(d)
    edge = crossings(t, w["v(cbi6)"], vdd / 2, False)
    if len(edge) != (1 if moved else 0):
        raise SimError(f"{name}: {len(edge)} driver input edges")
    grid = np.arange(0.0, t[-1] - 1e-9 + 1e-15, 1e-9)
    return {"z": rising_zero(t, vd), "t_d": float(edge[0]) if len(edge) else None,
            "grid": grid + 0.5e-9,
            "vm": np.array([mean_over(t, w["v(xd.xcb.vm)"], a, a + 1e-9) for a in grid]),
            "vbn": np.array([mean_over(t, w["v(vbn)"], a, a + 1e-9) for a in grid])}


def cbrec_figures(st, ho):
    """The recovery from the step run (st) against the held run (ho), both dco_cbrec's.

    The settled value is the held run's own frequency at each instant: the two runs start from the
    same preset and share the slow drifts of a held code (VBN settling, VM finding its level under
    the swing), which the law's value at CB 63 FT 8 (dco_mid, 10.5 ns) would count as recovery.
    dev(t) is the slope of the phase difference (the step run's cycle count less the held run's,
    interpolated at the same instants) over CBREC_WIN_NS windows. dev is not one exponential: a
    fast transient of ~4 ns (the plates turning), then a deviation that VM's sag x(t)
    (the held run's VM less the step run's) sets through the off plates' capacitance, as
    dev = a x + b x^2. The model's A exp(-(t - t_step)/tau) is fitted by its two moments that the
    loop feels: A, the deviation's mean over CBREC_A_NS from CBREC_SKIP_NS (the frequency error
    the loop meets first), and the area, integral of dev from CBREC_SKIP_NS to the run's end plus
    the tail past it: a and b fitted from CBREC_FIT_NS on, x past the end from its exponential
    (fitted from CBREC_VM_NS on), tail = a x_e tau_vm + b x_e^2 tau_vm / 2. tau = area / A, so
    the model's phase excursion is the circuit's."""
    ns = 1e-9
    t_d = st["t_d"]
    za, zb = st["z"], ho["z"]
    if len(zb) < 100 or za[-1] - t_d < CBREC_VM_NS * ns + 20 * ns:
        raise SimError("dco_cbrec: the runs are too short")
    pa = np.arange(len(za)) - np.interp(za, zb, np.arange(len(zb), dtype=float))
    xs, dev = [], []
    a = t_d + CBREC_SKIP_NS * ns - CBREC_WIN_NS * ns / 2
    while a + CBREC_WIN_NS * ns <= min(za[-1], zb[-1]):
        sel = (za >= a) & (za < a + CBREC_WIN_NS * ns)
        if sel.sum() < 4:
            raise SimError("dco_cbrec: too few cycles in a window")
        xs.append(a + CBREC_WIN_NS * ns / 2 - t_d)
        dev.append(np.polyfit(za[sel], pa[sel], 1)[0])
        a += CBREC_WIN_NS * ns
    xs, dev = np.array(xs), np.array(dev)
    amp = float(np.mean(dev[xs <= (CBREC_SKIP_NS + CBREC_A_NS) * ns]))
    area_run = float(np.trapezoid(dev, xs))
    # VM's sag x on the 1 ns grid, its exponential from CBREC_VM_NS after the step to the end
    g = st["grid"] - t_d
    x = ho["vm"] - st["vm"]
    pre_g = (g > 2 * ns - t_d) & (g < 0)
    fit = (g >= CBREC_VM_NS * ns) & (g <= xs[-1])
    if np.any(x[fit] <= 0):
        raise SimError("dco_cbrec: VM is not under the held run's where its decay is fitted")
    p_vm = np.polyfit(g[fit], np.log(x[fit]), 1)
    if not p_vm[0] < 0:
        raise SimError("dco_cbrec: VM does not recover in the run")
    tau_vm = -1 / p_vm[0]
    x_end = float(np.exp(np.polyval(p_vm, xs[-1])))
    # dev against x from CBREC_FIT_NS on
    sel = xs >= CBREC_FIT_NS * ns
    xd = np.interp(xs[sel], g, x)
    (ka, kb), *_ = np.linalg.lstsq(np.vstack([xd, xd ** 2]).T, dev[sel], rcond=None)
    resid = float(np.sqrt(np.mean((dev[sel] - ka * xd - kb * xd ** 2) ** 2)))
    tail = float(ka * x_end * tau_vm + kb * x_end ** 2 * tau_vm / 2)
    area = area_run + tail
    if not (area / amp > 0 and tail / amp >= 0):
        raise SimError(f"dco_cbrec: the area ({area:+.4f} cycles, {tail:+.4f} past the run) "
                       f"and A ({amp / 1e6:+.4f} MHz) disagree in sign")
    # the fast transient's phase: the step run's phase less the held run's from the edge to
    # CBREC_SKIP_NS, against a clean step at the edge (the line before the edge, extended)
    pre = (za >= WIN_FROM_NS * ns) & (za <= t_d - 0.1 * ns)
    line = np.polyfit(za[pre], pa[pre], 1)
    x0 = t_d + (CBREC_SKIP_NS - CBREC_WIN_NS / 2) * ns
    fast = float(np.interp(x0, za, pa) - np.polyval(line, t_d))
    i_low = int(np.argmax(np.where(g > 0, x, -np.inf)))
    return {"amp": amp, "tau": area / amp, "area": area, "area_run": area_run, "tail": tail,
            "fast": fast, "x": xs, "dev": dev, "ka": float(ka), "kb": float(kb), "resid": resid,
            "vm0": float(np.mean(st["vm"][pre_g])), "vm_low": float(st["vm"][i_low]),
            "t_low": float(g[i_low]), "sag": float(x[i_low]), "tau_vm": float(tau_vm),
            "vm_end": float(x[g <= xs[-1]][-1]),
            "dvbn": float(np.max(np.abs(st["vbn"] - ho["vbn"])))}


def dco_cold(env, name, cb=64, ft=16):
    d, text = pllsim.run_ngspice(env, name, dco_deck(env, f"{name}, CB {cb} FT {ft} from its DC "
                                                     "point", cb, ft, T_COLD_NS, cold=True))
    _done(name, text)
    w, t, vd = dco_waves(d)
    # VBN against its DC value (the run's first point, where no current flows in the filter): the
    # kick moves the mirror's diode node too, since the diode's 1/gm is most of the filter's
    # resistance (ip/bias_mirror.sp), so V(IREF) is no reference for it
    dv = w["v(vbn)"] - w["v(vbn)"][0]
    final = float(np.abs(vd[t >= t[-1] - 1e-9]).max())
    up = np.nonzero(np.abs(vd) >= 0.9 * final)[0]
    if final < 0.2 or not len(up):
        raise SimError(f"{name}: the DCO did not start (peak {final:.3f} V)")
    t_osc = float(t[up[0]])
    if t_osc + KICK_WIN_NS * 1e-9 > t[-1]:
        raise SimError(f"{name}: the swing reached 90 % only at {t_osc * 1e9:.2f} ns")
    kick = mean_over(t, dv, t_osc, t_osc + KICK_WIN_NS * 1e-9)
    return {"kick": kick, "t_osc": t_osc, "dv0": float(w["v(vbn)"][0] - w["v(iref)"][0]), "peak": final}


def dco_ac(env, name):
    """Small-signal resonance (Im Z of the tank = 0) at CB 2^k FT 0 and CB 0, CB 64 with 1 fF
    more on each side, and VBN's -3 dB frequency from IREF at CB 64 FT 8."""
    vdd = env.vdd
    cmds = []

    def codes(cb, ft):
        c, f = pllsim._code_levels(cb, ft, vdd)
        return ([f"alter VCCB{k} dc = {v}" for k, v in enumerate(c)] +
                [f"alter VCFT{i} dc = {v}" for i, v in enumerate(f)])

    points = [(0, 0, 0)] + [(1 << k, 0, 0) for k in range(NB_CB - 1)] + [(64, 0, 0), (64, 0, 1)]
    for j, (cb, ft, cap) in enumerate(points):
        cmds += codes(cb, ft)
        cmds.append(f"alter CTP = {TEST_CAP_F if cap else 1e-21}")
        cmds.append(f"alter CTN = {TEST_CAP_F if cap else 1e-21}")
        cmds += ["ac lin 61 2.4e9 3.6e9", "let yi = imag(1 / (v(tp) - v(tn)))",
                 "meas ac fr when yi=0 rise=1", f'echo "res {j} {cb} {ft} {cap}"', "print fr",
                 "destroy all"]
    cmds += codes(STEP_CB, STEP_FT[0])
    cmds += ["alter CTP = 1e-21", "alter CTN = 1e-21", "alter @IINJ[acmag] = 0",
             "alter @IREF[acmag] = 1", "ac dec 40 1k 100meg",
             "let vbmag = abs(v(vbn))", "let vb3 = vbmag[0]/sqrt(2)",
             "meas ac vbf3 when vbmag=vb3 fall=1", 'echo "vbn3db"', "print vbf3"]
    ctl = "\n".join(cmds)
    body = f"""kurrin-coil model bench: {name} at {env.corner}: small-signal tank and VBN
{pllsim.dco_level(env, 0, 0)}
.option klu
* a differential test current for the tank's impedance; a test capacitor on each side (altered)
IINJ tn tp dc 0 ac 1
CTP tp 0 1e-21
CTN tn 0 1e-21
.control
set num_threads=1
{ctl}
echo "run done"
.endc
.end
"""
    d, text = pllsim.run_ngspice(env, name, body)
    _done(name, text)
    res = {}
    f3 = None
    lines = text.splitlines()
    for i, ln in enumerate(lines[:-1]):
        p, q = ln.split(), lines[i + 1].split()   # a tag, then `print`'s "name = value"
        if p[:1] == ["res"] and len(p) == 5 and q[:2] == ["fr", "="]:
            res[int(p[1])] = float(q[2])
        if p == ["vbn3db"] and q[:2] == ["vbf3", "="]:
            f3 = float(q[2])
    if len(res) != len(points) or f3 is None or f3 <= 0:
        raise SimError(f"{name}: {len(res)} of {len(points)} resonances, VBN's corner {f3}")
    inv = [res[j] ** -2 for j in range(len(points))]
    share = [inv[1 + k] - inv[0] for k in range(NB_CB - 1)]
    return {"share": share, "sens": (inv[NB_CB + 1] - inv[NB_CB]) / TEST_CAP_F,
            "f_res": [res[j] for j in range(len(points))], "tau": 1 / (2 * math.pi * f3), "f3": f3}


# ---------------------------------------------------------------- outbuf's EN step

def outbuf_run(env, name, en, swing, cm):
    vdd = env.vdd
    a = swing / 2
    t_stop = BUF_FROM_NS + BUF_PERIODS / F_TANK * 1e9 + 0.2
    body = f"""kurrin-coil model bench: {name} at {env.corner}: outbuf on a tank sine, EN = {en}
{pllsim.includes(env)}
.option method=trap
VDD vdd 0 {vdd}
* the tank: the DCO's swing and common mode at band {STEP_CB}; ammeters into outbuf's inputs
VTPS tps 0 SIN({cm:.4f} {a:.4f} {F_TANK:g} 0 0 0)
VTNS tns 0 SIN({cm:.4f} {-a:.4f} {F_TANK:g} 0 0 0)
VITP tps tp 0
VITN tns tn 0
* EN through a kit buffer
VENS ens 0 {vdd if en else 0}
XENB en ens vdd 0 sg13g2_buf_1
XOB tp tn en clk1 clk2 clk4 vdd 0 outbuf
{pllsim.outbuf_loads()}
* the duty-balance latch given a side to start from, as in benches/buf.sp
.nodeset v(xob.a2)={vdd} v(xob.b2)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) i(vitp) i(vitn)
tran 2p {t_stop:.4f}n 0 {TMAX_BUF_PS}p
wrdata waves.txt v(tp) v(tn) i(vitp) i(vitn)
echo "run done"
.endc
.end
"""
    d, text = pllsim.run_ngspice(env, name, body)
    _done(name, text)
    w = pfd.read_wrdata(os.path.join(d, "waves.txt"))
    t = w["time"]
    a_, b_ = BUF_FROM_NS * 1e-9, BUF_FROM_NS * 1e-9 + BUF_PERIODS / F_TANK
    sel = (t >= a_) & (t <= b_)
    tt = t[sel]
    if tt[-1] - tt[0] < 0.99 * (b_ - a_):
        raise SimError(f"{name}: the run ends before its window")
    om = 2 * math.pi * F_TANK
    e = np.exp(-1j * om * tt)
    out = {}
    for side in ("tp", "tn"):
        v = np.trapezoid(w[f"v({side})"][sel] * e, tt)
        i = np.trapezoid(w[f"i(vi{side})"][sel] * e, tt)
        out[side] = (i / v).imag / om
    return out


def outbuf_task(env, swing, cm):
    """EN 1 and EN 0 one after the other in this task (each 7.5 ns of a small deck)."""
    c1 = outbuf_run(env, "outbuf_en1", 1, swing, cm)
    c0 = outbuf_run(env, "outbuf_en0", 0, swing, cm)
    return {"c1": c1, "c0": c0}


# ---------------------------------------------------------------- the divider chain

# REF source pulses (rise, fall) in ns: REFB rises on each fall. Pulse 0's REFB edge releases RSTB
# and raises CNTEN; pulse 1 (5 ns high, the loop's shape) lowers CNTEN and gives refb_after_ref
REF_PULSES = [(1.0, 1.6), (3.0, 8.0)]
D_RSTB = [(0.8, 1)]         # the logic's RSTB flop input: (ns, level)
D_CNTEN = [(0.8, 1), (6.0, 0)]
T_DIV_NS = 19.5             # FB's second rise after the release comes by ~18.5 ns
# the boundary run: RSTB released PROBES times, each time arriving at the retiming flip-flop's D
# this long before a CK2 rise; the CK2 rise that retimes it tells the flip-flop's setup
PROBE_LEAD_PS = [20, 55, 90, 125, 160, 195, 230]
LRST_NS = 0.5               # the logic's flops leave reset here


def _pwl(pts):
    return "PWL(" + " ".join(f"{x:.4f}n {y:g}" for x, y in pts) + ")"


def _steps(seq, vdd):
    pts = [(0.0, 0.0)]
    lv = 0.0
    for t, v in seq:
        pts += [(t, lv), (t + 0.02, v * vdd)]
        lv = v * vdd
    return _pwl(pts)


def divider_deck(env, name, swing, cm, pulses, d_rstb, d_cnten, t_stop_ns):
    vdd = env.vdd
    ref = [(0.0, 0.0)]
    for a, b in pulses:
        ref += [(a, 0), (a + 0.1, vdd), (b, vdd), (b + 0.1, 0)]
    # the /15 in its preset state (Q1..Q8 = 0: O1 = Q1, O2 = /Q2, ...), div2_cml started in one
    # of its phases with CK2 low, as in benches/pfd.py's prime run
    ic = (" ".join(f"v(xdiv15.o{k})={0 if k % 2 else vdd}" for k in range(1, 9)) +
          f" v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd - 0.5} v(ck2)=0 v(xdiv2.cap_d)={vdd}"
          f" v(xdiv2.cbn_d)=0 v(xdiv2.cap_c)=0 v(xdiv2.cbn_c)={vdd} v(rstbr)=0")
    waves = "v(ck2) v(fb) v(cnt) v(ref) v(refb) v(rstb) v(rstbr) v(cnten)"
    body = f"""kurrin-coil model bench: {name} at {env.corner}: the divider chain as the loop has it
{pllsim.includes(env)}
.option method=trap
* the TSPC flops' dynamic nodes float in the operating point: 10 Gohm gives them a DC path
.option rshunt=1e10
VDD vdd 0 {vdd}
IREF vdd iref 20u
XBIAS iref vbn vdd 0 bias_mirror
* the tank: the DCO's swing and common mode at band {STEP_CB}
VTP tp 0 SIN({cm:.4f} {swing / 2:.4f} {F_TANK:g} 0 0 0)
VTN tn 0 SIN({cm:.4f} {-swing / 2:.4f} {F_TANK:g} 0 0 0)
XDIV2 tp tn vbn ck2 vdd 0 div2_cml
XDIV15 ck2 rstbr cnten fb cnt vdd 0 div15_tspc
* RSTB retimed to CK2, CNT's kit buffer and the search counter's load (pll_analog, loop decks)
XRSTR rstbr rstbr_n ck2 rstb vdd vdd 0 sg13g2_dfrbp_1
XCNTB cntb cnt vdd 0 sg13g2_buf_1
CCNTB cntb 0 5f
* the reference through 50 ohm and refbuf, the detector on FB and REF, REFB's loads
VREFS refs 0 {_pwl(ref)}
RREFS refs refin 50
XREF refin ref refb vdd 0 refbuf
Cw_ref ref 0 3f
Cw_refb refb 0 3f
Cw_lclk refb 0 2f
XPD fb ref refb late early vdd 0 bbpd_sa
Cw_late late 0 1f
Cw_early early 0 1f
XCAPL lateq lateq_n refb late vdd vdd 0 sg13g2_dfrbp_1
XCAPE earlyq earlyq_n refb early vdd vdd 0 sg13g2_dfrbp_1
XCT lclk refb vdd 0 sg13g2_buf_4
CLCLK lclk 0 20f
* the logic's RSTB and CNTEN: kit flip-flops on REFB (reset until {LRST_NS} ns), then kit buffers
VLRST lrst 0 PWL(0 0 {LRST_NS}n 0 {LRST_NS + 0.02}n {vdd})
VDR dr 0 {_steps(d_rstb, vdd)}
VDC dcn 0 {_steps(d_cnten, vdd)}
XLR lrstb lrstb_n refb dr lrst vdd 0 sg13g2_dfrbp_1
XLC lcnten lcnten_n refb dcn lrst vdd 0 sg13g2_dfrbp_1
XRSTB rstb lrstb vdd 0 sg13g2_buf_1
XCNTEN cnten lcnten vdd 0 sg13g2_buf_1
.ic {ic}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {waves}
tran 2p {t_stop_ns:.4f}n 0 {TMAX_DIV_PS}p
wrdata waves.txt {waves}
echo "run done"
.endc
.end
"""
    d, text = pllsim.run_ngspice(env, name, body)
    _done(name, text)
    w = pfd.read_wrdata(os.path.join(d, "waves.txt"))
    t = w["time"]
    h = vdd / 2
    return {n: (crossings(t, w[f"v({n})"], h, True), crossings(t, w[f"v({n})"], h, False))
            for n in ("ck2", "fb", "cnt", "ref", "refb", "rstb", "rstbr", "cnten")}


def divider_task(env, swing, cm):
    """The divider run, then the boundary run planned from it (the same start, so CK2's edges
    fall at the same times within a ps): RSTB released on REFB edges placed so that RSTB reaches
    the retiming flip-flop's D PROBE_LEAD_PS before a CK2 rise; the leads that CK2 rise takes and
    those it misses bracket the flip-flop's setup. div_rstb_delay_s is REFB's rise to RSTB at D
    plus the bracket's middle."""
    ns = 1e-9
    e = divider_deck(env, "divider", swing, cm, REF_PULSES, D_RSTB, D_CNTEN, T_DIV_NS)
    ck2 = list(e["ck2"][0])
    t_r0 = _first(e["refb"][0], (REF_PULSES[0][1] - 0.2) * ns)
    d_refb = t_r0 - REF_PULSES[0][1] * ns                      # REF source's fall to REFB's rise
    d_rstb = _first(e["rstb"][0], t_r0) - t_r0                 # REFB's rise to RSTB at D
    # CK2's rises continued past the divider run's end with its period (the sine's half rate)
    t_ck2 = 1 / float(np.polyfit(np.array(ck2[len(ck2) // 4:]),
                                 np.arange(len(ck2) - len(ck2) // 4, dtype=float), 1)[0])
    ck2x = ck2 + [ck2[-1] + m * t_ck2 for m in range(1, 60)]
    plan, pulses, d_r = [], [], [(0.8, 1)]
    t_prev = 0.3 * ns
    for j, lead in enumerate(PROBE_LEAD_PS):
        # a CK2 rise 2 ns past the last REFB edge (RSTB's retimed copy is low by then), and the
        # REF fall that brings RSTB to D `lead` before it
        k = _first(ck2x, t_prev + 2.0 * ns)
        fall = k - lead * 1e-12 - d_rstb - d_refb
        pulses.append(((t_prev + 0.3 * ns) / ns, fall / ns))      # its REFB edge releases RSTB
        plan.append((k, fall))
        if j < len(PROBE_LEAD_PS) - 1:
            pulses.append(((fall + 0.4 * ns) / ns, (fall + 0.9 * ns) / ns))   # this one lowers it
            d_r += [((fall + 0.5 * ns) / ns, 0), ((fall + 1.4 * ns) / ns, 1)]
            t_prev = fall + 0.9 * ns
    eb = divider_deck(env, "divider_edge", swing, cm, pulses, d_r, [(0.8, 0)], plan[-1][1] / ns + 2.0)
    ck2b = list(eb["ck2"][0])
    probes = []
    for k, fall in plan:
        t_r = _first(eb["refb"][0], fall - 0.2 * ns)
        t_rs = _first(eb["rstb"][0], t_r)
        t_ret = _last(ck2b, _first(eb["rstbr"][0], t_r))
        k_b = min(ck2b, key=lambda x: abs(x - k))             # k in this run
        if abs(k_b - k) > 5e-12:
            raise SimError(f"divider: the boundary run's CK2 rise sits {(k_b - k) * 1e12:.1f} ps "
                           "from the divider run's")
        if t_ret not in (k_b, _first(ck2b, k_b + 0.1 * ns)):
            raise SimError(f"divider: a probe was retimed by the CK2 rise at {t_ret / ns:.4f} ns, "
                           f"neither {k_b / ns:.4f} nor the next")
        probes.append((k_b - t_rs, t_ret == k_b, t_rs - t_r))
    taken = [p[0] for p in probes if p[1]]
    missed = [p[0] for p in probes if not p[1]]
    if not taken or not missed or min(taken) < max(missed):
        raise SimError("divider: the probes do not bracket the retiming flip-flop's setup: leads "
                       + ", ".join(f"{p[0] * 1e12:.1f} ps {'taken' if p[1] else 'missed'}" for p in probes))
    setup = (min(taken) + max(missed)) / 2
    out = divider_figures(env, e, d_rstb + setup)
    out.update({"setup": setup, "setup_bracket": (max(missed), min(taken)), "d_rstb": d_rstb,
                "probes": probes})
    return out


def _first(xs, after, before=None):
    s = [x for x in xs if x > after and (before is None or x < before)]
    if not s:
        raise SimError(f"no edge after {after * 1e9:.3f} ns")
    return s[0]


def _last(xs, before, after=None):
    s = [x for x in xs if x < before and (after is None or x > after)]
    if not s:
        raise SimError(f"no edge before {before * 1e9:.3f} ns")
    return s[-1]


def _whole(name, cycles):
    n = round(cycles)
    if abs(cycles - n) > 0.05:
        raise SimError(f"divider: {name}'s period is {cycles:.4f} cycles of the sine, not a whole number")
    return float(n)


def divider_figures(env, e, rstb_delay):
    ns = 1e-9
    ck2 = list(e["ck2"][0])
    refb = list(e["refb"][0])
    t_ck2 = 1 / float(np.polyfit(np.array(ck2[len(ck2) // 4:]),
                                 np.arange(len(ck2) - len(ck2) // 4, dtype=float), 1)[0])
    # the release: REFB's rise, the CK2 rise that retimed RSTB, FB's first rise
    t_r = _first(refb, (REF_PULSES[0][1] - 0.2) * ns, (REF_PULSES[0][1] + 1.5) * ns)
    t_rr = _first(e["rstbr"][0], _first(e["rstb"][0], t_r))
    t_ret = _last(ck2, t_rr)
    t_fb = _first(e["fb"][0], t_rr)
    t_launch = _last(ck2, t_fb)
    n = round((t_launch - t_ret) / t_ck2)
    out = {"release_ck2": float(n), "rstb_delay": rstb_delay, "fb_delay": t_fb - t_launch,
           "t_ck2": t_ck2, "t_r": t_r, "t_ret": t_ret, "t_fb": t_fb}
    # the release rule on it: the first CK2 rise after REFB + div_rstb_delay_s retimes RSTB
    t_c = _first(ck2, t_r + rstb_delay)
    out["check"] = (t_c == t_ret, t_c - t_r - rstb_delay)
    # FB's period: its first two rises after the release
    fb = [x for x in e["fb"][0] if x >= t_fb - 1e-12]
    if len(fb) < 2:
        raise SimError("divider: no second FB rise after the release")
    # DCO cycles per FB period, counted: the sine's cycles between two FB rises, a whole number
    # since the tank's edges launch FB's (the edges at tmax 20 ps time it to ~1 ps: 0.003 cycles)
    out["fb_period"] = fb[1] - fb[0]
    out["div_ratio"] = _whole("FB", out["fb_period"] * F_TANK)
    # CNT: from CNTEN's rise (pulse 0's REFB edge) to its fall (pulse 1's)
    t_on = t_r
    t_off = _first(refb, (REF_PULSES[1][1] - 0.2) * ns)
    cr = [x for x in e["cnt"][0] if t_on < x < t_off + 2 * ns]
    cf = [x for x in e["cnt"][1] if t_on < x < t_off + 2 * ns]
    if len(cr) < 4:
        raise SimError(f"divider: CNT rose {len(cr)} times while CNTEN was high")
    per = float(np.polyfit(np.arange(len(cr), dtype=float), np.array(cr), 1)[0])
    out["cnt_period"] = per
    out["cnt_ratio"] = _whole("CNT", per * F_TANK)
    late_edges = [x for x in list(e["cnt"][0]) + list(e["cnt"][1]) if x > t_off + 4 * t_ck2]
    if late_edges:
        raise SimError(f"divider: CNT still toggles {(late_edges[0] - t_off) / ns:.3f} ns after "
                       "the REFB edge that lowers CNTEN")
    out["cnt_start"] = cr[0] - t_on
    out["cnt_stop"] = max(x for x in cr + cf) - t_off
    out["cnt_en_delay"] = max(out["cnt_start"], out["cnt_stop"])
    # REFB's rise after REF's rise, for pulse 1 (5 ns high)
    t_ref = _first(e["ref"][0], (REF_PULSES[1][0] - 0.2) * ns)
    out["refb_after_ref"] = t_off - t_ref
    return out


# ---------------------------------------------------------------- the detector

def pfd_task(env):
    """benches/pfd.py's nominal sample: prime run, the session after EARLY (its first range), the
    session after LATE about that flip point (each again over +-32 ps if outside)."""
    states, d_ref, _power, skew = pfd.prime_run(env)
    r1, n1 = pfd.RANGE_STEPS[env.corner]
    e = None
    for c, r, n in ((pfd.CENTRE_PS[env.corner], r1, n1), (0.0, pfd.WIDE_PS, pfd.WIDE_STEPS)):
        e = pfd.session(env, "pfd_after_early", states["early"], d_ref, "early", c, r, n)
        if e is not None:
            break
    if e is None:
        raise SimError("pfd: the flip point after EARLY lies outside +-32 ps")
    l_ = None
    for c, r, n in ((e["nominal"] * 1e12, pfd.RANGE2_PS, pfd.STEPS2), (0.0, pfd.WIDE_PS, pfd.WIDE_STEPS)):
        l_ = pfd.session(env, "pfd_after_late", states["late"], d_ref, "late", c, r, n)
        if l_ is not None:
            break
    if l_ is None:
        raise SimError("pfd: the flip point after LATE lies outside +-32 ps")
    return {"flip_early": e["flip"], "flip_late": l_["flip"],
            "dec": {"late_0p125": e["0p125"]["t_dec"], "late_5": e["5"]["t_dec"],
                    "early_0p125": l_["0p125"]["t_dec"], "early_5": l_["5"]["t_dec"]},
            "prime_skew_ps": skew}


# ---------------------------------------------------------------- tasks side by side

def _task(fn, *args):
    """Runs one measurement in a worker process: (result, error, its printed lines, CPU s)."""
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    buf = io.StringIO()
    res, err = None, None
    with contextlib.redirect_stdout(buf):
        try:
            res = fn(*args)
        except (SimError, OSError, ValueError, ArithmeticError, IndexError, KeyError,
                subprocess.SubprocessError, np.linalg.LinAlgError) as exc:
            err = f"{type(exc).__name__}: {exc}"
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime
    return res, err, buf.getvalue(), cpu


# ---------------------------------------------------------------- ranges and the file

# generous plausibility ranges (SI units); a value outside fails the bench
def _inv2(f):
    return f ** -2


RANGES = {
    "dco_a0_s2": (_inv2(4.0e9), _inv2(2.5e9)),       # CB 0 FT 0 between 2.5 and 4 GHz
    "dco_ft_s2": (_inv2(3e9) * 2 * 20e3 / 3e9, _inv2(3e9) * 2 * 1e6 / 3e9),  # 20 kHz..1 MHz a unit
    "dco_kvbn_hz_v": (-20e9, -0.1e9),                 # -20 to -0.1 MHz a mV
    "dco_kick_v": (-0.05, 0.05),
    "dco_tau_vbn_s": (0.01e-6, 100e-6),              # a slow filter is a design value: the model judges it
    "dco_code_lag_s": (-1e-9, 1e-9),
    "dco_cbrec_hz_unit": (-150e3, 150e3),            # up to ~0.7 of a band a unit either way
    "dco_cbrec_tau_s": (5e-9, 2e-6),
    "div_ratio": (29.5, 30.5),       # a miscounting divider gives 28, 29, 31 or 32
    "div_release_ck2": (7, 9),
    "div_rstb_delay_s": (0.0, 1e-9),
    "div_fb_delay_s": (0.0, 0.6e-9),
    "cnt_ratio": (3.9, 4.1),
    "cnt_en_delay_s": (0.0, 2e-9),
    "refb_after_ref_s": (4.5e-9, 5.5e-9),
    "pfd_flip_late_s": (-30e-12, 30e-12),
    "pfd_flip_early_s": (-30e-12, 30e-12),
    "pfd_dec_near_s": (0.0, 2e-9),
    "pfd_dec_far_s": (0.0, 2e-9),
    "pfd_setup_s": (0.0, 0.5e-9),
    "outbuf_en_step_hz": (-1e6, 1e6),
}
for _k in range(NB_CB):
    # bit k alone: 2^k bands of 0.5 to 10 MHz at 3 GHz
    RANGES[f"dco_w{_k}_s2"] = (_inv2(3e9) * 2 * (1 << _k) * 0.5e6 / 3e9,
                               _inv2(3e9) * 2 * (1 << _k) * 10e6 / 3e9)
ORDER = (["dco_a0_s2"] + [f"dco_w{k}_s2" for k in range(NB_CB)] +
         ["dco_ft_s2", "dco_kvbn_hz_v", "dco_kick_v", "dco_tau_vbn_s", "dco_code_lag_s",
          "dco_cbrec_hz_unit", "dco_cbrec_tau_s",
          "div_ratio", "div_release_ck2", "div_rstb_delay_s", "div_fb_delay_s", "cnt_ratio",
          "cnt_en_delay_s", "refb_after_ref_s", "pfd_flip_late_s", "pfd_flip_early_s",
          "pfd_dec_near_s", "pfd_dec_far_s", "pfd_setup_s", "outbuf_en_step_hz"])
SOURCE = {
    "dco_a0_s2": "dco_low (kvbn-corrected)", "dco_ft_s2": "dco_step (kvbn-corrected)",
    "dco_kvbn_hz_v": "dco_iref less dco_step", "dco_kick_v": "dco_cold",
    "dco_tau_vbn_s": "dco_ac", "dco_code_lag_s": "dco_step",
    "dco_cbrec_hz_unit": "dco_cbrec less dco_cbrec_hold", "dco_cbrec_tau_s": "dco_cbrec less dco_cbrec_hold",
    "div_ratio": "divider",
    "div_release_ck2": "divider", "div_rstb_delay_s": "divider, divider_edge",
    "div_fb_delay_s": "divider", "cnt_ratio": "divider", "cnt_en_delay_s": "divider",
    "refb_after_ref_s": "divider", "pfd_flip_late_s": "pfd", "pfd_flip_early_s": "pfd",
    "pfd_dec_near_s": "pfd", "pfd_dec_far_s": "pfd", "pfd_setup_s": "Liberty (pfd.SETUP_NS)",
    "outbuf_en_step_hz": "outbuf, dco_ac"}
for _k in range(NB_CB):
    SOURCE[f"dco_w{_k}_s2"] = ("dco_step, dco_low" if _k == NB_CB - 1 else
                               "dco_mid, dco_step, dco_low, dco_ac shares")


def write_params(path, corner, vals, cpu, keys):
    with open(path, "w") as f:
        f.write(f"# kurrin-coil loop model parameters at corner {corner} (schematic), written by "
                "benches/model.py\n")
        f.write("# from the ngspice runs of one run of the model bench (the measurement, its CPU): "
                + ", ".join(f"{n} ({c:.1f} s)" for n, c in cpu) + "\n")
        f.write("# SI units: s, s^2, Hz, Hz/V, V; see model/params.h\n")
        f.write(f"corner = {corner}\n")
        for k in keys:
            v = vals[k]
            text = " ".join(f"{x:.6e}" for x in v) if isinstance(v, list) else f"{v:.9e}"
            f.write(f"{k} = {text}    # {SOURCE[k]}\n")


# ---------------------------------------------------------------- main

def main():
    t_wall = time.time()
    env = pllsim.Env.from_signoff()
    log(f"corner {env.corner}, vdd {env.vdd} V, run folder {env.dir}")
    ctx = multiprocessing.get_context("fork")
    cpu, failed, res = [], [], {}

    def collect(name, fut):
        r, err, text, c = fut.result()
        for ln in text.splitlines():
            if ln.strip():
                print(("# " + ln) if not ln.startswith("#") else ln)
        print(f"# cpu {name} {c:.1f} s", flush=True)
        cpu.append((name, c))
        if err:
            log(f"{name} failed: {err}")
            failed.append(name)
        res[name] = r

    with concurrent.futures.ProcessPoolExecutor(max_workers=pllsim.procs(WORKERS), mp_context=ctx) as pool:
        jobs = {
            # the two longest first
            "dco_cbrec": pool.submit(_task, dco_cbrec, env, "dco_cbrec", *CBREC_CB),
            "dco_cbrec_hold": pool.submit(_task, dco_cbrec, env, "dco_cbrec_hold", CBREC_CB[1],
                                          CBREC_CB[1]),
            "dco_step": pool.submit(_task, dco_step, env, "dco_step"),
            "pfd": pool.submit(_task, pfd_task, env),
            "dco_iref": pool.submit(_task, dco_anchor, env, "dco_iref", STEP_CB, STEP_FT[0], IREF_UP),
            "dco_low": pool.submit(_task, dco_anchor, env, "dco_low", 0, 0),
            "dco_mid": pool.submit(_task, dco_anchor, env, "dco_mid", STEP_CB - 1, STEP_FT[0]),
            "dco_cold": pool.submit(_task, dco_cold, env, "dco_cold"),
            "dco_ac": pool.submit(_task, dco_ac, env, "dco_ac"),
        }
        for mod in NOISE:
            for name, fn in mod.TASKS.items():
                jobs[name] = pool.submit(_task, fn, env)
        collect("dco_step", jobs.pop("dco_step"))
        step = res["dco_step"]
        if step is not None:
            # the sine of the divider and outbuf runs: the tank at band STEP_CB, from dco_step
            jobs["divider"] = pool.submit(_task, divider_task, env, step["swing"], step["cm"])
            jobs["outbuf"] = pool.submit(_task, outbuf_task, env, step["swing"], step["cm"])
        for name, fut in jobs.items():
            collect(name, fut)
    total = sum(c for _, c in cpu)
    print(f"# cpu measurements {total:.1f} s", flush=True)
    if failed:
        print(f"# cpu total {total:.1f} s")
        log("no model.params: failed measurements: " + ", ".join(failed))
        return 1

    vals, notes = derive(env, res)
    keys = list(ORDER)
    for mod in NOISE:
        nv, nn = mod.derive(env, res, dict(vals))
        missing = [k for k in nv if k not in mod.RANGES or k not in mod.SOURCE]
        if missing:
            raise SimError(f"{mod.__name__}: no range or source for " + ", ".join(missing))
        vals.update(nv)
        notes += nn
        RANGES.update(mod.RANGES)
        SOURCE.update(mod.SOURCE)
        keys += list(nv)
    for ln in notes:
        log(ln)

    def inside(k):
        lo, hi = RANGES[k]
        xs = vals[k] if isinstance(vals[k], list) else [vals[k]]
        return bool(xs) and all(lo <= x <= hi for x in xs)

    def show(v):
        return " ".join(f"{x:.4e}" for x in v) if isinstance(v, list) else f"{v:.6e}"

    bad = [k for k in keys if not inside(k)]
    for k in keys:
        log(f"{k} = {show(vals[k])}" + ("   OUT OF RANGE " + f"[{RANGES[k][0]:.3e}, {RANGES[k][1]:.3e}]"
                                        if k in bad else ""))
    if bad:
        print(f"# cpu total {total:.1f} s")
        log("no model.params: out of range: " + ", ".join(bad))
        return 1
    path = os.path.join(env.dir, "model.params")
    write_params(path, env.corner, vals, cpu, keys)
    log(f"wrote {path}")

    # the C++ loop model on them
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    err = run_model(path)
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cm = c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime
    print(f"# cpu model {max(cm, 0.0):.1f} s")
    print(f"# cpu total {total + cm:.1f} s (wall {time.time() - t_wall:.0f} s)")
    if err:
        log(err)         # the last line: the sign-off tool shows it as the reason
        return 1
    return 0


def run_model(path):
    """build/model/pll_model on the parameters, its output passed through; an error or None."""
    exe = os.path.join(ROOT, MODEL)
    if not os.access(exe, os.X_OK):
        return (f"the C++ loop model ({MODEL}) is not built: model.params is written, and no "
                "model figure comes from this run")
    r = subprocess.run([exe, path], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(r.stdout)
    sys.stdout.flush()
    if r.returncode != 0:
        return f"{MODEL} exited with {r.returncode}"
    return None


def derive(env, r):
    """The keys of model/params.h from the measurements; notes for the log."""
    notes = []
    st, si = r["dco_step"], r["dco_iref"]
    # VBN's gain: dco_iref against dco_step before its step, over the same window
    kv = (si["f"] - st["f_anchor"]) / (si["vbn"] - st["vbn_anchor"])
    notes.append(f"kvbn: {kv / 1e9:.4f} MHz/mV at CB {STEP_CB} FT {STEP_FT[0]}: {st['f_anchor'] / 1e6:.4f} and "
                 f"{si['f'] / 1e6:.4f} MHz, VBN {1e3 * (si['vbn'] - st['vbn_anchor']):.3f} mV higher with IREF "
                 f"x{IREF_UP}")

    def settled(f, vbn, vbn0):
        return f - kv * (vbn - vbn0)

    n_u = STEP_FT[1] - STEP_FT[0]
    f1 = settled(st["f1"], st["vbn1"], st["vbn0"])
    f2 = settled(st["f2"], st["vbn2"], st["vbn0"])
    ft = (f2 ** -2 - f1 ** -2) / n_u
    lo, hi = r["dco_low"], r["dco_mid"]
    f_lo = settled(lo["f"], lo["vbn"], lo["vbn0"])
    f_hi = settled(hi["f"], hi["vbn"], hi["vbn0"])
    a0 = f_lo ** -2
    t64 = f1 ** -2 - STEP_FT[0] * ft                   # CB 64 FT 0
    t63 = f_hi ** -2 - STEP_FT[0] * ft                 # CB 63 FT 0
    w6 = t64 - a0
    rest = t63 - a0                                    # bits 0..5 together
    sh = r["dco_ac"]["share"]
    w = [rest * s / sum(sh) for s in sh] + [w6]
    vals = {"dco_a0_s2": a0, "dco_ft_s2": ft, "dco_kvbn_hz_v": kv,
            "dco_kick_v": r["dco_cold"]["kick"], "dco_tau_vbn_s": r["dco_ac"]["tau"],
            "dco_code_lag_s": st["lag"]}
    for k in range(NB_CB):
        vals[f"dco_w{k}_s2"] = w[k]
    notes.append(f"dco_low: {lo['f'] / 1e6:.4f} MHz, VBN above DC {1e3 * (lo['vbn'] - lo['vbn0']):+.3f} mV,"
                 f" settled {f_lo / 1e6:.4f} MHz; halves {lo['f_halves'][0] / 1e6:.4f}, "
                 f"{lo['f_halves'][1] / 1e6:.4f} MHz; swing {lo['swing']:.3f} V, common mode {lo['cm']:.4f} V, "
                 f"tail {lo['tail']:.4f} V")
    notes.append(f"dco_mid: {hi['f'] / 1e6:.4f} MHz, VBN above DC {1e3 * (hi['vbn'] - hi['vbn0']):+.3f} mV,"
                 f" settled {f_hi / 1e6:.4f} MHz; halves {hi['f_halves'][0] / 1e6:.4f}, "
                 f"{hi['f_halves'][1] / 1e6:.4f} MHz; swing {hi['swing']:.3f} V, common mode {hi['cm']:.4f} V, "
                 f"tail {hi['tail']:.4f} V")
    for nm, s in (("dco_step", st),):
        notes.append(f"{nm}: {s['f1'] / 1e6:.4f} -> {s['f2'] / 1e6:.4f} MHz at the step, lag "
                     f"{s['lag'] * 1e12:.1f} ps after the driver's input edge, drift "
                     f"{s['drift'] / 1e12:+.3f} MHz/us, fit residual {s['resid_rms']:.2e} cycles, "
                     f"VBN above DC {1e3 * (s['vbn1'] - s['vbn0']):+.3f} / {1e3 * (s['vbn2'] - s['vbn0']):+.3f} mV, "
                     f"swing {s['swing']:.3f} V, common mode {s['cm']:.4f} V")
    notes.append(f"fine unit: {ft:.4e} s^2 ({(f1 - f2) / n_u / 1e3:.1f} kHz at band {STEP_CB}); "
                 f"code lag {st['lag'] * 1e12:.1f} ps")
    # the coarse bank's recovery after CB 64 -> 63 (64 units off)
    cr = cbrec_figures(r["dco_cbrec"], r["dco_cbrec_hold"])
    n_off = CBREC_CB[0] & ~CBREC_CB[1]
    fine_hz = (f1 - f2) / n_u
    vals["dco_cbrec_hz_unit"] = cr["amp"] / n_off
    vals["dco_cbrec_tau_s"] = cr["tau"]
    notes.append(f"dco_cbrec: CB {CBREC_CB[0]} -> {CBREC_CB[1]} ({n_off} units off): A {cr['amp'] / 1e6:+.4f} MHz "
                 f"({cr['amp'] / fine_hz:+.2f} fine codes, {cr['amp'] / n_off / 1e3:+.3f} kHz a unit), area "
                 f"{cr['area']:+.4f} cycles ({cr['area_run']:+.4f} in the run, {cr['tail']:+.4f} past it), "
                 f"tau = area / A {cr['tau'] * 1e9:.1f} ns; the first "
                 f"{CBREC_SKIP_NS - CBREC_WIN_NS / 2:g} ns against a clean step at the edge {cr['fast']:+.4f} cycles "
                 "(not modelled)")
    notes.append("dco_cbrec: deviation (MHz) at " + ", ".join(
        f"{x * 1e9:.0f} ns {v / 1e6:+.3f}" for x, v in list(zip(cr["x"], cr["dev"]))[::5]) +
        f" after the driver's edge; against VM's sag x from {CBREC_FIT_NS:g} ns: a {cr['ka'] / 1e9:+.5f} MHz/mV, "
        f"b {cr['kb'] / 1e12:+.3e} MHz/mV^2, residual {cr['resid'] / 1e3:.1f} kHz rms")
    notes.append(f"dco_cbrec: VM {cr['vm0']:.4f} V before the step, lowest {cr['vm_low']:.4f} V at "
                 f"{cr['t_low'] * 1e9:.1f} ns (sag {1e3 * cr['sag']:.1f} mV below the held run), "
                 f"time constant {cr['tau_vm'] * 1e9:.1f} ns (from {CBREC_VM_NS:g} ns on), "
                 f"{1e3 * cr['vm_end']:.1f} mV under at the end; VBN within {1e3 * cr['dvbn']:.3f} mV "
                 "of the held run's")

    def law(cb, n):
        return (a0 + sum(w[k] for k in range(NB_CB) if (cb >> k) & 1) + ft * n) ** -0.5

    notes.append("law: f(0,0) {:.4f}, f(64,16) {:.4f}, f(127,32) {:.4f} MHz; band steps 0->1 {:.4f}, "
                 "63->64 {:.4f}, 126->127 {:.4f} MHz; bit weights over 2^k w0: {}".format(
                     law(0, 0) / 1e6, law(64, 16) / 1e6, law(127, 32) / 1e6,
                     (law(0, 16) - law(1, 16)) / 1e6, (law(63, 16) - law(64, 16)) / 1e6,
                     (law(126, 16) - law(127, 16)) / 1e6,
                     " ".join(f"{w[k] / (w[0] * (1 << k)):.4f}" for k in range(NB_CB))))
    ac = r["dco_ac"]
    notes.append("dco_ac: small-signal resonance (MHz) at CB 0, 1, 2, 4, 8, 16, 32, 64, 64 + 1 fF a "
                 "side: " + " ".join(f"{x / 1e6:.3f}" for x in ac["f_res"]) +
                 f"; VBN's corner {ac['f3'] / 1e3:.1f} kHz")
    cold = r["dco_cold"]
    notes.append(f"dco_cold: swing at 90 % of its peak {cold['peak']:.3f} V at {cold['t_osc'] * 1e9:.2f} ns; "
                 f"VBN - V(IREF) {1e3 * cold['dv0']:+.3f} mV at the DC point; VBN above its DC value "
                 f"{1e3 * cold['kick']:+.3f} mV over the next {KICK_WIN_NS:g} ns")
    # outbuf
    ob = r["outbuf"]
    d_tp = ob["c1"]["tp"] - ob["c0"]["tp"]
    d_tn = ob["c1"]["tn"] - ob["c0"]["tn"]
    sens = ac["sens"]
    step_hz = -(F_TARGET ** 3 / 2) * sens * (d_tp + d_tn) / 2
    vals["outbuf_en_step_hz"] = step_hz
    notes.append(f"outbuf: input C EN 1 / EN 0, TP {ob['c1']['tp'] * 1e15:.4f} / {ob['c0']['tp'] * 1e15:.4f} fF, "
                 f"TN {ob['c1']['tn'] * 1e15:.4f} / {ob['c0']['tn'] * 1e15:.4f} fF (EN 0 -> 1: "
                 f"{d_tp * 1e18:+.2f} / {d_tn * 1e18:+.2f} aF); the tank's 1/f^2 {sens * 1e-15:.4e} s^2 "
                 f"for 1 fF a side; step {step_hz / 1e3:+.3f} kHz at {F_TARGET / 1e9:g} GHz")
    # divider
    dv = r["divider"]
    vals.update({"div_ratio": dv["div_ratio"], "div_release_ck2": dv["release_ck2"],
                 "div_rstb_delay_s": dv["rstb_delay"], "div_fb_delay_s": dv["fb_delay"],
                 "cnt_ratio": dv["cnt_ratio"], "cnt_en_delay_s": dv["cnt_en_delay"],
                 "refb_after_ref_s": dv["refb_after_ref"]})
    notes.append(f"divider release: REFB {dv['t_r'] * 1e9:.4f} ns, RSTB at the retiming flip-flop's D "
                 f"{dv['d_rstb'] * 1e12:.1f} ps after it; retimed by the CK2 rise at {dv['t_ret'] * 1e9:.4f} ns; "
                 f"FB {dv['release_ck2']:.0f} CK2 periods and {dv['fb_delay'] * 1e12:.1f} ps after it, at "
                 f"{dv['t_fb'] * 1e9:.4f} ns; REFB + div_rstb_delay_s lies {dv['check'][1] * 1e12:.0f} ps before "
                 "the retiming CK2 rise" + ("" if dv["check"][0] else ", which is NOT the rule's"))
    notes.append("divider boundary run, RSTB's lead at D before a CK2 rise: " +
                 ", ".join(f"{p[0] * 1e12:.1f} ps {'taken' if p[1] else 'missed'}" for p in dv["probes"]) +
                 f"; the retiming flip-flop's setup {dv['setup'] * 1e12:.1f} ps (between "
                 f"{dv['setup_bracket'][0] * 1e12:.1f} and {dv['setup_bracket'][1] * 1e12:.1f}; the kit's "
                 f"Liberty gives {pfd.SETUP_NS[env.corner] * 1e3:.0f} ps)")
    if not dv["check"][0]:
        raise SimError("divider: the release rule misses the divider run's release")
    notes.append(f"divider: CK2 period {dv['t_ck2'] * 1e12:.2f} ps; CNT starts {dv['cnt_start'] * 1e12:.1f} ps "
                 f"and stops {dv['cnt_stop'] * 1e12:.1f} ps after REFB's rise; FB's period {dv['fb_period'] * 1e12:.1f} ps, "
                 f"CNT's {dv['cnt_period'] * 1e12:.2f} ps (edges at tmax {TMAX_DIV_PS} ps)")
    # detector
    p = r["pfd"]
    for k, v in p["dec"].items():
        if v is None:
            raise SimError(f"pfd: no decision {k}")
    vals.update({"pfd_flip_late_s": p["flip_late"], "pfd_flip_early_s": p["flip_early"],
                 "pfd_dec_near_s": max(p["dec"]["late_0p125"], p["dec"]["early_0p125"]),
                 "pfd_dec_far_s": max(p["dec"]["late_5"], p["dec"]["early_5"]),
                 "pfd_setup_s": pfd.SETUP_NS[env.corner] * 1e-9})
    notes.append("pfd: decision times (ps) " + ", ".join(f"{k} {v * 1e12:.1f}" for k, v in p["dec"].items()))
    return vals, notes


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, OSError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
