# CI ran past its limit (design review L3)

Symptom: a clean-clone CI run (`.ci/run`, which runs `make test`) of the first landed loop took
129 minutes on the 8-core machine, past CI's limit of 120. Sign-off ran the benches in the order
dco, pfd, buf, loop, so the tt loop started 47 minutes in and its transient then ran 83 minutes
(loop_wall_s 4987). The loop bench had taken 2390 s and 3204 s in the clean-clone CI runs of
commits bb7663d and 60fe92b.

Cause: the pfd bench's 90 mismatch samples cost 200 to 290 s of CPU each, about 6.3 of the run's
~8 CPU-hours: each sample bisected its flip point with ten whole transients of 17.5 to 23 ns,
each clocking the whole divider at 1.5 GHz. The tt loop ran as long as settling and the hold
window needed, on a deck of about 420 PSP devices (docs/notes/loop-runtime.md).

Fix:
- pfd bench (`benches/pfd.py`): each bisection step restarts from node voltages saved by one
  prime run, the same 30 samples a corner and the same 8 steps over +-16 ps (0.125 ps): 26 to
  31 s of CPU a sample. Against whole transients with the same priming and rule
  (`tools/pfd_continuous CORNER SEED|nom RUNDIR`: nominal tt, sample 3 at slow and fast) the
  flip points agree within 0.07 ps (docs/notes/pfd-bench-runtime.md).
- loop bench (`benches/loop.py`): the dco fit's six transients side by side; two pre-runs of 4
  reference cycles side by side to find VBN's preset, the third beside the closed loop; a closed
  loop of 74 cycles from 35 ps, released on the first FB edge past 17 ns; KLU in the loop decks
  (11 % less CPU, FB's edges within 0.02 ps of Sparse's).
- CI prints its own elapsed time (`.ci/run`) and, after `signoff run`, the elapsed time, the CPU
  time (the kernel's count) and each bench's CPU time and longest run (`tools/benchtime`).

Check: CI's printed times, by clean-clone CI run (`.ci/run` on a fresh clone of the commit,
8-core machine, schematic):

| commit | elapsed | CPU-hours | loop bench at tt | note |
|---|---|---|---|---|
| 21f43d9 | 32.8 min | 1.29 | 26.3 min | pfd from saved states, VBN preset |
| 375f917 | 35.4 min | 1.47 | 28.0 min | |
| eb43cd5 | 37.8 min | 1.47 | 30.9 min | over a bench run's 30 minutes |
| d6139ad | 33.1 min | 1.42 | 26.0 min (1,811 s of CPU, loop_wall_s 1561) | dco fit side by side, KLU |
| e0e1e76 | 28.2 min | 1.35 | 21.0 min (loop_wall_s 1261) | documents only since d6139ad |
| 1716903 | 26.9 min | 1.21 | 20.8 min (1,505 s of CPU, loop_wall_s 1250) | detector without memory, its bench as the loop drives it; bank off state at mid-supply; loop of 61 cycles from 17 ps, hold after settling |
| 59406a6 | 35.7 min | 1.52 | 28.3 min (2,013 s of CPU, loop_wall_s 1699) | the whole logic in the loop's d_cosim, RSTB retimed by a kit flip-flop on CK2; failed: one pfd sample (docs/notes/pfd-bench-ck2-load.md) |
| 3488490 | 34.3 min | 1.53 | 26.5 min (1,915 s of CPU, loop_wall_s 1593) | loop decks at 6.6 ps a step and 59 cycles |
| 3731353 | 35.6 min | 1.61 | 27.5 min (2,007 s of CPU, loop_wall_s 1648) | lock detection needs a toggle; the machine slower (below) |

By bench in the run of commit d6139ad (CPU, longest run): pfd 90 runs, 2,598 s, 0.6 min; loop
1,811 s, 26.0 min; dco 3 runs, 456 s, 2.6 min; buf 3 runs, 91 s, 0.5 min. The same machine ran
the benches 14 to 19 % slower at times. On the idle machine the loop bench of commit d6139ad took
21.8 min (`signoff sim signoff/pll.toml loop --corner tt --samples 0`, loop_wall_s 1305), the
closed loop at 1.53 s of wall time a simulated nanosecond (about 1.8 in the CI run).

By bench in the run of commit 1716903 (CPU, longest run): pfd 90 runs, 1,996 s, 0.6 min; loop
1,505 s, 20.8 min; dco 3 runs, 493 s, 2.9 min; buf 3 runs, 110 s, 0.7 min. The pfd bench now
drives its detector through div2_cml and confirms each flip point through the capture
flip-flops (docs/notes/pfd-bench-runtime.md); the loop now settles from 17 ps in 61 cycles and
holds after its printed settling (docs/notes/loop-hold-window.md).

By bench in the run of commit 3731353 (CPU, longest run): pfd 90 runs, 2,727 s, 0.9 min; loop
2,007 s, 27.5 min; dco 3 runs, 648 s, 3.7 min; buf 3 runs, 147 s, 1.0 min; the logic's module
benches 15.6 s (`make rtl-test`) and the `logic` bench 0.1 s. The pfd, dco and buf benches did
the same work as in the run of commit 1716903 and took 37, 31 and 34 % more CPU: the machine ran
slower on that day. Measured two or three runs side by side on the same day (60 ns of the loop
deck, tt, decks not kept; such pairs scatter by several per cent): the deck with the whole logic
and the RSTB retiming flip-flop took 133.5 s against 128.3 s for the deck of commit c783983 (the
loop filter alone, no flip-flop, the same presets); in another set, 141.7 s with the flip-flop
against 132.8 s with a kit buffer's load in its place, and 132.2 s with the largest step at
6.6 ps instead of 6 ps. The loop bench's 2,007 s are over the ledger's 1,800 s for it that
day; the total, 5,812 s, stays inside 10,800 s, and the run's 27.5 minutes inside the 30 that a
bench run may take.

The run of commit a91d070 (25.6 min, 1.34 CPU-hours, 4,818 s) adds the model bench at three
corners with its fault's three reruns (638 s together, against the ledger's 450 + 450; each
corner's measurements 102 to 110 s and the model's own run 1.2 to 1.4 s) and the logic bench
around the model with its fault (within the 42 s of "other"). The loop bench at tt took 17.4 min
(1,281 s), down from 27.5: with the acquisition gear's Kp at 3 codes the slew's estimate, and so
the run, is 53 cycles long instead of 59, and the machine ran faster that day (pfd 1,979 s for
the same work as 2,727 s). tools/benchtime joined each corner's model run and its fault rerun
into one 24.8-minute "longest run"; it now counts a fault's rerun as a run of its own. The
clean-clone run of commit e4f561e, with that change: 24.3 min, 1.29 CPU-hours (4,631 s); model
6 runs (three corners, three fault reruns), 597 s, the longest 1.1 min; loop 1,210 s, 16.4 min.

Each bench's CPU allowance is the ledger in architecture, "Sign-off and CI" (design review N7):
pfd 2,400 s, loop at tt 1,800 s, dco 800 s, buf 100 s (the run of commit 1716903 spent 110 s
there, the bench unchanged; the total stays well inside 10,800 s).

The clean-clone run of commit f6a658e (the quiet bias, the noise sources in the model bench, the
noise run): green, SIGNOFF OPEN, both faults caught, 45.2 min and 2.46 CPU-hours (8,846 s, the
kernel's count). By bench (sampled): pfd 3,467 s, loop 2,109 s (28.7 min, loop_wall_s 1,724),
model 1,700 s over its three corners and the circuit fault's three reruns, dco 1,044 s, buf 143 s,
the rest 75 s. Each corner's model run took 329 to 346 s of CPU, the noise sources 124 to 147 s
of it (noise_dco 88 to 105 s, noise_timing 36 to 42 s, noise_vbn under 1 s) and the model's own
run about 11 s; so the sources spend ~410 s a pass and ~820 s with the fault's reruns, against
the ledger's 600 s for them, and the model line 1,700 s against 450 + 450 + 600. The total stays
inside 10,800 s. The whole run is about 1.7 times slower than the run of commit e4f561e for the
same benches: run alone the same day, the pfd bench's nominal tt run took 30 s on this tree and
37 s on commit bf61194's, and the dco bench at tt 4.3 and 4.1 min, so the circuits did not slow
the benches; the machine was slower. The loop's 28.7 min is close to the 30 minutes a bench run
may take: a slower machine would pass it. Moving the noise sources into a bench no fault reruns
(design review N19) is part of re-basing the ledger before the banks are drawn.
A second clean-clone run, of commit 09dc717 (the same code less a test-file refactor and
documents), gave the same figures in 45.1 min and 2.51 CPU-hours (9,047 s): pfd 3,517 s, loop
2,190 s (28.8 min), model 1,817 s, dco 965 s, buf 174 s, the rest 82 s.

The clean-clone run of commit 9ae4356 (band steps in lock: the width learn, the step gear, the
slip rule, the relock's restart, the coarse bank's recovery in the model bench and the model,
25 logic-bench cases): green, SIGNOFF OPEN, both faults caught, 31.8 min (30.4 in `make test`)
and 1.83 CPU-hours (6,572 s, the kernel's count). By bench (sampled): pfd 2,206 s (90 runs,
longest 1.0 min), model 1,840 s (6 runs, longest 3.0 min; each corner's pass 295 to 308 s of CPU,
the recovery pair among it), loop 1,461 s (19.7 min), dco 558 s (4.4 min), buf 119 s, the rest
76 s. The machine was faster than on the run of commit f6a658e (the pfd bench, unchanged, 2,206
against 3,467 s); against that run the model line grew while the others shrank.

The clean-clone runs of the corners' work (the whole loop or the two-run form at every corner
and the model against it, the crossings as a make target):
- commit 1006aad, the whole loop at tt, slow and fast: green, SIGNOFF OPEN, 38.9 min and 3.05
  CPU-hours (10,980 s): loop 5,470 s (25.3 min longest), pfd 2,398, model 1,951, dco 609, buf
  124, the rest 100 s;
- commit 9237df2, the whole loop at tt, the two-run form at slow and fast: green, 40.8 min and
  3.02 CPU-hours (10,862 s): loop 4,622 s (25.8 min), pfd 2,650, model 2,316, dco 695, buf 146,
  the rest 115 s;
- commit d2b7898, the same with the two-run form's fit of four runs and a 35 ns pre-run: green,
  48.9 min and 3.46 CPU-hours (12,465 s): loop 5,008 s (31.0 min), pfd 3,160, model 2,828, dco
  850, buf 155, the rest 140 s.
Over the three runs the unchanged benches (pfd, model, dco) grew by 10 to 20 % from run to run,
and by 40 to 55 % against the run of commit 9ae4356 the day before: the machine slowed while
they ran. Both the CPU budget (3 hours) and a run's 30 minutes (tt's whole loop) were missed
in the last run; `signoff/pending` holds it as ci:budget. docs/notes/loop-corners-ci.md says
what each form of the loop costs.


## An oversubscribed machine counts half as much CPU again

**Symptom.** The model bench took ~508 s of CPU a run in the clean-clone CI of commit d54b46f
and 308 s at tt on the same code on this machine with a few other runs beside it (1.65 times);
the dco bench 830 against 695 s.

**Cause.** signoff ran eight bench runs at once by default, and the loop and model benches ran
two to four ngspice processes each inside a run, so CI kept well over eight processes on eight
cores. The same 10 ns dco-level deck (the loop's dco fit) took 9.0 s of user time alone, 9.5 to
11.2 s with six copies at once, 9.8 to 10.4 s with seven (eight busy cores with one other run),
and 13.1 to 14.3 s with eight copies and one other run (nine processes): past the cores, the
kernel counts ~1.5 times the CPU for the same work.

**Fix.** `make signoff` runs `signoff run -j 7` (SIGNOFF_JOBS) with BENCH_PROCS=1, so that each
bench runs one ngspice process at a time (benches/pllsim.procs; the benches keep their parallel
runs when you call them yourself). A two-run loop corner then takes ~19 minutes of wall, inside
a run's 30.

**The benches' figures at tt before and after the cuts** (schematic). Before: commit 5de4812's
benches; after: the clean-clone CI of commit 117c3f2, or the same bench by hand where it says so.

| bench | figure | before | after |
|---|---|---|---|
| buf (by hand, `signoff sim signoff/pll.toml buf --corner tt`) | duty1 / duty2 / duty4, % | 49.417 / 51.496 / 48.852 | 49.381 / 51.499 / 48.849 |
| | power_buf_mw; edge1_ps | 2.862; 37.68 | 2.865; 37.63 |
| | cin_tp_ff; cin_step_af | 6.078; 1.33 | 6.070; 1.17 |
| pfd (samples 1 to 6 by hand, and CI's 30) | flip points after EARLY and LATE | - | within 0.008 ps of before (the search's resolution 0.125 ps) |
| | offset, mean +- 3 sigma of 30; hysteresis; least decision margin | -3.9..8.6 ps; -0.08..0.07 ps; 4389 ps | the same |
| model | cold_lock, us; jtf bandwidth, MHz; peaking, dB | 45.80; 4.142; 0.443 | 45.73; 4.079; 0.451 |
| | jitter, ps; en_step and vbn drops | 0.366; 0 and 0 | 0.363; 0 and 0 |
| loop (two-run form) | hold_err_ps; model_err_pct; power_mw; start_drift_khz_us | 9.19; 16.71; 7.986; +52.6 | the same to the last digit |
| dco | fmin / fmax, GHz; overlap, codes | 2.840 / 3.178; 17.6 | the same |

The model's figures moved with its recovery pair at tmax 8 ps and its shorter anchors, within the
spread that a 10 ppm nudge of the law's CB 0 term gives the model (docs/notes/model-bench-cpu.md);
the buf bench's with its ideal 3.0 GHz source (docs/notes/outbuf-first-cut.md).

**Result.** Clean-clone CI of commit 117c3f2: green, 33.5 minutes, 7,306 s of CPU (loop 3,705,
model 1,615, pfd 898, dco 622, buf 21, the rest 80); of commit 4756ffc: 32.1 minutes, 7,139 s
(loop 3,540, model 1,575, pfd 946, dco 603, buf 23, the rest 79), the same figures. Against
commit d54b46f's 13,321 s: the dco bench's code did not change and took 603 to 622 s against 830.
Of commit 3cb330f: 32.1 minutes, 7,133 s (loop 3,350, model 1,655, pfd 1,025, dco 635, buf 23, the
rest 81), the same figures.
