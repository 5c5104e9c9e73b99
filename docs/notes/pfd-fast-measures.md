# pfd bench: samples void at fast

Symptom: in the clean-clone CI run of commit caa86db (signoff run, schematic, 30 mismatch
samples a corner; the same 13 again in that of 60fe92b), 13 of the 30 fast samples printed no
offset_ps: 12 stopped on "measure m_tdec trig(TARG): out of interval" (then "RHS m_tdec
invalid", which voids the run), one (sample 16) on "Timestep too small" at the refbuf's node n1 inside a bisection run.

Cause: the time step. The bisection runs had tmax 20 ps, the decision-time run 5 ps. At 20 ps
the trapezoidal steps moved FB's edge against REF's by about 3 ps at fast: in fast sample 10 the
decision run, repeated at tmax 20 / 10 / 5 / 2 ps, had FB-to-REF skews of -0.10 / -2.53 / -3.08
/ -3.10 ps at the same source delays, and the whole bench gave a flip point of -5.56 ps at 20 ps,
+0.79 ps at 5 ps (the same with trtol=1) and +0.74 ps at 2 ps (design runs pfd10,
schematic). The decision run, placed 5 ps past a flip point that was ~6 ps wrong, sat on the
EARLY side, so LATE never rose. The latch did start in its EARLY state (LATE 7 mV at FB's edge).
The same runs were also at 27 C, not -40 C (docs/notes/bench-temp-override.md).

Fix: every run of the bench has tmax 5 ps (within 0.05 ps of 2 ps on sample 10), and the deck
has no `.temp` line. Samples 10 and 16 at fast, -40 C, then finish: offsets +0.79 and +0.68 ps,
decision times 157 and 158 ps (design runs pfd10, pfd16). The figures of earlier runs
at tmax 20 ps, at every corner, are void; the bench's runs now take about twice as long.
The clean-clone CI run of commit bb7663d finished all 90 samples: mean +- 3 sigma -3.5..6.7 ps
at tt, -10.4..4.7 ps at slow, -3.3..4.2 ps at fast (schematic).

Later: the bench that drives the detector as the loop does runs its sessions at tmax 6 ps, the
loop bench's own step; against 5 ps it moved the flip points by at most 0.1 ps at tt and fast
(docs/notes/pfd-bench-runtime.md, "The loop's drive").
