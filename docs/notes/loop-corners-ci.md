# Three whole transistor loops took CI over its CPU budget: the two-run form at slow and fast

**Symptom.** With the `loop` bench running the whole transistor loop at tt, slow and fast (each
fits in a run's 30 minutes: 19 to 21 minutes on a loaded machine before, 25.2 / 24.5 / 25.3
minutes in CI), the clean-clone CI run of commit 1006aad was green (SIGNOFF OPEN) in 38.9
minutes but printed 3.05 CPU-hours (10,980 s, the kernel's count): the loop bench 5,470 s, about
1,800 s a corner, against the budget's 3 CPU-hours in all (design review L3, N7).

**Cause.** Under CI's load a whole loop costs about 1,800 s of CPU (1,594 s at tt on a quieter
machine): the dco fit's six runs, the model's block runs (dco_step, pfd, divider, about 100 s),
three 45 ns pre-runs and the 52-cycle closed loop (about 540 ns of pll_top, 2 to 2.3 s of CPU a
ns). The plan's ledger gives the loop at tt 1,800 s and the two-run form at slow and fast 1,500 s
together.

**Fix.** The specification's two-run form at slow and fast (RUN_CORNERS in benches/loop.py): a
pre-run, a held-code run, two ten-cycle runs of pll_top (about 380 ns) and the settling run
(about 150 s): about 1,150 s a corner on the developers' machine. `make loop-whole` runs the
whole loops at slow and fast; their figures from the CI run of commit 1006aad are in the README
("The closed loop at every corner"), and the model's miss against the whole loop at slow is
listed (docs/notes/model-agreement-slow.md). The two-run form at slow and fast still costs more
than its ledger line (about 2,300 s against 1,500); the total stays inside 3 CPU-hours
(README, CI's time).
