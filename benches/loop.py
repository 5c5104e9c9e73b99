#!/usr/bin/env python3
"""The `loop` bench: the corner's closed loop on transistors, and the loop model against it
(architecture, "Transistor loop run", R1, R10; design review N8, N10, N14, N20).

A command bench of the sign-off tool, in $SIGNOFF_DIR at the corner it sets. At every corner, from
the start and side by side with the rest, the model's block runs (ModelRuns: benches/model.py's
dco_step, pfd and divider tasks), which with the dco fit give the model's parameters.

The whole loop (`make loop-whole`, at tt unless LOOP_CORNERS names others; LOOP_FORM=whole):
  1. dco fit: the dco level with its real loads at four code settings, then two in the band they
     predict; 1/f^2 = a0 + a_cb*CB + a_ft*FT, the band and fine code for 3.0 GHz;
  2. pre-runs A and B: the whole transistor loop (pll_top) with the logic idle at that preset,
     VBN at its DC point and above it: the VBN preset at which VBN rests (L1), the DCO's
     frequency and FB's edges there; the fine preset corrected, REF placed so that FB is late by
     START_ERR_PS at the first decision;
  3. the closed loop (manual start, search and restart disabled, the acquisition gear forced,
     the whole pll_ctrl in d_cosim) for loop_cycles(), and beside it the third pre-run: the closed
     loop's start codes held, which gives the model its start frequency (N14; its drift is
     printed, not given to the model: docs/notes/loop-held-drift.md).
The two-run form (CI's form at every corner, design review N8, N26), two_run():
  1. the dco fit (its four first runs); 2. two 45 ns pre-runs of pll_top at the fit's preset, side
  by side, with VBN preset at two levels: the VBN preset at which VBN rests (as the whole loop's)
  and the fine preset's correction; a held-code run at the corrected codes and that VBN preset
  (logic idle): the DCO's frequency at the first decision and its drift, FB's rise, refbuf's
  delay; 3. beside each other: ten
  cycles of pll_top from +20 ps and from -20 ps (REF placed on the held run's FB edges, the logic
  released within the cycle before), and the settling run (benches/settle.py: the detector,
  refbuf, capture flip-flops, drivers and logic on transistors and in d_cosim; the oscillator
  and dividers behavioural, on the fit's law and the held run's start frequency, with no drift).
Both forms print start_drift_khz_us, the DCO's drift at fixed codes at the first decision (the
held-code run's, or the whole loop's third pre-run's, 5 ns windows from 20 to 45 ns; design review
N21, N27). The settling run's or the whole loop's waveform gives (read_closed_loop): settle_cycles,
hold_after_settle, hold_err_ps (the lock rows; the two-run form prints it only when both
transistor runs show ten FB edges, as the held run does, and a correction of the right sign),
lock_flag, gear, f1_ppm, power_mw (the whole loop's hold window; in the two-run form the +20 ps
run's ten cycles), the decisions table (loop_cycles.csv), stalled_decisions, decision_max_ps,
strongarm_vs_captured, the in-loop flip points and the latency. Then build/model/loop_compare
runs the model from each compared run's state and prints the measure of the README ("The model
against the transistors"): model_err_pct, the largest of its comparisons. Exit status is
non-zero when a simulation fails or a measure can't be read; a loop that does not hold lock
leaves hold_err_ps unprinted, so that the lock rows fail as unmeasured.
"""
import concurrent.futures
import math
import multiprocessing
import os
import subprocess
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pllsim  # noqa: E402  (deck writing and waveform reading shared by the loop benches)
import model as model_bench  # noqa: E402  (the model's block runs: dco_step, pfd, divider)
import settle  # noqa: E402  (the two-run form's settling run: behavioural oscillator and dividers)

F_TARGET = 3.0e9
# FB starts late by START_ERR_PS: several times the limit cycle that a memoryless detector
# leaves in the acquisition gear (the behavioural loop, `make behav`, holds within about 5 ps),
# so that the run shows the slew, the zero crossing and the return to the limit cycle, and short
# enough that settling and the hold window fit in the bench's time (architecture, "Sign-off and
# CI").
START_ERR_PS = 18.0
HOLD_CYCLES = 40         # the hold window: 40 reference cycles from the settling cycle on
SETTLE_ALLOW = 1.3       # cycles allowed for settling, in the slew's estimate for START_ERR_PS
PPM_LIMIT = 100.0
GEAR_ACQ = 0             # gear input code of the acquisition gear (Kp 3, Ki 1/16: GAIN_ACQ)
KP_ACQ = 3.0             # its proportional step, fine codes (GAIN_ACQ reset value)
PRE_CYCLES = 4           # each pre-run's reference cycles: the drift is read from DRIFT_FROM_NS on
DRIFT_FROM_NS = 20.0     # drift windows start here, past the start's kick and its settling (~15 ns)
START_DRIFT_TO_NS = 45.0 # the start drift (start_drift_khz_us): its windows end here, past the first
                         # decision (17 to 27 ns) by a reference cycle and more
RELEASE_AFTER_NS = 12.0  # the closed loop's logic is released after this, on the pre-run's FB edges
B_ABOVE_IREF = 1.0e-3   # pre-run B's VBN preset: this far above the dco fit's mean V(IREF)
DRIFT_WINDOW = 5e-9      # 15 DCO cycles a window
# The corners whose whole transistor loop runs in one piece in CI: none. tt's whole loop took
# 31.7 minutes of a run's 30 and CI 3.70 CPU-hours of its 3 (clean-clone CI of commit d54b46f); the
# two-run form serves at every corner and `make loop-whole` runs the whole loop (design review N8,
# N26; docs/notes/loop-corners-ci.md)
RUN_CORNERS = ()
# LOOP_FORM=whole runs the whole loop at any corner (make, make loop-whole), LOOP_FORM=two-run the
# two-run form
FORM = os.environ.get("LOOP_FORM", "")
DIV_RATIO = 30           # DCO cycles an FB period
TEN_CYCLES = 10          # the two-run form's transistor cycles after release (R10)
TEN_ERR_PS = 20.0        # their start, FB late (+) and early (-), in the acquisition gear
TWO_RUN_PRE_CYCLES = 4   # the two-run form's pre-runs: 45 ns, VBN's slope and the frequency from 20 ns on (75 cycles)
COMPARE = os.path.join(ROOT, "build", "model", "loop_compare")
CODES_FROM_LOGIC_MIN_NS = pllsim.CODES_FROM_LOGIC_NS   # a release before this finds the presets


def slew_ps(k_ft_hz):
    """The acquisition gear's phase move a reference cycle: KP_ACQ fine codes held one cycle move
    FB by KP_ACQ k_ft / F of a reference period."""
    return KP_ACQ * k_ft_hz / F_TARGET * pllsim.T_REF * 1e12


def loop_cycles(k_ft_hz):
    """Reference cycles after release, fixed before the run: the slew's estimate of the cycles
    that remove START_ERR_PS and 30 % more (the overshoot and the return to the limit cycle; at
    tt the transistor loop with the whole logic settled in 15 cycles against the estimate's 14,
    the behavioural loop in 11), then the hold window."""
    return math.ceil(SETTLE_ALLOW * START_ERR_PS / slew_ps(k_ft_hz)) + HOLD_CYCLES


def pre_line(slope, wins, t):
    """The DCO frequency at t on the least-squares line of a held-code run's windows."""
    mt = sum(x for x, _ in wins) / len(wins)
    mf = sum(f for _, f in wins) / len(wins)
    return mf + slope * (t - mt)


class ModelRuns:
    """The model's block runs at this corner, side by side with the loop's from the start:
    benches/model.py's dco_step (the fine code's lag), pfd (the detector's flip points and
    decision times) and divider (the dividers' and REFB's delays) tasks, in two worker processes
    forked before any thread starts. With this bench's dco fit (the law) they give the loop
    model's parameters (params()); none comes from a run the model is compared with (N10)."""

    def __init__(self, env):
        self.env = env
        ctx = multiprocessing.get_context("fork")
        self.pool = concurrent.futures.ProcessPoolExecutor(max_workers=pllsim.procs(2), mp_context=ctx)
        self.jobs = {"dco_step": self.pool.submit(model_bench._task, model_bench.dco_step, env,
                                                  "dco_step"),
                     "pfd": self.pool.submit(model_bench._task, model_bench.pfd_task, env)}

    def _collect(self, name, res):
        r, err, text, cpu = self.jobs.pop(name).result()
        for ln in text.splitlines():
            if ln.strip():
                log(f"model's {name}: {ln.lstrip('# ')}")
        log(f"model's {name}: cpu {cpu:.1f} s")
        if err:
            raise pllsim.SimError(f"the model's block run {name} failed: {err}")
        res[name] = r

    def params(self, fit):
        """Waits for the runs and writes the model's parameters (compare.params in the run folder);
        its path, or None when a run failed or a value is out of its range (logged)."""
        res = {}
        try:
            self._collect("dco_step", res)
            st = res["dco_step"]
            self.jobs["divider"] = self.pool.submit(model_bench._task, model_bench.divider_task,
                                                    self.env, st["swing"], st["cm"])
            self._collect("pfd", res)
            self._collect("divider", res)
        except pllsim.SimError as e:
            log(str(e))
            return None
        finally:
            self.pool.shutdown()
        dv, pf = res["divider"], res["pfd"]
        vals = {"dco_a0_s2": fit.a0, "dco_ft_s2": fit.a_ft, "dco_code_lag_s": st["lag"],
                "div_ratio": dv["div_ratio"], "div_release_ck2": dv["release_ck2"],
                "div_rstb_delay_s": dv["rstb_delay"], "div_fb_delay_s": dv["fb_delay"],
                "cnt_ratio": dv["cnt_ratio"], "cnt_en_delay_s": dv["cnt_en_delay"],
                "refb_after_ref_s": dv["refb_after_ref"],
                "pfd_flip_late_s": pf["flip_late"], "pfd_flip_early_s": pf["flip_early"],
                "pfd_dec_near_s": max(pf["dec"]["late_0p125"], pf["dec"]["early_0p125"]),
                "pfd_dec_far_s": max(pf["dec"]["late_5"], pf["dec"]["early_5"]),
                "pfd_setup_s": model_bench.pfd.SETUP_NS[self.env.corner] * 1e-9}
        src = {"dco_a0_s2": "this bench's dco fit", "dco_ft_s2": "this bench's dco fit",
               "dco_code_lag_s": "dco_step", "pfd_setup_s": "Liberty (pfd.SETUP_NS)"}
        for k in range(pllsim.NB_CB):
            vals[f"dco_w{k}_s2"] = fit.a_cb * (1 << k)
            src[f"dco_w{k}_s2"] = "this bench's dco fit (a_cb 2^k)"
        bad = []
        for k, v in vals.items():
            lo, hi = model_bench.RANGES[k]
            if v is None or not lo <= v <= hi:
                bad.append(f"{k} = {v}")
        if bad:
            log("the model's parameters out of range: " + ", ".join(bad))
            return None
        path = os.path.join(self.env.dir, "compare.params")
        with open(path, "w") as f:
            f.write(f"# kurrin-coil loop model parameters at corner {self.env.corner} (schematic), "
                    "written by benches/loop.py from its dco fit and the model's block runs\n")
            f.write(f"corner = {self.env.corner}\n")
            for k, v in vals.items():
                f.write(f"{k} = {v:.9e}    # {src.get(k, 'pfd' if k.startswith('pfd') else 'divider')}\n")
        log(f"the model's parameters: " + ", ".join(f"{k} {v:.4e}" for k, v in vals.items()))
        return path


def compare(env, name, params, state, errs, held=None):
    """build/model/loop_compare on a run's phase a decision (errs, s, from the first after
    release; held: the held-code run's at the same REF edges): the model from the same state,
    the measure of the README ("The model against the transistors"). Prints its figures with
    the run's name; returns model_err_pct, or None when it can't be had (logged)."""
    d = os.path.join(env.dir, f"compare_{name}")
    os.makedirs(d, exist_ok=True)
    st, tr = os.path.join(d, "state.txt"), os.path.join(d, "traj.csv")
    with open(st, "w") as f:
        for k, v in state.items():
            # the integral preset exactly (a multiple of 1/2048), the rest to 10 digits
            f.write(f"{k} = {v}\n" if isinstance(v, (int, str)) else
                    f"{k} = {v:.11f}\n" if k == "fine" else f"{k} = {v:.9e}\n")
    with open(tr, "w") as f:
        if held is None:
            f.write("cycle,err_s\n")
            f.writelines(f"{k},{e:.6e}\n" for k, e in enumerate(errs))
        else:
            f.write("cycle,err_s,held_err_s\n")
            f.writelines(f"{k},{e:.6e},{h:.6e}\n" for k, (e, h) in enumerate(zip(errs, held)))
    if not os.access(COMPARE, os.X_OK):
        log(f"{name}: the model's comparison ({os.path.relpath(COMPARE, ROOT)}) is not built")
        return None
    r = subprocess.run([COMPARE, params, st, tr, os.path.join(d, "model.csv")],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    val = None
    for ln in r.stdout.splitlines():
        if not ln.strip():
            continue
        if ln.startswith("#"):
            log(f"model against {name}: {ln.lstrip('# ')}")
            continue
        k, _, v = ln.partition("=")
        k = k.strip()
        try:
            x = float(v)
        except ValueError:
            log(f"model against {name}: unparsed line {ln!r}")
            return None
        print(f"{k.replace('model_err', 'model_err_' + name, 1) if k.startswith('model_err') else name + '_' + k} = {x:g}")
        if k == "model_err_pct":
            val = x
    if r.returncode != 0 or val is None:
        log(f"model against {name}: loop_compare exited {r.returncode}" +
            ("" if val is not None else ", no model_err_pct"))
        return None
    return val


def log(msg):
    print("# " + msg, flush=True)


def _cycles_before(w, t):
    """The DCO's rising zero crossings (TP - TN) before time t in run w."""
    d = [p - n for p, n in zip(w.col("tp"), w.col("tn"))]
    return sum(1 for x in pllsim.crossings(w.t, d, 0.0, True) if x < t)


def main():
    t0 = time.time()
    env = pllsim.Env.from_signoff()
    log(f"corner {env.corner}, vdd {env.vdd} V, run folder {env.dir}")
    if FORM not in ("", "two-run", "whole"):
        log(f"LOOP_FORM={FORM!r}: 'two-run' or 'whole' (that form at any corner) or unset")
        return 1
    whole = FORM == "whole" or (env.corner in RUN_CORNERS and FORM != "two-run")
    log("form: " + ("the whole transistor loop" if whole else
                    "the two-run form (a settling run with the behavioural oscillator and dividers, "
                    "and ten transistor cycles from +20 and -20 ps against a held-code run)"))
    print(f"loop_form = {1 if whole else 2}")
    # the model's block runs, side by side with the loop's from the start (forked before any
    # thread starts)
    models = ModelRuns(env)
    ok = (whole_loop if whole else two_run)(env, models)
    print(f"loop_wall_s = {time.time() - t0:.0f}")
    return 0 if ok else 1


def fit_dco(env, local=True):
    """The dco fit (pllsim.dco_fit), logged; returns the fit and its band and fine code for 3.0 GHz.
    local False leaves out the refit in the predicted band (the two-run form: its pre-run measures
    the loop deck's DCO at the preset and corrects it)."""
    fit = pllsim.dco_fit(env, F_TARGET, local=local)
    band, fine = fit.predict(F_TARGET)
    log(f"dco fit: a0={fit.a0:.6e} a_cb={fit.a_cb:.6e} a_ft={fit.a_ft:.6e} (1/f^2 in s^2); "
        f"lsb {fit.lsb_hz(band)/1e6:.3f} MHz, fine {fit.fine_hz(band)/1e3:.1f} kHz at band {band}; "
        f"predicted band {band}, fine {fine:.3f}")
    log("dco steady state (preset): tank common mode {:.4f} V, tail {:.4f} V, swing {:.3f} V"
        .format(*fit.state))
    if fit.state.pk_a is not None:
        log(f"coarse bank's steady state (bank_steady, one off unit under the fit's swing): VM "
            f"{fit.state.vm0:.5f} V (its DC point), an off unit's plates' means A "
            f"{fit.state.mean_a:.5f} V, B {fit.state.mean_b:.5f} V, and at the decks' starting "
            f"phase ({math.degrees(fit.state.psi):.2f} deg past TP's peak) A {fit.state.pk_a:.5f} V, "
            f"B {fit.state.pk_b:.5f} V")

    return fit, band, fine


def vbn_preruns(env, fit, band, fine, cycles, v_a):
    """VBN's start (L1). The oscillation's start kicks VBN about 2 mV up through the tail's gate
    charge within the first 10 ns; VBN then creeps through the bias filter (~1 us) towards its
    oscillating mean, and the DCO (about -2.9 MHz a mV of VBN) drifts with it. Two short pre-runs
    of pll_top at fixed codes, side by side (one ngspice thread each), A with VBN preset at v_a and
    B B_ABOVE_IREF above the fit's mean V(IREF) (above v_a where v_a lies higher; v_a None: A's VBN
    at its DC point), give
    VBN's slope past the start against its preset; the preset for none is interpolated between
    them. VBN's own slope, not the DCO's drift: VBN's offset from V(IREF) is no guide (a held-code
    run 0.12 mV above it still fell 1.9 mV/us: the kick's decay, docs/notes/dco-cbank-cells-start-drift.md),
    and the bank's bias settling is common to A and B. Returns (preset, A, B, v_a, v_b, A's DCO
    drift in Hz/s), or None (logged)."""
    t_from = DRIFT_FROM_NS * 1e-9
    v_b = max(fit.state.iref, v_a or 0.0) + B_ABOVE_IREF
    with concurrent.futures.ThreadPoolExecutor(max_workers=pllsim.procs(2)) as pool:
        kw = dict(band=band, fine=fine, release_ns=None, ref_delay_ns=pllsim.REF_MIN_DELAY_NS,
                  cycles=cycles, state=fit.state)
        run_a = pool.submit(pllsim.loop_run, env, "pre_a", vbn=v_a, **kw)
        run_b = pool.submit(pllsim.loop_run, env, "pre_b", vbn=v_b, **kw)
        pre_a, pre_b = run_a.result(), run_b.result()
    v_a = pre_a.col("vbn")[0]
    kick = pre_a.mean("vbn", t_from, pre_a.t_end) - v_a
    d_a, _ = pre_a.dco_drift(t_from, window=DRIFT_WINDOW)
    d_b, _ = pre_b.dco_drift(t_from, window=DRIFT_WINDOW)
    s_a = pre_a.slope("vbn", t_from, pre_a.t_end)
    s_b = pre_b.slope("vbn", t_from, pre_b.t_end)
    if s_a == s_b:
        log("pre-runs A and B: VBN moves alike: no VBN preset can be interpolated")
        return None
    vbn_preset = v_a + (v_b - v_a) * s_a / (s_a - s_b)
    # the bank's kick at the start, taken off the later decks' presets (pllsim.bank_kick)
    if fit.state.pk_a is not None:
        pllsim.bank_kick([pre_a, pre_b], fit.state, band)
        log(f"coarse bank's start (pre-runs A and B, three windows from {pllsim.KICK_FROM_NS:g} ns "
            f"to the end, their settled values and decay): VM {fit.state.kick_vm*1e3:+.2f} mV ({fit.state.kick_units} "
            "units off), off plates A, B by bit " + ", ".join(
                f"{k}: {fit.state.kick_a[k]*1e3:+.2f}, {fit.state.kick_b[k]*1e3:+.2f}"
                for k in fit.state.kick_a) + " mV; the later decks preset them less it")
    log(f"pre-run A: VBN preset {v_a:.5f} V, kicked {kick*1e3:+.3f} mV, VBN "
        f"{s_a*1e-3:+.3f} mV/us, DCO drift {d_a/1e9:+.1f} kHz/us; pre-run B: VBN preset "
        f"{v_b:.5f} V, VBN {s_b*1e-3:+.3f} mV/us, DCO drift {d_b/1e9:+.1f} kHz/us; VBN preset "
        f"for VBN at rest {vbn_preset:.5f} V ({(vbn_preset - v_a)*1e3:+.3f} mV from A's)")
    if abs(vbn_preset - fit.state.iref) > 3 * max(abs(kick), B_ABOVE_IREF):
        log("that preset lies beyond three kicks from V(IREF): not taken")
        return None
    return vbn_preset, pre_a, pre_b, v_a, v_b, d_a


def start_drift(run, what):
    """The DCO's drift at fixed codes at the first decision (design review N21, N27): the slope of
    its 5 ns windows from DRIFT_FROM_NS to START_DRIFT_TO_NS of a held-code run; printed as
    start_drift_khz_us."""
    slope, wins = run.dco_drift(DRIFT_FROM_NS * 1e-9, window=DRIFT_WINDOW,
                                t_to=START_DRIFT_TO_NS * 1e-9)
    log(f"start drift ({what}, {DRIFT_FROM_NS:.0f} to {START_DRIFT_TO_NS:.0f} ns, 5 ns windows): "
        + ", ".join(f"{f/1e6:.4f}" for _, f in wins) + f" MHz: {slope/1e9:+.1f} kHz/us")
    print(f"start_drift_khz_us = {slope/1e9:.3f}")
    return slope


def whole_loop(env, models):
    """The corner's whole transistor loop, settled and held, and the model from its state."""
    fit, band, fine = fit_dco(env)

    # 2. pre-run: logic idle, codes at the preset, the same deck and presets as the closed
    # loop. The DCO in the whole loop sits a few MHz from the fit's law (its loads differ: div15
    # behind div2, the kit drivers, REF): the measured error corrects the fine preset, and where
    # that leaves [4, 28] the band moves by whole bands of the fit's LSB. The pre-run also gives
    # the DCO's drift at fixed codes (L1) and FB's edges, on which REF is placed.
    k_ft = fit.fine_hz(band)                  # Hz per fine code (a code adds capacitance)
    codes_per_band = fit.lsb_hz(band) / k_ft
    cycles = loop_cycles(k_ft)
    if not 1 <= fine <= 31:
        log(f"fine preset {fine:.3f} outside the bank at band {band}")
        return False
    # 2a. VBN's start (L1): two pre-runs, the VBN preset at which VBN rests (vbn_preruns)
    t_from = DRIFT_FROM_NS * 1e-9
    pr = vbn_preruns(env, fit, band, fine, PRE_CYCLES, None)
    if pr is None:
        return False
    vbn_preset, pre_a, pre_b, v_a, v_b, d_a = pr
    print(f"dco_drift_unpreset_khz_us = {d_a/1e9:.3f}")

    # 2b. the DCO's frequency and FB's edges at that preset, interpolated between A and B like
    # the preset itself (linear in VBN's preset to well within a picosecond: the third pre-run,
    # which runs beside the closed loop, measures them and the log shows both)
    frac = (vbn_preset - v_a) / (v_b - v_a)
    f_a = pre_a.dco_freq(t_from=t_from, t_to=pre_a.t_end)
    f_b = pre_b.dco_freq(t_from=t_from, t_to=pre_b.t_end)
    f_pre = f_a + frac * (f_b - f_a)
    fb_a, fb_b, ref = pre_a.rising("fb"), pre_b.rising("fb"), pre_a.rising("ref")
    if len(fb_a) < 2 or len(fb_a) != len(fb_b) or len(ref) < 3:
        log(f"pre-runs: FB or REF did not toggle alike (FB edges {len(fb_a)} and {len(fb_b)}, "
            f"REF edges {len(ref)})")
        return False
    # the dividers may leave their start a DCO cycle apart in A and B (div2_cml's first toggle
    # depends on VBN at the start): B's FB edges are taken back by its extra DCO cycles, so that
    # A and B are interpolated on the same count
    dn = _cycles_before(pre_b, fb_b[0]) - _cycles_before(pre_a, fb_a[0])
    if dn:
        log(f"pre-run B's divider started {dn:+d} DCO cycles from A's: its FB edges taken back by "
            f"{dn * 1e12 / f_b:.1f} ps")
        fb_b = [y - dn / f_b for y in fb_b]
    fb = [x + frac * (y - x) for x, y in zip(fb_a, fb_b)]
    fine2 = round(fine) + (f_pre - F_TARGET) / k_ft     # idle, the bank holds FT = round(preset)
    log(f"pre-runs at the preset (interpolated): DCO {f_pre/1e6:.4f} MHz at band {band}, "
        f"FT {round(fine)}; fine preset for 3.0 GHz {fine2:.3f}")
    step = 0
    if not 4 <= fine2 <= 28:
        step = round((fine2 - 16) / codes_per_band)
        log(f"moving to band {band + step}, fine preset {fine2 - step * codes_per_band:.3f} "
            f"({codes_per_band:.2f} fine codes a band, the fit's)")
    fine3 = fine2 - step * codes_per_band
    if not 1 <= fine3 <= 31:
        log(f"fine preset {fine3:.3f} outside the bank at band {band + step}")
        return False
    t_run = (cycles * 10.0 + 2.0) * 1e-9
    # REF at the detector lags the source's delay by d_rb (refbuf). Place REF so that FB is late
    # by START_ERR_PS at the first FB edge past RELEASE_AFTER_NS + 5 ns, and release the logic
    # within the 10 ns before it. The closed loop's bank holds the new band and the new preset's
    # integer part from the start (the bench's preset codes, then the logic's), which moves FB by
    # the frequency change times the time from the start.
    d_rb = (ref[-1] - pllsim.REF_MIN_DELAY_NS * 1e-9) % pllsim.T_REF
    late = [x for x in fb if x >= (RELEASE_AFTER_NS + 5.0) * 1e-9]
    if not late:
        log(f"pre-runs: no FB edge after {RELEASE_AFTER_NS + 5.0:.0f} ns")
        return False
    t_fb = late[0]
    dcodes = round(fine3) - round(fine) + step * codes_per_band
    shift = dcodes * k_ft / F_TARGET * t_fb
    ref_delay_ns = pllsim.ref_delay_for(t_fb + shift, START_ERR_PS * 1e-12, d_rb)
    release_ns = pllsim.release_time_ns(ref_delay_ns + d_rb * 1e9, after_ns=t_fb * 1e9 - 5.0)
    log(f"refbuf delay {d_rb*1e12:.1f} ps, REF source delay {ref_delay_ns:.4f} ns, "
        f"logic enabled at {release_ns:.3f} ns, gear acquisition, {cycles} cycles "
        f"({cycles - HOLD_CYCLES} allowed for settling, then the {HOLD_CYCLES}-cycle hold window)")

    # 3. closed loop, and beside it (one ngspice thread each) the third pre-run: at fixed codes
    # with the preset, the same deck and presets as the closed loop
    with concurrent.futures.ThreadPoolExecutor(max_workers=pllsim.procs(2)) as pool:
        run_c = pool.submit(pllsim.loop_run, env, "pre", band=band + step, fine=fine3,
                            release_ns=None, ref_delay_ns=pllsim.REF_MIN_DELAY_NS,
                            cycles=PRE_CYCLES, state=fit.state, vbn=vbn_preset)
        run_l = pool.submit(pllsim.loop_run, env, "loop", band=band + step, fine=fine3,
                            release_ns=release_ns, ref_delay_ns=ref_delay_ns, cycles=cycles,
                            gear=GEAR_ACQ, state=fit.state, vbn=vbn_preset)
        pre, run = run_c.result(), run_l.result()
    f_c = pre.dco_freq(t_from=t_from, t_to=pre.t_end)
    f_exp = f_pre + (round(fine3) - round(fine) + step * codes_per_band) * -k_ft
    log(f"third pre-run (the closed loop's start codes held: band {band + step}, FT "
        f"{round(fine3)}, the VBN preset): DCO {f_c/1e6:.4f} MHz ({(f_c - f_exp)/1e3:+.1f} kHz "
        f"from the interpolation moved by the fit's code steps)")
    slope, wins = pre.dco_drift(t_from, window=DRIFT_WINDOW)
    vbn_off = (pre.mean("vbn", t_from, pre.t_end) - pre.mean("iref", t_from, pre.t_end)) * 1e3
    log("third pre-run's DCO frequency at fixed codes, 5 ns windows: " +
        ", ".join(f"{f/1e6:.4f}" for _, f in wins) + " MHz")
    log(f"VBN - V(IREF) over the third pre-run: {vbn_off:+.3f} mV with the preset")
    log(f"DCO drift at fixed codes over the third pre-run from {DRIFT_FROM_NS:.0f} ns: "
        f"{slope/1e9:+.1f} kHz/us; at that rate over the closed loop's {t_run*1e9:.0f} ns "
        f"{slope*t_run/1e3:+.1f} kHz ({slope*t_run/k_ft:+.3f} fine codes)")
    print(f"dco_drift_khz_us = {slope/1e9:.3f}")
    print(f"dco_drift_khz = {slope*t_run/1e3:.3f}")
    start_drift(pre, "the third pre-run")
    print(f"vbn_offset_mv = {vbn_off:.4f}")

    ok, after = read_closed_loop(run, release_ns, cycles, k_ft, env.dir)
    if not after:
        return False
    # the model from the same state (N14): the frequency at the start codes, read on the third
    # pre-run's line at the first decision, and its drift; the law supplies only the steps
    t_dec = after[0][0] + after[0][1]
    f_start = pre_line(slope, wins, t_dec)
    # No drift: the held-code run's slope (20 to 45 ns) does not last through the closed loop,
    # whose integral holds its level from cycle 12 to the end where 2 MHz/us would move it by about
    # five codes (docs/notes/loop-held-drift.md)
    state = dict(mode="settle", band=band + step, fine=pllsim.manual_fine(fine3), gear=GEAR_ACQ,
                 lock_cnt=pllsim.LOCK_CNT_RUN, start_err_s=after[0][1], f_start_hz=f_start,
                 drift_hz_s=0.0, cycles=len(after))
    law_err = fit.f(band + step, round(fine3)) - f_start
    log(f"model's start (N14): DCO {f_start/1e6:.4f} MHz at band {band + step}, FT {round(fine3)} "
        f"at the first decision (third pre-run), drift {slope/1e9:+.1f} kHz/us; the fit's law "
        f"gives {fit.f(band + step, round(fine3))/1e6:.4f} MHz there ({law_err/1e3:+.1f} kHz)")
    params = models.params(fit)
    if params is None:
        return False
    res = compare(env, "whole", params, state, [e for _, e in after])
    if res is None:
        return False
    print(f"model_err_pct = {res:.3f}")
    return ok


def edges_in(xs, t_a, n):
    """The first n of xs from t_a - T/2 on, and how many of xs lie in [t_a - T/2, t_a + (n - 1/2) T)."""
    half = pllsim.T_REF / 2
    sel = [x for x in xs if t_a - half <= x < t_a + (n - 0.5) * pllsim.T_REF]
    return sel[:n], len(sel)


def two_run(env, models):
    """The two-run form (specification, "The check"; R10): ten transistor cycles from +20 and
    -20 ps against one held-code run from the same state, and the settling run with the
    behavioural oscillator and dividers fitted here (benches/settle.py); hold_err_ps comes from
    the settling run, printed only when both transistor runs show the right FB count and a
    correction of the right sign."""
    fit, band, fine = fit_dco(env, local=False)
    k_ft = fit.fine_hz(band)
    if not 4 <= fine <= 28:
        log(f"fine preset {fine:.3f} outside [4, 28] at band {band}")
        return False
    # 1. two pre-runs at the fit's preset (logic idle), side by side: A with VBN preset at
    # V(IREF) less the fit's kick (the kick taken off, as the dco fit measured it), B above it; the
    # VBN preset at which VBN rests is interpolated between them (vbn_preruns, as the whole loop).
    # The DCO in pll_top sits up to a few MHz from the fit's law (at slow 2.7 MHz, 15 fine codes),
    # so the fine preset is corrected by the error measured at that preset, and the band moved
    # where that leaves [4, 28], as the whole loop does
    t_from = DRIFT_FROM_NS * 1e-9
    v_a = 2 * fit.state.iref - fit.state.vbn
    pr = vbn_preruns(env, fit, band, fine, TWO_RUN_PRE_CYCLES, v_a)
    if pr is None:
        return False
    vbn, pre_a, pre_b, v_a, v_b, _ = pr
    frac = (vbn - v_a) / (v_b - v_a)
    f_a = pre_a.dco_freq(t_from=t_from, t_to=pre_a.t_end)
    f_b = pre_b.dco_freq(t_from=t_from, t_to=pre_b.t_end)
    f_pre = f_a + frac * (f_b - f_a)
    codes_per_band = fit.lsb_hz(band) / k_ft
    fine2 = round(fine) + (f_pre - F_TARGET) / k_ft
    step = 0 if 4 <= fine2 <= 28 else round((fine2 - 16) / codes_per_band)
    fine3 = fine2 - step * codes_per_band
    log(f"pre-runs at the fit's preset (band {band}, FT {round(fine)}), interpolated to the VBN "
        f"preset: DCO {f_pre/1e6:.4f} MHz; "
        f"preset for 3.0 GHz: band {band + step}, fine {fine3:.3f}")
    if not 1 <= fine3 <= 31:
        log(f"fine preset {fine3:.3f} outside the bank at band {band + step}")
        return False
    band, fine = band + step, fine3
    # 2. the held-code run at those codes, as long as the transistor runs: the first decision
    # comes before RELEASE_AFTER_NS + 5 ns + a period; the run ends half a period past the tenth
    # (a pre-run's length is 5 ns + 10 ns a cycle)
    t_dec_max = RELEASE_AFTER_NS + 5.0 + pllsim.T_REF * 1e9
    held_cycles = math.ceil((t_dec_max + (TEN_CYCLES - 0.5) * pllsim.T_REF * 1e9 - 5.0) / 10.0)
    held = pllsim.loop_run(env, "held", band=band, fine=fine, release_ns=None,
                           ref_delay_ns=pllsim.REF_MIN_DELAY_NS, cycles=held_cycles,
                           state=fit.state, vbn=vbn)
    ref = held.rising("ref")
    d_rb = (ref[-1] - pllsim.REF_MIN_DELAY_NS * 1e-9) % pllsim.T_REF
    fb_h = held.rising("fb")
    late = [x for x in fb_h if x >= (RELEASE_AFTER_NS + 5.0) * 1e-9]
    if len(late) < TEN_CYCLES:
        log(f"held-code run: {len(late)} FB edges after {RELEASE_AFTER_NS + 5.0:.0f} ns")
        return False
    t_dec = late[0]                   # the first decision after release
    slope, wins = held.dco_drift(t_from, window=DRIFT_WINDOW)
    f_start = pre_line(slope, wins, t_dec)
    rise = settle.fb_rise(held, t_from)       # FB's 10-90 % rise at the detector's pin
    law_err = fit.f(band, round(fine)) - f_start
    log(f"held-code run (band {band}, FT {round(fine)}, integral preset {fine:.3f}): DCO "
        f"{f_start/1e6:.4f} MHz at the first decision ({t_dec*1e9:.3f} ns), drift "
        f"{slope/1e9:+.1f} kHz/us; the fit's law {law_err/1e3:+.1f} kHz off there; refbuf "
        f"delay {d_rb*1e12:.1f} ps; FB's 10-90 % rise {rise*1e12:.1f} ps")
    print(f"dco_drift_khz_us = {slope/1e9:.3f}")
    start_drift(held, "the held-code run")

    # 2. beside each other: the two transistor runs (REF placed so that FB is late, or early, by
    # TEN_ERR_PS at the first decision; the logic released within the cycle before it) and the
    # settling run
    runs = {}
    for name, err in (("ten_plus", TEN_ERR_PS), ("ten_minus", -TEN_ERR_PS)):
        ref_delay = pllsim.ref_delay_for(t_dec, err * 1e-12, d_rb)
        rel = pllsim.release_time_ns(ref_delay + d_rb * 1e9, after_ns=t_dec * 1e9 - 10.0)
        if rel < CODES_FROM_LOGIC_MIN_NS:
            log(f"{name}: release at {rel:.3f} ns, before the logic drives the codes")
            return False
        runs[name] = (ref_delay, rel)
    cycles = loop_cycles(k_ft)
    with concurrent.futures.ThreadPoolExecutor(max_workers=pllsim.procs(3)) as pool:
        jobs = {name: pool.submit(pllsim.loop_run, env, name, band=band, fine=fine,
                                  release_ns=rel, ref_delay_ns=ref_delay, cycles=TEN_CYCLES,
                                  gear=GEAR_ACQ, state=fit.state, vbn=vbn)
                for name, (ref_delay, rel) in runs.items()}
        # the settling run's oscillator holds the start frequency at fixed codes: the held-code
        # run's drift does not last through a closed loop (docs/notes/loop-held-drift.md)
        jobs["settle"] = pool.submit(settle.settle_run, env, "settle", fit, band, fine, f_start,
                                     0.0, START_ERR_PS * 1e-12, cycles, rise, GEAR_ACQ)
        res = {k: j.result() for k, j in jobs.items()}

    # 3. the transistor cycles: the right FB count and a correction of the right sign
    ten_ok, ten = True, {}
    fb_held, n_held = edges_in(fb_h, t_dec, TEN_CYCLES)
    for name, sign in (("ten_plus", 1), ("ten_minus", -1)):
        w = res[name]
        fb_l, n_l = edges_in(w.rising("fb"), t_dec, TEN_CYCLES)
        ref_l = w.rising("ref")
        errs, held_errs = [], []
        for a, b in zip(fb_l, fb_held):
            r = min(ref_l, key=lambda x: abs(x - a))
            errs.append(a - r)
            held_errs.append(b - r)
        corr = [e - h for e, h in zip(errs, held_errs)]
        log(f"{name}: FB - REF (ps) " + " ".join(f"{e*1e12:.2f}" for e in errs))
        log(f"{name}: held-code run at the same REF edges (ps) " +
            " ".join(f"{e*1e12:.2f}" for e in held_errs))
        log(f"{name}: correction (ps) " + " ".join(f"{c*1e12:.2f}" for c in corr))
        print(f"{name}_start_err_ps = {errs[0]*1e12:.3f}" if errs else f"# {name}: no FB edge")
        print(f"{name}_fb_edges = {n_l}")
        good = n_l == n_held == TEN_CYCLES and len(corr) == TEN_CYCLES and sign * corr[-1] < 0
        if good:
            print(f"{name}_corr_ps = {corr[-1]*1e12:.3f}")
        else:
            log(f"{name}: {n_l} FB edges against the held run's {n_held} in the ten cycles"
                + (f", correction {corr[-1]*1e12:+.2f} ps at the last" if corr else "")
                + f": not the right count and sign (FB {'late' if sign > 0 else 'early'} must end "
                f"{'earlier' if sign > 0 else 'later'} than held)")
            ten_ok = False
        ten[name] = (errs, held_errs)
    print(f"held_fb_edges = {n_held}")
    print(f"ten_cycles_ok = {int(ten_ok)}")
    # supply power from the +20 ps transistor run's ten cycles, started in lock (the settling
    # run's oscillator is behavioural)
    pw = res["ten_plus"].power_mw(t_dec - pllsim.T_REF / 2, t_dec + (TEN_CYCLES - 0.5) * pllsim.T_REF)
    log(f"supply power over ten_plus's ten cycles: {pw:.3f} mW (analog blocks and kit cells)")
    print(f"power_mw = {pw:.4f}")

    # 4. the settling run: every figure of the closed loop from its waveform
    rel_s = res["settle"].release_ns
    log(f"settling run: the stand-in's FB placed from its idle run ({res['settle'].idle_err_s*1e12:.2f} ps "
        f"there), refbuf's delay {res['settle'].refbuf_lag_s*1e12:.1f} ps, FB's 10-90 % rise at the pin "
        f"{res['settle'].fb_rise_pin_s*1e12:.1f} ps (transistors {rise*1e12:.1f}); released at {rel_s:.3f} ns")
    ok, after = read_closed_loop(res["settle"], rel_s, cycles, k_ft, env.dir,
                                 transistor_dco=False,
                                 hold_gate=None if ten_ok else "the ten transistor cycles did not "
                                 "show the right FB count and a correction of the right sign")
    if not after:
        return False

    # 5. the model from each run's state
    params = models.params(fit)
    if params is None:
        return False
    base = dict(band=band, fine=pllsim.manual_fine(fine), gear=GEAR_ACQ,
                lock_cnt=pllsim.LOCK_CNT_RUN, f_start_hz=f_start)
    errs_pct = []
    st = dict(mode="settle", **base, drift_hz_s=0.0, start_err_s=after[0][1], cycles=len(after))
    errs_pct.append(compare(env, "settle", params, st, [e for _, e in after]))
    for name in ("ten_plus", "ten_minus"):
        e, h = ten[name]
        if not e:
            errs_pct.append(None)
            continue
        # the held-code run's drift acts on both transistor runs alike over their ten cycles
        st = dict(mode="ten", **base, drift_hz_s=slope, start_err_s=e[0], cycles=len(e))
        errs_pct.append(compare(env, name, params, st, e, h))
    if None in errs_pct:
        log("model_err_pct not printed: a comparison could not be made")
        return False
    print(f"model_err_pct = {max(errs_pct):.3f}")
    return ok


def ps(x):
    return "none" if x is None else f"{x * 1e12:.2f}"


def read_closed_loop(run, release_ns, cycles, k_ft, run_dir, transistor_dco=True, hold_gate=None):
    """Every figure of the closed loop from its waveform; returns (ok, the phase a cycle after
    release). ok is False when a measure can't be read (too few cycles, no flip-point bracket, no
    latency); a hold window that does not fit after settling, /1 off by more than PPM_LIMIT, or a
    hold_gate (the reason the two-run form's transistor cycles give) leaves hold_err_ps unprinted
    (the lock rows then fail as unmeasured) and is logged. transistor_dco False (the settling
    run's behavioural oscillator): no supply power is read, and /1 is the behavioural phase's."""
    ok = True
    err = run.phase_errors()                  # (t_ref, FB - REF in s) per reference cycle
    after = [(t, e) for t, e in err if t > release_ns * 1e-9]
    if len(after) < cycles - 2:
        log(f"closed loop: only {len(after)} reference cycles measured")
        return False, []
    pllsim.write_trajectory(os.path.join(run_dir, "loop_phase.csv"), after)
    start_err = after[0][1] * 1e12
    print(f"start_err_ps = {start_err:.3f}")

    # settling (pllsim.settle): the envelope of the last 20 cycles widened by two proportional
    # steps, the first cycle from which the phase stays inside it; the hold window follows it
    n = len(after)
    s, lo, hi = pllsim.settle([e for _, e in after], slew_ps(k_ft) * 1e-12)
    if s is None:
        log(f"closed loop: the last {pllsim.SETTLE_TAIL} cycles are no steady limit cycle "
            f"(envelope {ps(lo)} to "
            f"{ps(hi)} ps): not settled in {n} cycles")
        fit = 0
    else:
        fit = min(HOLD_CYCLES, n - s)
        log(f"closed loop: settled {s} cycles after release, the phase inside {ps(lo)} to {ps(hi)} "
            f"ps from then on ({n} cycles measured, {n - s} after settling)")
        print(f"settle_cycles = {s}")
    print(f"hold_after_settle = {fit}")
    if fit < HOLD_CYCLES:
        log(f"the 40-cycle hold window does not fit after settling: {fit} of {HOLD_CYCLES} "
            f"cycles measured after it; no hold_err_ps, and power and /1 from the last "
            f"{HOLD_CYCLES} cycles instead")
        hold = after[-HOLD_CYCLES:]
    else:
        hold = after[s:s + HOLD_CYCLES]
    t_a, t_b = hold[0][0], hold[-1][0] + pllsim.T_REF
    if transistor_dco:
        f1 = run.dco_freq(t_from=t_a, t_to=t_b)
    else:
        # the behavioural oscillator: /1 from FB's rising edges over the window, times the ratio
        fb = [x for x in run.rising("fb") if t_a - pllsim.T_REF / 2 <= x <= t_b]
        f1 = DIV_RATIO * (len(fb) - 1) / (fb[-1] - fb[0])
    ppm = (f1 - F_TARGET) / F_TARGET * 1e6
    hold_err = max(abs(e) for _, e in hold) * 1e12
    log(f"closed loop: start error {start_err:.2f} ps, gear acquisition; over cycles "
        f"{after.index(hold[0])} to {after.index(hold[-1])}: /1 {f1/1e6:.5f} MHz ({ppm:+.1f} ppm), "
        f"largest |error| {hold_err:.2f} ps")
    print(f"f1_ppm = {ppm:.3f}")
    if transistor_dco:
        print(f"power_mw = {run.power_mw(t_a, t_b):.4f}")
    # the logic's LOCK flag and gear at the hold window's end (the run's own lock count)
    lock_flag = int(run.at("llock", t_b) > run.vdd / 2)
    gear = (int(run.at("lgear1", t_b) > run.vdd / 2) << 1) | int(run.at("lgear0", t_b) > run.vdd / 2)
    cal_fail = int(run.at("lcalf", t_b) > run.vdd / 2)
    log(f"logic at the hold window's end: LOCK {lock_flag}, gear {gear}, CAL_FAIL {cal_fail} "
        f"(lock count {pllsim.LOCK_CNT_RUN} cycles)")
    print(f"lock_flag = {lock_flag}")
    print(f"gear = {gear}")
    if fit >= HOLD_CYCLES:
        if abs(ppm) > PPM_LIMIT:
            log(f"/1 is {ppm:+.1f} ppm off 3000 MHz over the hold window: no hold_err_ps")
        elif hold_gate:
            log(f"largest |error| {hold_err:.3f} ps over the hold window, not printed: {hold_gate}")
        else:
            print(f"hold_err_ps = {hold_err:.3f}")

    # the detector in the loop: each decision read from the waveform (pllsim.read_cycles)
    cyc = pllsim.read_cycles(run, release_ns * 1e-9)
    if len(cyc) < cycles - 2:
        log(f"closed loop: only {len(cyc)} decisions read")
        return False, after
    with open(os.path.join(run_dir, "loop_cycles.csv"), "w") as f:
        f.write("t_fb_s,fb_minus_ref_s,strongarm,decision_time_s,latch,captured\n")
        for c in cyc:
            f.write(f"{c.t_fb:.6e},{c.err:.6e},{c.sa or '-'},"
                    f"{'' if c.t_dec is None else f'{c.t_dec:.4e}'},{c.latch or '-'},"
                    f"{c.dec or '-'}\n")
    log("cycle  FB-REF ps  StrongARM  decided ps  latch  captured  fine count after REFB")
    for k, c in enumerate(cyc):
        ft = run.at(pllsim.FTN, c.t_cap + 1e-9) / run.vdd
        log(f"{k:5d}  {c.err*1e12:9.2f}  {c.sa or 'stall':>9}  "
            f"{'-' if c.t_dec is None else f'{c.t_dec*1e12:.0f}':>10}  {c.latch or '?':>5}  "
            f"{c.dec or '?':>8}  {ft:6.2f}")
    stalled = sum(1 for c in cyc if c.sa is None)
    print(f"stalled_decisions = {stalled}")
    t_dec = [c.t_dec for c in cyc if c.t_dec is not None]
    if t_dec:
        print(f"decision_max_ps = {max(t_dec)*1e12:.1f}")
    disagree = sum(1 for c in cyc if c.sa is not None and c.dec != c.sa)
    print(f"strongarm_vs_captured = {disagree}")
    if stalled or disagree or any(c.dec is None for c in cyc):
        log(f"decisions: {stalled} stalled StrongARM decisions, {disagree} captured decisions "
            f"other than the StrongARM's, {sum(1 for c in cyc if c.dec is None)} not valid")

    # the in-loop flip points (positive = FB late), bracketed per previous decision
    fp = pllsim.flip_points(cyc)
    mids = {}
    for prev, name in (("L", "late"), ("E", "early")):
        e_max, l_min, n_l, n_e = fp[prev]
        log(f"after {name.upper()}: {n_l} read LATE, {n_e} read EARLY; latest phase read EARLY "
            f"{ps(e_max)} ps, earliest read LATE {ps(l_min)} ps"
            + (" (they overlap: no single flip point)" if None not in (e_max, l_min)
               and e_max > l_min else ""))
        print(f"flip_after_{name}_n = {n_l + n_e}")
        if e_max is None or l_min is None:
            log(f"after {name.upper()}: no bracket (a decision of one kind is missing)")
            ok = False
            continue
        mids[prev] = (e_max + l_min) / 2
        print(f"flip_after_{name}_lo_ps = {e_max*1e12:.3f}")
        print(f"flip_after_{name}_hi_ps = {l_min*1e12:.3f}")
        print(f"flip_after_{name}_ps = {mids[prev]*1e12:.3f}")
    if len(mids) == 2:
        print(f"flip_hysteresis_ps = {(mids['E'] - mids['L'])*1e12:.3f}")
        print(f"flip_mean_ps = {(mids['E'] + mids['L'])/2*1e12:.3f}")

    # the decision's latency: from a reversing decision's FB edge to the fine count's answer
    lat, missed = pllsim.latencies(run, cyc)
    log(f"latency: {len(lat)} reversals answered, {missed} not; "
        + (f"{min(lat):.3f} to {max(lat):.3f} reference cycles" if lat else "none read"))
    print(f"latency_unanswered = {missed}")
    if lat:
        print(f"latency_cycles = {sum(lat)/len(lat):.3f}")
        print(f"latency_min_cycles = {min(lat):.3f}")
        print(f"latency_max_cycles = {max(lat):.3f}")
    else:
        ok = False
    return ok, after


if __name__ == "__main__":
    sys.exit(main())
