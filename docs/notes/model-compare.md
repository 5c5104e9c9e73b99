# The model held against the transistor loop: loop_compare and its measure

**What it is.** `build/model/loop_compare PARAMS STATE TRAJ [OUT_CSV]` (model/loop_compare.cpp,
the measure in model/compare.h and compare.cpp) runs the loop model from the transistor loop's
state and compares it with the transistor run's FB - REF a decision. The loop bench gives it
a parameter file from its own short block runs (loaded with `Params::Scope::STEP`: the noise
keys and dco_kvbn_hz_v, dco_kick_v, dco_tau_vbn_s, dco_cbrec_hz_unit, dco_cbrec_tau_s and
outbuf_en_step_hz may be absent, and are not used), the state, and the trajectory. It prints
`law_start_err_khz`, each component of the measure and `model_err_pct`, or the reason that a
feature can't be read and no `model_err_pct` (exit 1).

The STATE file (`key = value`, `#` comments; every key required, none unknown):

| key | meaning |
|---|---|
| mode | `settle` or `ten` |
| band | coarse code held (MAN_CB) |
| fine | MAN_FT in fine codes, a multiple of 1/2048 written exactly (`%.11f`; 11.016 is refused, 11.01611328125 taken) |
| gear | forced gear (0 acquisition) |
| lock_cnt | LOCK_CNT |
| start_err_s | FB - REF at the first decision after release (s, + = FB late) |
| f_start_hz | the DCO's frequency at the held start codes (band, round(fine)) at that decision |
| drift_hz_s | the DCO's drift at held codes, a ramp through that decision |
| cycles | decisions compared, from the first after release |

TRAJ is `cycle,err_s` (settle) or `cycle,err_s,held_err_s` (ten), cycles 0, 1, ... from the
first decision after release; its cycle 0 must be the state's start_err_s within 0.01 ps.

**The model's run.** The loop bench's register sequence (MANUAL, SEARCH_DIS, RESTART_DIS,
GEAR_OVR with the gear, MAN_CB, MAN_FT, SETTLE 0, LOCK_CNT; then CTRL with EN, taken at a REFB
rise); the DCO at f_start_hz at the start codes at decision 0 (design review N14: the law gives
only the code steps, its own error there is law_start_err_khz), plus the drift; no kick, no EN
step; a run whose coarse code changes stops with an error. The model's REF is periodic from its
start and the divider is retimed on it, so FB can't be put at start_err_s by moving REF: a first
run with EN 0 reads where FB lands, and a frequency pulse long before the release advances the
DCO's phase by exactly what moves it there (model_tests: compare_run holds the run to the
integral of the stated frequency and ramp within 0.001 fs, and the first correction at decision
3, where the transistor loop's cycle table has it). The run with EN 0 from that state is the
model's held-code run. One loop_compare run takes about 5 ms of CPU (three model runs of 103 reference cycles each).

**The measure (settle mode)**, defined in model/compare.h with its reasons: point by point only
the part before the limit cycle, the limit cycle by its statistics (N20). Each side's own
features: the turns of the phase (a zigzag with hysteresis a quarter of the range of its last 20
cycles); turn 0 the start's extreme, turn 1 the first overshoot, the limit cycle from turn 2 over
whole periods only (at least 2). Its mean is the level: the loop settles about its flip point,
about +3 ps at tt, not about 0, and each side's own level keeps a difference of the mean in the
mean alone. Components, in %:

| name | what | normalised by |
|---|---|---|
| slew_err_pct | phase change a cycle, 80 % to 20 % of the way from the start to the level | the transistors' slew |
| cross_err_pct | first crossing of the level, fractional cycle index | the transistors' crossing |
| overshoot_err_pct | first overshoot past the level | the transistors' peak-to-peak |
| lc_mean_err_pct | limit cycle's mean | the transistors' peak-to-peak (the mean can be near 0) |
| lc_rms_err_pct | rms about the mean | the transistors' rms |
| lc_pp_err_pct | mean of the maxima less mean of the minima | the transistors' peak-to-peak |
| lc_period_err_pct | cycles between turns of one kind | the transistors' period |
| model_err_pct | the largest of them | |

Ten mode (R10): the correction c(k) = err(k) - held(k) on each side (the model runs its own
held-code run), |c_m(k) - c_t(k)| over the transistors' |c_t(last)|; `corr_max_err_pct`, the
largest over k, is model_err_pct. A last correction under 0.1 ps is no scale: not measured.

**Tests** (model_tests, on tests/cases/model/tt.params's law from +18 ps in the acquisition
gear, 52 cycles, no drift; `make model-test`): the model against itself 0; with either flip
point moved by +-0.1 ps 0.00 % (from +18 ps no decision falls within 0.1 ps of a flip point);
the fine gain doubled 107 % (slew 106 %, rms 107 %); the code lag a reference period longer
76 % (peak-to-peak 76 %, rms 59 %, period 52 %). Ten mode from +20 and -20 ps: 0 with the flip
points moved; the gain doubled 84 and 100 %; the longer lag 16 and 17 % (printed, not checked:
N10).

**Found: at other starts the first overshoot is not deterministic.** `make model-compare-sweep`
(model/compare_sweep.cpp) runs the same comparison from 121 starts, 15 to 21 ps, with the flip
points moved by -0.1 to +0.1 ps in 0.05 ps steps (3,025 comparisons):

| component | flips moved: largest | > 5 % | > 20 % | gain x2: least | lag +1 cycle: least |
|---|---|---|---|---|---|
| slew | 0.51 | 0 | 0 | 97.0 | 0.01 |
| cross | 2.53 | 0 | 0 | 35.8 | 8.6 |
| overshoot | 35.41 | 258 | 60 | 15.8 | 19.8 |
| lc_mean | 10.14 | 213 | 0 | 0.03 | 0.06 |
| lc_rms | 15.73 | 468 | 0 | 63.5 | 25.6 |
| lc_pp | 23.46 | 561 | 39 | 53.1 | 29.7 |
| lc_period | 15.56 | 517 | 0 | 0.00 | 26.9 |
| model_err_pct | 35.41 | 568 | 84 | 97.4 | 31.3 |

With 92 cycles (`make model-compare-sweep COMPARE_SWEEP_CYCLES=92`) the limit cycle's figures
all stay under 20 % (largest: peak-to-peak 18.4, rms 14.1, period 12.9) while the faults still
give at least 72.6 and 46.7 % (peak-to-peak), but the overshoot is unchanged: 35.5 % at most,
60 comparisons over 20 %. **Why:** the first overshoot is the depth of the first sample past the
flip point plus the latency's travel. When the start places that sample within 0.1 ps of the
flip point, moving the flip point turns that decision, and the overshoot moves by a whole slew
step, about 2 ps, a third of the 6 to 7 ps peak-to-peak. From 16.8 ps (a scratch run, not kept),
cycle 9 reads 2.877 ps against a flip point after LATE of 2.909 ps; with it 0.05 ps lower the
decision is LATE, one more cycle of slew follows, and the overshoot goes from 2.28 to 4.28 ps.
This is the case N20 makes for the limit cycle, and it applies to the first overshoot too: over
20 % from 8 of the 121 starts (16.75 to 16.90 and 19.05 to 19.20 ps), and model_err_pct over
20 % from 11 (the peak-to-peak over 3 to 4 periods from 16.75, 16.80, 17.25, 18.50 and 18.55
ps too). The measure is kept as the design review defines it, and the faults still fail from
every start (the least model_err_pct 97 % for the gain, 31 % for the lag). Not decided here:
judge the overshoot by the phase's travel after the first reversed decision, or within a band of
one slew step, and run more cycles after settling.

**Fix (commit d2b7898): the overshoot against the step it answers.** The overshoot's error is now
|over_m - over_t| over the transistors' step, |e(0) - level| (about 15 ps from +18 ps), as N20
weighs a point of the response (8 ps, 42 % of a 19 ps step); the limit cycle's statistics keep
their own scales. The same sweep then gives the overshoot at most 14.2 % (60 comparisons over
5 %, none over 20 %); the limit cycle's peak-to-peak over three or four periods still passes 20 %
in 39 comparisons (23.5 % at most, from 16.75, 16.80, 17.25, 18.50 and 18.55 ps), and the faults
still fail from every start (the least 97.4 % for the gain, 29.7 % for the lag). On the
transistor runs: the two-run form at tt (commit fc65d82) read 35.6 % against the swing, where
the model and its settling run share the law and the detector's flip points within 0.25 ps and
slew alike within 0.4 %: its first overshoot was a slew step apart; against the step it reads
14.6 %, and the run's largest part is then the peak-to-peak, 18.8 %.

**First look at the tt transistor loop** (the last CI run's command.log and loop_phase.csv;
not committed). The state: band 65, fine 22561/2048 (MAN_FT 11.016), gear 0, lock_cnt 16,
start_err_s 17.993 ps, drift -2063.9 kHz/us, 52 cycles; f_start_hz 2999.97497 MHz, an estimate:
the third pre-run ran at FT 10, not at the start codes, so its five 5 ns windows' line at the
first decision (3000.17465 MHz at 29.87 ns) less the dco fit's step from FT 10 to FT 11 at band 65
(199.68 kHz, 1/f^2 = a0 + a_cb CB + a_ft FT from command.log). The bench will supply the
frequency measured at the start codes.

- As stated: not measured. The model's limit cycle does not form: 6 turns, fewer than two whole
  periods. The drift of -2.06 MHz/us is 0.10 code a cycle on tt.params's law, and the
  acquisition gear's integral follows at most 1/16 code a cycle: each cycle the drift takes
  0.069 ps a cycle off the slew and the integral gives back at most 0.042. After its first
  overshoot (0.68 ps at cycle 13) the model's phase rises to 10.2 ps and takes 17 cycles to come
  back to 2.8 ps (loop_compare's OUT_CSV). The transistor loop does not show
  that drift over its run: its slew stays at 1.7 to 2.1 ps a cycle and its fine count dithers
  7/8 and 13/14 at the end as after the first overshoot, where a 1.08 MHz drift over the run
  would have moved it 5 codes. The third pre-run reads the drift over 20 to 45 ns, while the
  coarse bank's VM and off plates still settle (docs/notes/loop-bank-start.md); a ramp through
  the whole run extrapolates that transient.
- With the drift set to 0 (a what-if, not the bench's state): model_err_pct 14.26: slew 14.26
  (model 2.070 ps a cycle, transistors 1.811), lc_mean 10.05 (2.54 against 3.19 ps), cross
  6.94, overshoot 2.25, rms 2.31, peak-to-peak 0.16, period 1.00 (8.25 against 8.33 cycles).
  With -0.5 MHz/us: 10.00; with -1.0 MHz/us: 16.56 (the overshoot).
- law_start_err_khz = 1482.762: tt.params's law at (65, 11) is 3001.458 MHz, 1.48 MHz (about 7
  fine codes) above the estimated start: starting the model at the measured frequency (N14)
  matters.
