# Tracking gear's gains and its run limit, from the noise run

**Symptom.** The loop model's noise run (pll_model, model/noise_run.h) drops LOCK in the tracking
gear.
- On hand-written estimates of the noise keys and the former bias (before the model bench measured
  the sources; the sweep below), with the reset gains then (Kp 8/64 = 1/8 code, Ki 1/1024,
  RUN_TRK 160): VBN's noise alone dropped LOCK 7 / 5 / 8 times in 50 us at tt / slow / fast, and
  every source together 1,869 / 1,354 / 2,106 times in 13 ms. That is design review N12.
- On the measured keys of the quiet bias (bias_mirror's 16/4 um unit and ~190 pF on VBN,
  docs/notes/bias-quiet-vbn.md; the model bench's runs of `make model-cases`), VBN's noise alone
  no longer drops LOCK (vbn_lock_drops 0 at every corner), but with every source the same reset
  gains dropped LOCK 90 times at tt and 213 at fast in runs A and B, so jtf_bw_mhz and
  jtf_peak_db were not printed; jitter_ps read 0.631 ps at tt with the drops in it.
- With Kp 9/64 and Ki 1/512 (the sweep below) LOCK still dropped 1 to 9 times at fast, and 3
  times at tt, all in run B. The noise run's largest phase error (FB - REF at the detector) in
  those runs was 7 to 12 ps, inside the lock rows' 20 ps, and the longest run of one decision
  stopped at 160 to 171 cycles.

**Cause.** VBN's noise times the DCO's pushing (-2.86 / -1.00 / -4.28 MHz/mV, with IREF's stated
noise: about 21 / 9 / 27 kHz rms) wanders within a microsecond, and the tracking gear's integral
(Ki x 172 to 226 kHz a code a cycle) follows it only so fast: while it catches up, the bang-bang
decisions keep one sign for a few hundred cycles with the phase held within ~10 ps. RUN_TRK
(160), the run that drops LOCK in tracking, was sized as ~16 ps of a noiseless slew, not from the
runs that noise gives in lock, so these were false losses of lock. A false loss of lock is not
harmless: the logic falls back to the acquisition gear (Kp 3 codes).
A larger Ki shortens the runs but peaks the jitter transfer (the integral's zero moves up); a
larger Kp shortens them but widens the bandwidth, and fast, with the largest fine step (226 kHz)
and the most pushing, is widest (1.3 to 1.4 times tt).

**Fix.** GAIN_TRK resets to 0x0909 (Kp 9/64 code, Ki 1/512) and RUN_TRK to 384 (rtl/registers.sv;
tb_registers and the logic bench's register case follow). With RUN_TRK written to 384 or 512,
`NOISE_RUN_TRK=N build/model/noise_gains tests/cases/model/CORNER.params 9 9 1 SEED` over seeds 0
to 3 at each corner gave no LOCK drop, the longest run 259 cycles (so 384 is 1.5 times it), the
largest phase error 11.8 ps, and:

| corner | jtf_bw_mhz | jtf_peak_db | jitter_ps | longest run | largest phase error, ps |
|---|---|---|---|---|---|
| tt | 3.83 to 4.02 | 0.46 to 0.73 | 0.372 to 0.392 | 149 to 227 | 7.6 to 9.3 |
| slow | 2.74 to 2.82 | 0.73 to 0.85 | 0.301 to 0.307 | 29 to 37 | 3.6 to 3.8 |
| fast | 5.05 to 5.46 | 0.36 to 0.69 | 0.489 to 0.514 | 190 to 259 | 9.8 to 11.8 |

RUN_TRK 256 still dropped LOCK once at fast (a run of 259). With RUN_TRK 384 a true loss of lock
in tracking is flagged after 3.84 us instead of 1.6 us; the logic bench's lol_relock (a +4 code
step, relock in place; a step past the fine range, a walk first) passes with 256 and 384. With
RUN_TRK 512 the +4 code step's phase grew to ~1.2 ns before LOCK dropped, and the acquisition
gear then pinned the integral and walked a band instead of relocking in place.

Kp 8/64 with Ki 1/512 peaks 1.06 dB at slow (seed 1); Kp 10/64 with Ki 1/512 widens fast to 6.8
MHz; Ki 1/256 peaks over 1 dB at slow with Kp up to 10/64 (measured keys, RUN_TRK 160):

| Kp, Ki (measured keys, RUN_TRK 160, seed 0) | tt: MHz, dB, drops A+B | slow | fast |
|---|---|---|---|
| 8/64, 1/512 | 3.27, 0.58, 0+4 | 2.38, 0.86, 0+0 | 3.99, 0.54, 3+24 |
| 9/64, 1/512 | 3.89, 0.47, 0+3 | 2.82, 0.73, 0+0 | 5.65, 0.41, 1+7 |
| 10/64, 1/512 | 4.71, 0.38, 0+1 | 3.25, 0.65, 0+0 | 6.81, 0.32, 0+4 |
| 12/64, 1/512 | 6.53, 0.40, 0+0 | 3.89, 0.51, 0+0 | 8.78, 0.26, 0+0 |
| 8/64, 1/256 | 3.94, 1.37, 0+0 | 2.72, 1.67, 0+0 | 5.53, 1.13, 0+0 |
| 10/64, 1/256 | 5.62, 1.00, 0+0 | 3.48, 1.22, 0+0 | 7.59, 0.83, 0+0 |

The bandwidth's spread over corners (2.8 to 5.3 MHz) comes from the fine step (172 to 226 kHz a
code) and the detector's input jitter (0.55 / 0.47 / 0.54 ps rms of error at slow / tt / fast);
a Kp normalised by the learned band width would narrow it, and is not built.

## The sweep on the estimated keys (before the model bench measured the sources)

**Sweep.** `make model-noise-gains` (model/noise_gains.cpp: the noise run with GAIN_TRK written
after reset) on the case files with hand-written estimated noise keys appended (a make target and a keys file since removed, once the model bench measured the keys), with
`NOISE_VBN_SCALE` 1, 0.1, 0.05 and 0.03 (VBN's two PSDs scaled; a what-if of a quieter bias).
Each cell: jitter-transfer bandwidth (MHz), peaking (dB), LOCK drops with every source over run A
(2.6 ms) and run B (10.5 ms, with the tones), jitter 10 kHz to 50 MHz (ps). A cell with drops
measures a transfer that is not the tracking gear's (pll_model does not print it).

VBN's PSDs x 0.1 (the quiet bias's aim):

| Kp, Ki | tt | slow | fast |
|---|---|---|---|
| 6/64, 1/128 | 3.08, 2.97, 0, 0.46 | 3.23, 3.55, 0, 0.28 | 2.76, 2.65, 0, 0.79 |
| 6/64, 1/256 | 1.60, 1.48, 19, 0.77 | 2.59, 2.21, 0, 0.29 | 1.14, 1.47, 119, 1.66 |
| 8/64, 1/128 | 3.90, 2.16, 0, 0.35 | 4.15, 2.53, 0, 0.26 | 4.27, 1.91, 0, 0.50 |
| 8/64, 1/256 | 3.07, 1.15, 1, 0.48 | 3.47, 1.52, 0, 0.27 | 2.60, 1.02, 23, 0.92 |
| 8/64, 1/512 | 1.62, 0.66, 104, 0.91 | 3.18, 0.76, 1, 0.29 | 1.11, 0.85, 335, 1.78 |
| 8/64, 1/1024 (reset) | 1.15, 0.53, 428, 1.39 | 2.65, 0.42, 7, 0.36 | 0.44, 0.78, 751, 2.38 |
| 9/64, 1/256 | 3.74, 1.02, 1, 0.42 | 4.15, 1.22, 0, 0.26 | 3.43, 0.83, 9, 0.71 |
| 10/64, 1/128 | 5.48, 1.65, 0, 0.33 | 5.10, 1.79, 0, 0.26 | 6.12, 1.49, 0, 0.43 |
| 10/64, 1/256 | 4.42, 0.83, 1, 0.38 | 4.46, 1.07, 0, 0.26 | 4.31, 0.67, 4, 0.60 |
| 10/64, 1/512 | 3.30, 0.45, 24, 0.60 | 4.08, 0.55, 0, 0.27 | 2.66, 0.61, 144, 1.19 |
| 11/64, 1/256 | 5.25, 0.74, 0, 0.36 | 5.24, 0.92, 0, 0.26 | 5.74, 0.61, 2, 0.54 |
| 12/64, 1/256 | 6.21, 0.75, 0, 0.35 | 5.80, 0.84, 0, 0.26 | 7.01, 0.54, 1, 0.49 |
| 12/64, 1/512 | 5.74, 0.31, 11, 0.46 | 5.58, 0.40, 0, 0.27 | 5.33, 0.37, 42, 0.83 |
| 14/64, 1/512 | 7.82, 0.21, 3, 0.40 | 6.90, 0.41, 0, 0.27 | 7.99, 0.27, 16, 0.65 |
| 16/64, 1/256 | 9.37, 0.67, 0, 0.35 | 8.65, 0.59, 0, 0.28 | 10.32, 0.86, 0, 0.44 |

VBN's PSDs x 0.05 and x 0.03:

| Kp, Ki, VBN | tt | slow | fast |
|---|---|---|---|
| 8/64, 1/512, x0.05 | 3.29, 0.63, 1, 0.36 | 3.47, 0.71, 0, 0.24 | 3.26, 0.57, 15, 0.59 |
| 9/64, 1/512, x0.05 | 4.13, 0.50, 1, 0.33 | 3.83, 0.61, 0, 0.24 | 4.25, 0.41, 11, 0.49 |
| 10/64, 1/256, x0.05 | 5.23, 0.95, 0, 0.29 | 4.79, 1.06, 0, 0.24 | 6.37, 0.87, 0, 0.37 |
| 8/64, 1/256, x0.03 | 4.14, 1.32, 0, 0.26 | 3.80, 1.40, 0, 0.22 | 5.11, 1.21, 0, 0.33 |
| 8/64, 1/512, x0.03 | 3.70, 0.66, 0, 0.28 | 3.45, 0.71, 0, 0.22 | 4.55, 0.57, 1, 0.36 |
| 8/64, 1/1024, x0.03 | 3.44, 0.33, 4, 0.33 | 3.26, 0.43, 0, 0.23 | 3.68, 0.34, 19, 0.48 |
| **9/64, 1/512, x0.03** | **4.72, 0.54, 0, 0.27** | **4.05, 0.61, 0, 0.23** | **5.14, 0.51, 0, 0.35** |
| 10/64, 1/512, x0.03 | 5.50, 0.48, 0, 0.27 | 4.38, 0.51, 0, 0.23 | 6.49, 0.49, 0, 0.34 |
| 12/64, 1/1024, x0.03 | 6.84, 0.19, 0, 0.28 | 5.37, 0.21, 0, 0.24 | 7.57, 0.22, 0, 0.36 |

Today's VBN (x1): Kp 10 to 16/64 with Ki 1/128 or 1/256 drop LOCK hundreds of times at tt and
fast (jitter 4 to 10 ps); none holds. Moving the estimate's 200 kHz corner to 30 kHz at the same
flat level (the architecture's starting point of about 50 pF on VBN; the keys file edited) does not
hold either: Kp 8 to 12/64 with Ki 1/256 to 1/1024 drop LOCK 47 to 1,176 times at tt and fast,
VBN alone 0 to 3 times in 50 us, since the diode's flicker and the level below the corner stay.

Over four seeds of every source (noise_gains' fifth argument 0 to 3), Kp 9/64, Ki 1/512 at x0.03
gave 4.16 to 4.89 / 3.75 to 4.06 / 4.81 to 5.48 MHz, 0.54 to 0.75 / 0.61 to 0.72 / 0.51 to 0.70
dB, no LOCK drop; Kp 11/64, Ki 1/256 at x0.1 gave 4.86 to 5.60 / 4.90 to 5.63 / 5.24 to 6.27 MHz,
0.74 to 0.93 / 0.88 to 0.98 / 0.56 to 1.07 dB, and 2 or 3 drops at fast every time. The tone
estimate of one run scatters by about +-0.35 MHz in bandwidth and +-0.1 dB in peaking.

**What this sweep concluded then.** GAIN_TRK 0x0909 (Kp 9/64, Ki 1/512) once VBN's noise was
at most about 1/30 of that estimate; at 1/10 no swept gain met both rows with margin and held
LOCK, so either the bias had to go further or the logic had to tolerate VBN's excursions (RUN_TRK).
Both were done: the quiet bias, and RUN_TRK sized from the noise run (above).

Model, on the blocks' measured laws (schematic); the sweep on estimated noise keys (not measured),
the fix on the model bench's measured keys.
