# Tracking gear's gains: VBN's noise decides, and 1/10 of it is not quiet enough

**Symptom.** The loop model's noise run (pll_model, model/noise_run.h) on the estimated noise
keys (tests/cases/model/noise-estimates.keys, today's bias) with the tracking gear's reset gains
(Kp 8/64 = 1/8 code, Ki 1/1024) drops LOCK at every corner: with VBN's noise alone, 7 / 5 / 8
drops in 50 us at tt / slow / fast, the detector's error 8.3 / 3.2 / 12.3 ps rms (48.7 / 20.9 /
75.6 ps at most); with every source on, 1,869 / 1,354 / 2,106 drops in 13 ms and 8.2 / 3.6 /
11.4 ps of jitter. This is design review N12 again, now measured by the model's own run. With
VBN's PSDs at 1/10 (the quiet bias's aim) the reset gains still drop LOCK at tt and fast
(VBN alone: 2 / 0 / 2 drops).

**Cause.** VBN's noise times the DCO's pushing is tens of kHz rms of frequency noise that changes
within a microsecond (a 200 kHz corner) with a strong flicker below 10 kHz. A run of 160 decisions
of one sign (RUN_TRK) drops LOCK; the proportional step (Kp x 172 to 226 kHz a code) and the
integral's slew (Ki) must follow VBN faster than that. A larger Ki holds LOCK but peaks the jitter
transfer (the integral's zero moves up); a larger Kp holds it too but widens the bandwidth, and
fast, with the largest fine step (226 kHz), is widest (1.2 to 1.3 times tt). The bandwidth row
(1.5 to 6 MHz) and the peaking row (1 dB) leave no gain that follows today's VBN.

**Sweep.** `make model-noise-gains` (model/noise_gains.cpp: the noise run with GAIN_TRK written
after reset) on `make model-noise-estimates`, `NOISE_CASES=build/model/estimates`, with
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

**Fix (recommended, not applied: the RTL is unchanged).** GAIN_TRK = 0x0909 (Kp 9/64 code, Ki
1/512), once VBN's noise is at most about 1/30 of today's estimate (its rms about 1/5.5):
bandwidth 3.8 to 5.5 MHz, peaking at most 0.75 dB, jitter 0.27 ps at tt, no LOCK drop, VBN alone
0.19 ps. At the quiet bias's aim of 1/10 no swept gain meets both rows with margin and holds
LOCK: the nearest, 0x080B (Kp 11/64, Ki 1/256), sits at 6 MHz and 1 dB at fast with LOCK drops
there. So the bias must go further than 1/10, or the logic must tolerate VBN's excursions
(RUN_TRK, the run that drops LOCK in tracking, is 160), before a gain setting can be signed off.
The phase-noise plot docs/img/phase_noise.png shows the recommended setting at tt (x0.03): VBN is
still the largest source from 30 kHz to 1 MHz.

Model, on the blocks' measured laws (schematic) and estimated noise keys (not measured).
