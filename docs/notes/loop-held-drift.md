# The held-code runs drift, the closed loop does not carry it: the model starts without it

**Symptom.** The loop model started from the tt loop's state (design review N14) with the drift
that the loop bench measures at fixed codes (-2.06 MHz/us, the third pre-run's five 5 ns windows
from 20 to 45 ns) never formed a limit cycle: that ramp is 0.10 fine code a cycle, the
acquisition gear's integral follows at most 1/16 code a cycle, and the model's phase rose to
10.2 ps after its first overshoot and took 17 cycles to come back (`build/model/loop_compare` on
the tt data of the CI run of commit 9ae4356; docs/notes/model-compare.md). Started with no
drift, the same comparison gave model_err_pct 14.3 % (the slew).

**What the transistor loop shows.** Read in the CI run's own cycle table: the fine count after
each decision dithers 7/8 after LATE and 13/14 after EARLY from cycle 12 to cycle 50 (120 to
500 ns after release). A lasting -2 MHz/us would have moved the integral by about five codes
over those 380 ns; it did not move. At slow, the two-run form's held-code run (band 70, 125 ns,
the VBN preset at rest: VBN - V(IREF) +0.092 mV throughout) drifts -2.0 MHz/us at 20 ns and
-1.6 MHz/us at 120 ns: a settling transient, not a ramp. docs/notes/loop-bank-start.md traces
it to the coarse bank's VM and off plates still settling from the deck's presets (VM's time
constant near 70 to 100 ns at tt).

**What the bench does (benches/loop.py).**
- The model's settle-mode runs (against the whole loop at tt and against the settling run)
  start at the frequency measured at the exact start codes at the first decision, with no
  drift. The held-code drift is printed (dco_drift_khz_us) and logged, not given to the model.
- The settling run's behavioural oscillator has no drift either: it stands for the DCO of the
  dco bench at fixed codes, which a PLL has after its bias-settle wait.
- The ten-cycle comparison gives the model the held-code run's slope over its own span: the
  transistor runs and their held-code run drift alike over those ten cycles, and the compared
  quantity is their difference.

**Not done.** Presetting VM and the off plates at their oscillating state (so that no held-code
run drifts) is not built; a held-code run as long as the whole loop would measure the transient
over the whole run but costs about 900 s of CPU at tt, over the ledger.
