#!/usr/bin/env python3
"""The `loop` bench: the corner's whole transistor loop (architecture, "Transistor loop run", R1).

A command bench of the sign-off tool. It runs, at the corner the tool sets, in $SIGNOFF_DIR:
  1. dco fit: the dco level with its real loads (div2_cml, outbuf, bias_mirror) at four code
     settings, then two in the band they predict, each setting its own ngspice run side by side;
     fits 1/f^2 = a0 + a_cb*CB + a_ft*FT (the tank law 1/f^2 = 4 pi^2 L C) and predicts the band
     and fine code for 3.0 GHz;
  2. pre-runs: the whole transistor loop (pll_top) with the logic idle (CTRL.EN 0) at that preset.
     Two short ones side by side (A, VBN at its DC point; B, VBN preset above it) give VBN's
     slope past the start against its preset; the preset at which VBN rests is interpolated (L1),
     and with it the DCO's frequency and FB's rising edges; the fine preset is corrected by the
     frequency error and REF is placed so that FB is late by START_ERR_PS at the first decision.
     The decks hold the codes at the logic's presets from the DC point and start the coarse
     bank's off plates where the oscillation puts them (docs/notes/loop-bank-start.md);
  3. closed loop: the same deck with the logic enabled (manual start, search and restart
     disabled, the gear forced to acquisition; the whole pll_ctrl in d_cosim), for a
     number of reference cycles fixed before the run (loop_cycles: 1.3 times the slew's estimate
     for START_ERR_PS, then the HOLD_CYCLES of the hold window); beside it a third pre-run at fixed
     codes with the preset measures the drift that is left, and the frequency and FB edge
     against their interpolation.
From the closed loop's waveform it reads:
  - settling (pllsim.settle): the steady limit cycle's envelope is the range of the phase over
    the run's last 20 cycles, widened by two proportional steps' phase move (KP_ACQ codes held a
    cycle, 1.3 ps at tt) on each side, and is taken only when the means of those 20 cycles'
    halves differ by less than two steps; settle_cycles is the first cycle after release from
    which the phase stays inside it. The hold window is the HOLD_CYCLES cycles from
    settle_cycles on; hold_after_settle prints how many of them the run measured (HOLD_CYCLES
    when the window fits; fewer, or 0 when the loop did not settle, and then it is logged and
    hold_err_ps is not printed);
  - each decision (pllsim.read_cycles): the phase FB - REF at the detector's pins (50 %
    crossings, positive = FB late), the StrongARM's own outputs (xa.xpd.on, xa.xpd.op: reached
    their rails, within 10 % of the supply, before FB fell, and when), the SR latch (xa.late,
    xa.early) at the capture edge, the captured LATEQ/EARLYQ after REFB's rise, and the fine
    count (the thermometer's sum) after it; the table goes to the log and loop_cycles.csv;
  - the in-loop flip points (pllsim.flip_points): among the decisions that follow a LATE one,
    the latest phase read EARLY and the earliest read LATE bracket the flip point after LATE;
    likewise after EARLY; their midpoints, the hysteresis (after EARLY less after LATE) and mean;
  - the decision's latency (pllsim.latencies): from the FB edge of a decision that reverses the
    last one to the change of the fine count that answers it, in reference cycles.
It prints the DCO's drift at fixed codes without the VBN preset (pre-run A) and with it (the
third pre-run, over the closed loop's length too), VBN against V(IREF), start_err_ps,
settle_cycles, hold_after_settle, lock_flag and gear (the logic's LOCK and gear at the hold
window's end; the run's lock count is pllsim.LOCK_CNT_RUN), f1_ppm, power_mw (supply power of the analog blocks and kit
cells over the hold window, or the last HOLD_CYCLES cycles when it does not fit; the logic's own
power runs in d_cosim and is not in it), hold_err_ps (only when the hold window fits after
settling and /1 over it is 3000 MHz within 100 ppm), stalled_decisions (the StrongARM's
outputs short of their rails when FB falls), decision_max_ps (FB's edge to both at their rails,
the longest), strongarm_vs_captured (captured decisions other than the StrongARM's), the flip
points with their brackets and counts, latency_cycles (mean, least, greatest, unanswered
reversals) and loop_wall_s. Exit status is non-zero when a
simulation fails or a measure can't be read; a loop that does not hold lock leaves hold_err_ps
unprinted, so that the lock rows fail as unmeasured.
"""
import concurrent.futures
import math
import os
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pllsim  # noqa: E402  (deck writing and waveform reading shared by the loop benches)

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
RELEASE_AFTER_NS = 12.0  # the closed loop's logic is released after this, on the pre-run's FB edges
B_ABOVE_IREF = 1.0e-3   # pre-run B's VBN preset: this far above the dco fit's mean V(IREF)
DRIFT_WINDOW = 5e-9      # 15 DCO cycles a window
RUN_CORNERS = ("tt",)    # the corners whose whole transistor loop runs in one piece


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
    if env.corner not in RUN_CORNERS:
        # Not a pass and not a zero: the row `lock` fails at this corner and stands pending.
        log(f"not run at {env.corner}: the two-run form of the closed loop (R10), which this "
            f"corner needs, is not built yet; no figure from this run")
        return 1

    # 1. dco fit
    fit = pllsim.dco_fit(env, F_TARGET)
    band, fine = fit.predict(F_TARGET)
    log(f"dco fit: a0={fit.a0:.6e} a_cb={fit.a_cb:.6e} a_ft={fit.a_ft:.6e} (1/f^2 in s^2); "
        f"lsb {fit.lsb_hz(band)/1e6:.3f} MHz, fine {fit.fine_hz(band)/1e3:.1f} kHz at band {band}; "
        f"predicted band {band}, fine {fine:.3f}")
    log("dco steady state (preset): tank common mode {:.4f} V, tail {:.4f} V, swing {:.3f} V"
        .format(*fit.state))
    if fit.state.vm0 is not None:
        log(f"coarse bank's off plates (preset): VM {fit.state.vm0:.4f} V at the DC point, half "
            f"swing A {fit.state.plate_a:.4f} V, B {fit.state.plate_b:.4f} V")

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
        return 1
    # 2a. VBN's start (L1). The oscillation's start kicks VBN about 2 mV up through the tail's
    # gate charge within the first 10 ns; VBN then creeps through the bias filter (~1 us)
    # towards its oscillating mean, and the DCO (about -2 MHz a mV of VBN) drifts with it. Two
    # short pre-runs at fixed codes, side by side (one ngspice thread each), A with VBN at its
    # DC point and B preset B_ABOVE_IREF above the fit's mean V(IREF), give VBN's slope past the
    # start against its preset; the preset for none, which starts VBN at its oscillating mean
    # once kicked, is interpolated between them. VBN's own slope, not the DCO's drift: the
    # coarse bank's bias node VM and its off plates settle over ~100 ns after the start, a
    # drift common to A and B that would otherwise be laid on VBN (docs/notes/loop-bank-start.md)
    t_from = DRIFT_FROM_NS * 1e-9
    v_b = fit.state.iref + B_ABOVE_IREF
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        run_a = pool.submit(pllsim.loop_run, env, "pre_a", band=band, fine=fine, release_ns=None,
                            ref_delay_ns=pllsim.REF_MIN_DELAY_NS, cycles=PRE_CYCLES,
                            state=fit.state)
        run_b = pool.submit(pllsim.loop_run, env, "pre_b", band=band, fine=fine, release_ns=None,
                            ref_delay_ns=pllsim.REF_MIN_DELAY_NS, cycles=PRE_CYCLES,
                            state=fit.state, vbn=v_b)
        pre_a, pre_b = run_a.result(), run_b.result()
    v_a = pre_a.col("vbn")[0]
    kick = pre_a.mean("vbn", t_from, pre_a.t_end) - v_a
    d_a, _ = pre_a.dco_drift(t_from, window=DRIFT_WINDOW)
    d_b, _ = pre_b.dco_drift(t_from, window=DRIFT_WINDOW)
    s_a = pre_a.slope("vbn", t_from, pre_a.t_end)
    s_b = pre_b.slope("vbn", t_from, pre_b.t_end)
    if s_a == s_b:
        log("pre-runs A and B: VBN moves alike: no VBN preset can be interpolated")
        return 1
    vbn_preset = v_a + (v_b - v_a) * s_a / (s_a - s_b)
    log(f"pre-run A: VBN at its DC point {v_a:.5f} V, kicked {kick*1e3:+.3f} mV, VBN "
        f"{s_a*1e-3:+.3f} mV/us, DCO drift {d_a/1e9:+.1f} kHz/us; pre-run B: VBN preset "
        f"{v_b:.5f} V, VBN {s_b*1e-3:+.3f} mV/us, DCO drift {d_b/1e9:+.1f} kHz/us; VBN preset "
        f"for VBN at rest {vbn_preset:.5f} V ({(vbn_preset - v_a)*1e3:+.3f} mV)")
    if abs(vbn_preset - v_a) > 3 * abs(kick):
        log("that preset lies beyond three kicks from the DC point: not taken")
        return 1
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
        return 1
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
        return 1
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
        return 1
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
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        run_c = pool.submit(pllsim.loop_run, env, "pre", band=band, fine=fine, release_ns=None,
                            ref_delay_ns=pllsim.REF_MIN_DELAY_NS, cycles=PRE_CYCLES,
                            state=fit.state, vbn=vbn_preset)
        run_l = pool.submit(pllsim.loop_run, env, "loop", band=band + step, fine=fine3,
                            release_ns=release_ns, ref_delay_ns=ref_delay_ns, cycles=cycles,
                            gear=GEAR_ACQ, state=fit.state, vbn=vbn_preset)
        pre, run = run_c.result(), run_l.result()
    f_c = pre.dco_freq(t_from=t_from, t_to=pre.t_end)
    fb_c = [x for x in pre.rising("fb") if x >= (RELEASE_AFTER_NS + 5.0) * 1e-9]
    log(f"third pre-run (preset, fixed codes): DCO {f_c/1e6:.4f} MHz "
        f"({(f_c - f_pre)/1e3:+.1f} kHz from the interpolation); FB at "
        + (f"{fb_c[0]*1e9:.4f} ns ({(fb_c[0] - t_fb)*1e12:+.2f} ps from it)" if fb_c else "never"))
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
    print(f"vbn_offset_mv = {vbn_off:.4f}")

    ok = read_closed_loop(run, release_ns, cycles, k_ft, env.dir)
    print(f"loop_wall_s = {time.time() - t0:.0f}")
    return 0 if ok else 1


def ps(x):
    return "none" if x is None else f"{x * 1e12:.2f}"


def read_closed_loop(run, release_ns, cycles, k_ft, run_dir):
    """Every figure of the closed loop from its waveform. False when a measure can't be read
    (too few cycles, no flip-point bracket, no latency); a hold window that does not fit after
    settling, or /1 off by more than PPM_LIMIT, leaves hold_err_ps unprinted (the lock rows then
    fail as unmeasured) and is logged."""
    ok = True
    err = run.phase_errors()                  # (t_ref, FB - REF in s) per reference cycle
    after = [(t, e) for t, e in err if t > release_ns * 1e-9]
    if len(after) < cycles - 2:
        log(f"closed loop: only {len(after)} reference cycles measured")
        return False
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
    f1 = run.dco_freq(t_from=t_a, t_to=t_b)
    ppm = (f1 - F_TARGET) / F_TARGET * 1e6
    hold_err = max(abs(e) for _, e in hold) * 1e12
    power = run.power_mw(t_a, t_b)
    log(f"closed loop: start error {start_err:.2f} ps, gear acquisition; over cycles "
        f"{after.index(hold[0])} to {after.index(hold[-1])}: /1 {f1/1e6:.5f} MHz ({ppm:+.1f} ppm), "
        f"largest |error| {hold_err:.2f} ps")
    print(f"f1_ppm = {ppm:.3f}")
    print(f"power_mw = {power:.4f}")
    # the logic's LOCK flag and gear at the hold window's end (the run's own lock count)
    lock_flag = int(run.at("llock", t_b) > run.vdd / 2)
    gear = (int(run.at("lgear1", t_b) > run.vdd / 2) << 1) | int(run.at("lgear0", t_b) > run.vdd / 2)
    cal_fail = int(run.at("lcalf", t_b) > run.vdd / 2)
    log(f"logic at the hold window's end: LOCK {lock_flag}, gear {gear}, CAL_FAIL {cal_fail} "
        f"(lock count {pllsim.LOCK_CNT_RUN} cycles)")
    print(f"lock_flag = {lock_flag}")
    print(f"gear = {gear}")
    if fit >= HOLD_CYCLES:
        if abs(ppm) <= PPM_LIMIT:
            print(f"hold_err_ps = {hold_err:.3f}")
        else:
            log(f"/1 is {ppm:+.1f} ppm off 3000 MHz over the hold window: no hold_err_ps")

    # the detector in the loop: each decision read from the waveform (pllsim.read_cycles)
    cyc = pllsim.read_cycles(run, release_ns * 1e-9)
    if len(cyc) < cycles - 2:
        log(f"closed loop: only {len(cyc)} decisions read")
        return False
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
    return ok


if __name__ == "__main__":
    sys.exit(main())
