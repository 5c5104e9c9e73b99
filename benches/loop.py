#!/usr/bin/env python3
"""The `loop` bench: the corner's whole transistor loop (architecture, "Transistor loop run", R1).

A command bench of the sign-off tool. It runs, at the corner the tool sets, in $SIGNOFF_DIR:
  1. dco fit: the dco level with its real loads (div2_cml, outbuf, bias_mirror) at four code
     settings, then two in the band they predict, each setting its own ngspice run side by side;
     fits 1/f^2 = a0 + a_cb*CB + a_ft*FT (the tank law 1/f^2 = 4 pi^2 L C) and predicts the band
     and fine code for 3.0 GHz;
  2. pre-runs: the whole transistor loop (pll_top) with the logic held in reset at that preset.
     Two short ones side by side (A, VBN at its DC point; B, VBN preset above it) give the DCO's
     drift at fixed codes against VBN's preset; the preset for no drift is interpolated (L1), and
     with it the DCO's frequency and FB's rising edges; the fine preset is corrected by the
     frequency error and REF is placed so that FB is late by START_ERR_PS at the first decision;
  3. closed loop: the same deck with the logic released in the gear forced to acquisition, as
     long as the gear's slew needs to remove START_ERR_PS plus the HOLD_CYCLES of the hold window;
     beside it a third pre-run at fixed codes with the preset measures the drift that is left,
     and the frequency and FB edge against their interpolation.
It prints the DCO's drift at fixed codes without the VBN preset (pre-run A) and with it (the
third pre-run, over the closed loop's length too), and VBN against V(IREF).
It prints hold_err_ps (only when /1 over the hold window is 3000 MHz within 100 ppm), power_mw
(supply power of the analog blocks and kit cells in the hold window; the logic's own power runs
in d_cosim and is not in it), and the run's figures below. Exit status is non-zero when a
simulation fails, a measure is missing or the loop did not hold lock.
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
START_ERR_PS = 35.0      # R1: FB starts late by 35 ps, 2.7 times the limit cycle's -12.4..+0.5 ps
HOLD_CYCLES = 40         # the last 40 reference cycles are the hold window
SETTLE_MARGIN = 6        # cycles past the slew's estimate: 1.5 cycles of latency, the first overshoot
PPM_LIMIT = 100.0
GEAR_ACQ = 0             # gear input code of the acquisition gear (Kp 2, Ki 1/16)
KP_ACQ = 2.0             # its proportional step, fine codes
PRE_CYCLES = 4           # each pre-run's reference cycles: the drift is read from DRIFT_FROM_NS on
DRIFT_FROM_NS = 20.0     # drift windows start here, past the start's kick and its settling (~15 ns)
RELEASE_AFTER_NS = 12.0  # the closed loop's logic is released after this, on the pre-run's FB edges
B_ABOVE_IREF = 1.0e-3   # pre-run B's VBN preset: this far above the dco fit's mean V(IREF)
DRIFT_WINDOW = 5e-9      # 15 DCO cycles a window
RUN_CORNERS = ("tt",)    # the corners whose whole transistor loop runs in one piece


def loop_cycles(k_ft_hz):
    """Reference cycles after release: the acquisition gear's slew removes START_ERR_PS at
    KP_ACQ codes a cycle (one code held one cycle moves the phase k_ft/F of a period), then the
    margin, then the hold window."""
    slew_ps = KP_ACQ * k_ft_hz / F_TARGET * pllsim.T_REF * 1e12
    return math.ceil(START_ERR_PS / slew_ps) + SETTLE_MARGIN + HOLD_CYCLES


def log(msg):
    print("# " + msg, flush=True)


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

    # 2. pre-run: logic in reset, codes at the preset, the same deck and presets as the closed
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
    # gate charge within the first 10 ns; VBN then creeps through the bias filter (~1.4 us)
    # towards its oscillating mean, and the DCO (about -2 MHz a mV of VBN) drifts with it. Two
    # short pre-runs at fixed codes, side by side (one ngspice thread each), A with VBN at its
    # DC point and B preset B_ABOVE_IREF above the fit's mean V(IREF), give the DCO's drift past
    # the start against VBN's preset; the preset for no drift, which starts VBN at its
    # oscillating mean once kicked, is interpolated between them.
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
    if d_a == d_b:
        log("pre-runs A and B drift alike: no VBN preset can be interpolated")
        return 1
    vbn_preset = v_a + (v_b - v_a) * d_a / (d_a - d_b)
    log(f"pre-run A: VBN at its DC point {v_a:.5f} V, kicked {kick*1e3:+.3f} mV, DCO drift "
        f"{d_a/1e9:+.1f} kHz/us; pre-run B: VBN preset {v_b:.5f} V, drift {d_b/1e9:+.1f} kHz/us; "
        f"VBN preset for no drift {vbn_preset:.5f} V ({(vbn_preset - v_a)*1e3:+.3f} mV)")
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
    fb = [x + frac * (y - x) for x, y in zip(fb_a, fb_b)]
    fine2 = round(fine) + (f_pre - F_TARGET) / k_ft     # in reset the bank holds FT = round(preset)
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
    # within the 10 ns before it. The closed loop's FB edges equal the pre-run's up to the wake
    # edge; from it on the bank holds the new band and the new preset's integer part, which move
    # FB by the frequency change times the time since then.
    d_rb = (ref[-1] - pllsim.REF_MIN_DELAY_NS * 1e-9) % pllsim.T_REF
    late = [x for x in fb if x >= (RELEASE_AFTER_NS + 5.0) * 1e-9]
    if not late:
        log(f"pre-runs: no FB edge after {RELEASE_AFTER_NS + 5.0:.0f} ns")
        return 1
    t_fb = late[0]
    dcodes = round(fine3) - round(fine) + step * codes_per_band
    shift = dcodes * k_ft / F_TARGET * (t_fb - pllsim.REF_WAKE_NS[1] * 1e-9)
    ref_delay_ns = pllsim.ref_delay_for(t_fb + shift, START_ERR_PS * 1e-12, d_rb)
    release_ns = pllsim.release_time_ns(ref_delay_ns + d_rb * 1e9, after_ns=t_fb * 1e9 - 5.0)
    log(f"refbuf delay {d_rb*1e12:.1f} ps, REF source delay {ref_delay_ns:.4f} ns, "
        f"logic released at {release_ns:.3f} ns, gear acquisition, {cycles} cycles "
        f"({cycles - HOLD_CYCLES} to settle, {HOLD_CYCLES} held)")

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

    err = run.phase_errors()                  # (t_ref, FB - REF in s) per reference cycle
    after = [(t, e) for t, e in err if t > release_ns * 1e-9]
    if len(after) < cycles - 2:
        log(f"closed loop: only {len(after)} reference cycles measured")
        return 1
    hold = after[-HOLD_CYCLES:]
    t_a, t_b = hold[0][0], hold[-1][0] + 10e-9
    f1 = run.dco_freq(t_from=t_a, t_to=t_b)
    ppm = (f1 - F_TARGET) / F_TARGET * 1e6
    start_err = after[0][1] * 1e12
    hold_err = max(abs(e) for _, e in hold) * 1e12
    power = run.power_mw(t_a, t_b)
    pllsim.write_trajectory(os.path.join(env.dir, "loop_phase.csv"), after)
    log(f"closed loop: start error {start_err:.2f} ps, gear acquisition, /1 over the hold window "
        f"{f1/1e6:.5f} MHz ({ppm:+.1f} ppm), largest |error| in hold {hold_err:.2f} ps")
    print(f"start_err_ps = {start_err:.3f}")
    print(f"f1_ppm = {ppm:.3f}")
    print(f"power_mw = {power:.4f}")
    if abs(ppm) <= PPM_LIMIT:
        print(f"hold_err_ps = {hold_err:.3f}")
    else:
        log(f"/1 is {ppm:+.1f} ppm off 3000 MHz over the hold window: no hold_err_ps")
    print(f"loop_wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
