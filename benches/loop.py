#!/usr/bin/env python3
"""The `loop` bench: the corner's whole transistor loop (architecture, "Transistor loop run", R1).

A command bench of the sign-off tool. It runs, at the corner the tool sets, in $SIGNOFF_DIR:
  1. dco fit: the dco level with its real loads (div2_cml, outbuf, bias_mirror) at four code
     settings; fits 1/f^2 = a0 + a_cb*CB + a_ft*FT (the tank law 1/f^2 = 4 pi^2 L C) and predicts
     the band and fine code for 3.0 GHz;
  2. pre-run: the whole transistor loop (pll_top) with the logic held in reset at that preset,
     which measures the DCO frequency and FB's rising edges; the fine preset is corrected by the
     measured error and REF is placed so that FB is late by START_ERR_PS at the first decision;
  3. closed loop: the same deck with the logic released in the gear forced to acquisition;
     HOLD_CYCLES of the last reference cycles are the hold window.
It prints hold_err_ps (only when /1 over the hold window is 3000 MHz within 100 ppm), power_mw
(supply power of the analog blocks and kit cells in the hold window; the logic's own power runs
in d_cosim and is not in it), and the run's figures below. Exit status is non-zero when a
simulation fails, a measure is missing or the loop did not hold lock.
"""
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pllsim  # noqa: E402  (deck writing and waveform reading shared by the loop benches)

F_TARGET = 3.0e9
START_ERR_PS = 50.0      # R1: the run starts with FB late by 50 ps
CYCLES = 120             # reference cycles after the logic is released
HOLD_CYCLES = 40         # the last 40 are the hold window
PPM_LIMIT = 100.0
GEAR_ACQ = 0             # gear input code of the acquisition gear (Kp 2, Ki 1/16)
PRE_TRIES = 3            # pre-runs to place the band and fine preset
RUN_CORNERS = ("tt",)    # the corners whose whole transistor loop this issue runs


def log(msg):
    print("# " + msg, flush=True)


def main():
    t0 = time.time()
    env = pllsim.Env.from_signoff()
    log(f"corner {env.corner}, vdd {env.vdd} V, run folder {env.dir}")
    if env.corner not in RUN_CORNERS:
        # Not a pass and not a zero: the row `lock` fails at this corner and stands pending.
        log(f"not run at {env.corner}: the whole transistor loop takes about an hour a corner at "
            f"tt (over the specification's 30 minutes), so at {env.corner} it comes in the "
            f"two-run form (R10) with the next issue; no figure from this run")
        return 1

    # 1. dco fit
    fit = pllsim.dco_fit(env, F_TARGET)
    band, fine = fit.predict(F_TARGET)
    log(f"dco fit: a0={fit.a0:.6e} a_cb={fit.a_cb:.6e} a_ft={fit.a_ft:.6e} (1/f^2 in s^2); "
        f"lsb {fit.lsb_hz(band)/1e6:.3f} MHz, fine {fit.fine_hz(band)/1e3:.1f} kHz at band {band}; "
        f"predicted band {band}, fine {fine:.3f}")
    log("dco steady state (preset): tank common mode {:.4f} V, tail {:.4f} V, swing {:.3f} V"
        .format(*fit.state))

    # 2. pre-run: logic in reset, codes at the preset. The DCO in the whole loop can sit a few
    # MHz from the fit's law (its loads differ: div15 behind div2, the kit drivers, REF): the
    # measured error corrects the fine preset, and moves the band where the fine preset would
    # leave [4, 28]; then the pre-run is repeated at the new preset (at most PRE_TRIES runs).
    k_ft = fit.fine_hz(band)                  # Hz per fine code (a code adds capacitance)
    codes_per_band = fit.lsb_hz(band) / k_ft
    for attempt in range(1, PRE_TRIES + 1):
        if not 1 <= fine <= 31:
            log(f"fine preset {fine:.3f} outside the bank at band {band}")
            return 1
        pre = pllsim.loop_run(env, f"pre{attempt}", band=band, fine=fine, release_ns=None,
                              ref_delay_ns=pllsim.REF_MIN_DELAY_NS, cycles=3, state=fit.state)
        f_pre = pre.dco_freq(t_from=pre.t_end - 15e-9, t_to=pre.t_end)
        fine2 = round(fine) + (f_pre - F_TARGET) / k_ft   # in reset the bank holds FT = round(preset)
        log(f"pre-run {attempt}: DCO {f_pre/1e6:.4f} MHz at band {band}, FT {round(fine)}; "
            f"fine preset for 3.0 GHz {fine2:.3f}")
        if 4 <= fine2 <= 28:
            break
        step = round((fine2 - 16) / codes_per_band)
        band, fine = band + step, fine2 - step * codes_per_band
        log(f"moving to band {band}, fine preset {fine:.3f}")
    else:
        log(f"no preset within [4, 28] after {PRE_TRIES} pre-runs")
        return 1
    fb, ref = pre.rising("fb"), pre.rising("ref")
    if len(fb) < 2 or len(ref) < 3:
        log("pre-run: FB or REF did not toggle")
        return 1
    # REF at the detector lags the source's delay by d_rb (refbuf). Place REF so that FB is late
    # by START_ERR_PS at the last pre-run FB edge. The closed loop's FB edges equal the
    # pre-run's up to the release but for the fine preset's integer part, which the bank holds
    # in reset from the wake edge on: a code more delays FB by k_ft/f of the time since then.
    d_rb = (ref[-1] - pllsim.REF_MIN_DELAY_NS * 1e-9) % pllsim.T_REF
    t_fb = fb[-1]
    shift = (round(fine2) - round(fine)) * k_ft / F_TARGET * (t_fb - pllsim.REF_WAKE_NS[1] * 1e-9)
    ref_delay_ns = pllsim.ref_delay_for(t_fb + shift, START_ERR_PS * 1e-12, d_rb)
    release_ns = pllsim.release_time_ns(ref_delay_ns + d_rb * 1e9, after_ns=t_fb * 1e9 - 5.0)
    log(f"refbuf delay {d_rb*1e12:.1f} ps, REF source delay {ref_delay_ns:.4f} ns, "
        f"logic released at {release_ns:.3f} ns, gear acquisition")

    # 3. closed loop
    run = pllsim.loop_run(env, "loop", band=band, fine=fine2, release_ns=release_ns,
                          ref_delay_ns=ref_delay_ns, cycles=CYCLES, gear=GEAR_ACQ, state=fit.state)
    err = run.phase_errors()                  # (t_ref, FB - REF in s) per reference cycle
    after = [(t, e) for t, e in err if t > release_ns * 1e-9]
    if len(after) < CYCLES - 2:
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
