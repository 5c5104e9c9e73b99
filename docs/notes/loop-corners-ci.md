# Three whole transistor loops took CI over its CPU budget: the two-run form at slow and fast

**Symptom.** Each corner's whole transistor loop fits in a run's 30 minutes (24.5 to 25.8 minutes
in CI). With the `loop` bench running the whole loop at tt, slow and fast, the clean-clone CI run
of commit 1006aad was green (SIGNOFF OPEN) but printed 38.9 minutes and 3.05 CPU-hours (10,980 s,
the kernel's count; the loop bench 5,470 s). With the whole loop at tt and the two-run form at
slow and fast, the run of commit 9237df2 still printed 40.8 minutes and 3.02 CPU-hours (10,862 s;
the loop bench 4,622 s). The budget is 3 CPU-hours (design review L3, N7).

**Cause.** Under CI's load a whole loop costs about 1,800 to 1,900 s of CPU: the dco fit's six
runs, the model's block runs (dco_step, pfd, divider, about 100 to 150 s), three 45 ns pre-runs
and the 52-cycle closed loop (about 540 ns of pll_top, 2 to 2.3 s of CPU a ns). The two-run form
costs about 1,350 s a corner: a pre-run, a held-code run and two ten-cycle runs of pll_top (about
380 ns), the settling run (about 140 s), the fit and the model's block runs. The other benches
ran 10 to 25 % dearer than the day before on the same code (pfd 2,398 and 2,650 s against 2,206),
so the machine's speed moves the total by several hundred seconds from run to run.

**Fix.** The two-run form at slow and fast (RUN_CORNERS in benches/loop.py), its fit without the
local refit (four runs, the pre-run corrects the preset) and its pre-run 35 ns; `make
loop-whole` runs the whole loops at slow and fast, whose figures the README records. Three
two-run corners were tried too (the whole tt loop as a make target): the loop bench took about
4,330 s of CPU on a loaded machine, hardly less than with tt's whole loop, so tt stays whole. The
plan's ledger line for the two-run form (1,500 s for slow and fast) can't hold three transistor
runs of about 110 ns a corner: the line is missed, and the total is in the README with CI's time.
