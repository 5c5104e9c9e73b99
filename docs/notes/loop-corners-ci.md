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

## The two-run form at every corner, against the ledger's loop line

**Symptom.** On the 127-cell coarse bank the clean-clone CI run of commit d54b46f took 3.70
CPU-hours, the loop bench 5,848 s of them, and tt's whole loop 31.7 minutes, past a run's 30
(design review N19, N26). The ledger's line for the loop is 2,800 s over the three corners
(architecture, "Sign-off and CI").

**Cause.** Measured on this machine with few other runs beside it (`signoff sim
signoff/pll.toml loop --corner tt` of commit 5de4812, `/usr/bin/time`): the whole tt loop 1,661
s of CPU (21.8 minutes), the two-run form 1,166 s at tt and 1,169 s at slow. Of a two-run corner:
the dco fit's four runs ~105 s, the model's block runs ~55 s, two 45 ns pre-runs ~175 s, the
held-code run of 125 ns ~250 s, the two ten-cycle runs of ~114 ns ~235 s each, the settling run
~95 s. pll_top costs ~2 s of CPU a simulated ns at every corner (3.7 Newton iterations a
time point at tmax 6.6 ps; a 12 ns held deck with reltol twice, vntol ten times or abstol a hundred
times looser kept its iterations within 3 %), so the held run and the ten-cycle runs are the cost.

**Fix.** tt runs the two-run form in CI as slow and fast do (RUN_CORNERS is empty); `make
loop-whole` runs the whole loop at tt (LOOP_CORNERS for others) and the README records it beside
the two-run form's figures. CI runs each bench one ngspice process at a time and seven runs at once
(BENCH_PROCS, signoff's -j: docs/notes/ci-time.md), which takes the CPU that an oversubscribed
machine counts on top.

**Tried and not kept (the ledger's loop line, three attempts).**
1. A 45 ns held-code run (to the end of the start drift's windows) with FB's edges over the ten
   cycles past its end from the DCO's phase, its rising zero crossings from 20 ns fitted with a
   quadratic in their count. The trajectory held: from the first 45 ns of the 125 ns held runs of
   commit 5de4812 the edges came within 0.064 ps (tt) and 0.081 ps (slow) of the simulated ones
   over ten cycles, and the bench cost ~160 s of CPU less a corner (1,108 s at tt, 1,025 at slow,
   1,048 at fast, `signoff sim signoff/pll.toml loop`). But the start frequency that the settling
   run and the model take is the line of the 5 ns windows at the first decision, and over 20 to
   45 ns instead of 20 to 125 ns it moved by a few kHz: slow's model_err_pct went from 12.92 to
   25.42 %, over model_agreement's 20 %. The same settling deck with only that frequency moved
   (schematic, slow, the model against each run) gave 9.93 / 10.01 / 25.42 / 13.00 / 12.85 % at
   -2 / -1 / 0 / +1 / +2 kHz, hold_err_ps 5.81 to 5.66: the limit cycle's mean is read over the
   whole periods that fit (cycles 17 to 49, four periods, at 0 kHz; 17 to 43, three, at -1 kHz),
   and the window's end moves the transistors' mean from -1.30 to -0.53 ps, 13 % of their
   peak-to-peak. Any change of the held run's length moves that frequency by kHz, so the held run
   keeps 125 ns and the comparison's window stays as the model's issue finds it (design review
   N20). tt: 16.69 against 16.71 %, fast 11.01 against 10.34 % on the same cut.
2. Looser Newton tolerances (a 12 ns held deck with reltol twice, vntol ten times or abstol a
   hundred times looser): the transient's iterations stayed within 3 % (3.7 a time point), so no
   CPU to take.
3. The ten-cycle runs started at the first decision: analysed, not built. Their ~20 ns lead-in
   holds the logic's register writes (2.6 to 7.5 ns), the codes from the logic (8 ns) and the
   release a cycle before the first decision, which stays past the start's kick (~15 ns,
   DRIFT_FROM_NS). ngspice 45's snload crashes on its first resume with the kit's OSDI devices
   (docs/notes/pfd-bench-runtime.md), and its snapshot would not hold the Verilated logic's
   registers anyway; a run restarted by .ic from the held run's state must write them again before
   its release: at most ~7 ns of ~114 (6 %) a run, ~30 s of CPU a corner, for a restart of every
   node, the coil's currents and the bank's plates.

**Result.** The loop bench's floor on this machine is the two-run form's ~1,170 s a corner
(~3,500 s over three), over the ledger's 2,800 s; see the README ("CI's time") for the
clean-clone run and signoff/pending (ci:budget).
