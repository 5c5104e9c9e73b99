# pfd: bench too slow with the divider, and its operating point did not converge

Symptom: benches/pfd.sp with FB from div15_tspc (real flush: RSTB low for 9 CK2 cycles, first FB
edge at ~11.6 ns, two FB edges a run, tmax 5 ps) took 4 min 20 s at tt
(design run pfd/tt5); every operating point logged "gmin stepping failed" and fell back to
source stepping; decision_ps came out as a stale value because FB pulses during the flush had
already set LATE before the measured edge, so its meas failed.

Cause: the TSPC flops' outputs and dynamic nodes float in DC with CK2 low (gmin stepping fails);
the flush adds ~6 ns of 1.5 GHz activity to every one of the 12 transients; the timestep cap of
5 ps (needed less than thought) set the point count.

Fix: the divider starts in its preset state (.ic on O1..O8, the state RSTB low flushes to) and
RSTB is released after CK2's first edge (FB's first edge at ~5.6 ns); .option rshunt=1e10 gives
the floating nodes a DC path; tmax 20 ps; the decision measure is checked (tdec <= 0 prints
nothing). Run time ~60 s at tt (run tt7), figures unchanged in kind. Also: ngspice `let`
vectors made before a tran are not visible after it (they belong to the old plot); the bench
keeps its bisection state in the const plot (setplot const before the lets).

Correction (later): the 5 ps cap was needed after all. tmax 20 ps moved FB's edge against REF's
by about 3 ps at fast and voided 12 fast samples; the bench is back to tmax 5 ps in every run
(docs/notes/pfd-fast-measures.md), which costs about twice the run time.

## The sample's cost against CI's budget (review finding L3): not cut yet

Symptom: a clean-clone CI took 129 minutes; the pfd bench's 90 mismatch samples cost 200 to 290 s
of CPU each, about 6.3 of the run's ~7.5 CPU-hours.

What sets the cost (design runs at tt, not kept, schematic, the bench's 23 ns calibration
transient, not committed):
- the time step: at tmax 5 ps the run takes 5,073 steps (tmax-bound), 35 to 39 s; about 6.9 ms a
  step for ~230 PSP devices. The divider's share of a step is 56 % (15.6 s without it), the two
  capture flip-flops' 39 % (21.7 s without them);
- a coarser step does not serve: tmax 20 ps with trtol 1 runs in 16.6 s, but the whole bench's
  flip point moved by 0.29 ps at slow (-2.67 against -2.96 ps) and its decision time by 14 ps;
  tmax 100 ps moved the measured skew by 9 ps. With 5 ps breakpoints only around the FB edges
  (trtol 50 elsewhere) the skew held to 0.03 ps, but those windows cost more than tmax 5 ps
  everywhere; 20 ps breakpoints were 0.3 ps off at fast;
- every measured edge needs a whole FB period of the divider clocked at 1.5 GHz (15 CK2
  cycles), at least 7 s of CPU however the step is set; a bisection to 0.125 ps needs 8 of them.
Tried to restart each bisection step from one saved state (ngspice's snsave/snload, so that each
step would simulate 2.6 ns instead of 17.5): ngspice 45 crashes (segmentation fault) on the first
`resume` after `snload` with this deck; the same commands work on a deck without the kit's OSDI
devices. One transient with `stop`/`alter`/`resume` works, but with a priming edge before each
measured edge it simulates as much as the ten separate runs.

Tried as well: a clear EARLY first edge in each run (REF's first pulse from a source of its
own, 150 ps after FB), the second edge at the bisected skew, so that the last decision is set on
purpose (review finding L1). It moves the flip point up by 1.3 to 2.3 ps (nominal tt +4.02 ps
against +1.67; mismatch sample 3: 5.88 against 3.61 ps at tt, 3.27 against 1.98 ps at fast), and
near that flip point the decision is often not made 1.8 ns after FB at slow: in
`signoff sim signoff/pll.toml pfd --corner slow` 19 of the 30 samples ended a bisection step with
both outputs between the rails (for example 1.03 V and 0.88 V) and printed nothing. The bench
went back to its earlier runs; a primed bench needs a rule for an unresolved decision first.

State: the bench is as it was (ten runs of 17.5 to 23 ns at tmax 5 ps, both FB edges of a run at
the bisected skew). The cost stays listed as finding L3 in doc/design_review.rst. What would cut
it: restoring each step's state from node voltages written by the first transient (a command
bench writing `.ic` for every node), about 3 s a step instead of 20 s.

## Fixed: each bisection step restarts from a saved state

Fix: benches/pfd.py, a command bench in place of the deck. One prime run (25 ns, tmax 20 ps,
which measures no edge timing) takes the divider from its preset through a clear EARLY edge (FB
150 ps early) and a clear LATE edge (150 ps late), and writes every node voltage at two quiet
moments, 120 ps before the CK2 edge that launches the next FB edge. Each of the two bisections
then runs in one ngspice session from one saved state (`.ic` on every node not set by a
source): 8 steps of 1.6 to 1.7 ns at tmax 5 ps, REF's next edge moved by its source's delay, the
decision read 1.2 ns after FB's edge. Both state files come from the same sample: the decks hold
the same instances in the same order, so `.option seed=N` draws the same mismatch in each.

What it costs: 26 to 31 s of CPU a sample on a quiet machine (prime run ~7 s, each bisection
~9 s), against 200 to 290 s for the ten whole transients of the deck. `signoff sim
signoff/pll.toml pfd --corner slow` ran its 30 samples in 130 s on 8 cores.

Check of the saved states against whole transients (tools/pfd_continuous: every step one
transient from the divider's preset at tmax 5 ps, the same priming, read time and rule;
design runs, not kept, schematic):

| corner, models | after EARLY: steps / whole | after LATE: steps / whole |
|---|---|---|
| tt, nominal | +4.316 / +4.293 ps | -3.302 / -3.278 ps |
| slow, sample 3 | +4.472 / +4.442 ps | -2.912 / -2.888 ps |
| fast, sample 3 | +3.371 / +3.304 ps | -4.423 / -4.446 ps |

All within 0.07 ps, under the bisection's 0.125 ps.

The figures differ from the old deck's by design: that deck put both FB edges of a run at the
skew under test, so the first edge's own decision, made from the latch's starting state, was the
prior of the measured one. Its flip point fell inside the band between the two flip points
measured now (nominal models: +1.67 ps at tt, -2.96 at slow, +0.68 at fast against bands of
-3.30..+4.32, -5.01..+1.75, -5.18..+2.12 ps; sample 5: +2.46, -1.30, +1.06 ps against -2.50..+5.02,
-3.70..+3.42, -4.55..+2.46 ps). offset_ps is now the centre of that band.

## The loop's drive (design review findings N6, N7): what it costs and what was cut

The bench now drives the detector as the loop does: FB from div15_tspc on CK2 from div2_cml on
a 3 GHz sine of the tank's swing, div2_cml biased from bias_mirror, REF from refbuf, the
decision read on the StrongARM's own outputs at 1.2 ns and confirmed through the capture
flip-flops on REFB (benches/pfd.py). The ledger (architecture, "Sign-off and CI") gives the
bench 2,400 s of CPU over its 90 samples, ~26.7 s a sample.

First cut, nominal models (`signoff sim signoff/pll.toml pfd --corner C --samples 0`, CPU of the
whole command, schematic): the previous bench's structure (prime of 25 ns at tmax 20 ps with two
priming edges; 8 + 6 steps; each 0.125 ps run carried on at tmax 5 ps through REFB's rise)
took 35.6 / 34.2 / 54.2 s at tt / slow / fast; fast's second bisection fell outside its range
and ran again. What was cut, in order:

| change | tt | slow | fast |
|---|---|---|---|
| first cut | 35.6 s | 34.2 s | 54.2 s |
| the 0.125 ps run stops at 1.2 ns; a capture run from its last point (every node) at tmax 20 ps goes on through REFB's rise | 31.4 s | | 32.2 s |
| session steps at tmax 6 ps (the loop bench's step) | 29.6 s | | 31.3 s |
| divider preset one CK2 edge before FB rises: prime ~22 ns | 28.7 s | 29.4 s | 29.8 s |
| one saved state; the state after LATE by swapping the decision's nodes: prime ~11 ns, no probe run | 26.8 s | 26.2 s | 24.9 s |
| first bisection 6 steps over +-4 ps about a per-corner centre (7 over +-8 ps at slow) | | | |

With the last row and the priming edge at ~1 ns (docs/notes/pfd-bench-divider-start.md), tail
0.7 um, five mismatch samples a corner (`signoff sim -j 1 signoff/pll.toml pfd --corner C
--samples 5`) took 24.4 / 26.7 / 26.8 s of CPU a sample at tt / slow / fast (the command's user
time over 5), the ngspice runs alone 23.2 to 28.7 s a sample: prime ~4 s, first session (6 steps
and 2 decision runs) ~9 s, second session (4 steps and 2) ~7 s, two capture runs ~1.8 s each.
About 0.8 s of each ngspice run is its start (the kit's models and the operating point),
measured with the same deck and no transient.

Final circuit (tail 0.8 um), 30 mismatch samples a corner (`signoff sim -j 3 signoff/pll.toml
pfd --corner C --samples 30`, the command's user time): 801 s at tt, 809 s at slow, 942 s at
fast, 2,552 s in all, while another loop simulation shared the machine (the same nominal sample
took 27.9 s and then 40.8 s of CPU an hour apart). The first bisection then had +-4 ps in 6
steps at tt and fast (+-8 ps in 7 at slow); 2 samples at tt, 4 at fast and 1 at slow fell outside
their window and cost a wide bisection (38 to 47 s a sample, against 23 to 35 s). The bisection
now has +-8 ps in 7 steps at every corner (about 1.1 s more a sample, no wide reruns in these
samples' range). On a quiet machine a sample takes 24 to 27 s; the 90 come to about 2,300 to
2,550 s against the ledger's 2,400 s, which is not a comfortable margin.

Tried and not kept:
- prime run at tmax 40 ps: at tt the transient stopped ("timestep too small" at REF's fall), at
  fast it saved nothing (6.9 s, the step set by the circuit's own activity) and FB's period
  came out 5 ps off;
- KLU (as in the loop decks): the prime's operating point failed at tt ("timestep too small"
  at REFIN), a singular matrix at fast, and slow ran slower (9.3 s against 6.6 s);
- session steps at tmax 8 ps: 1.5 s less at fast, but the flip points moved by 0.33 ps against
  5 ps; 6 ps moved them by at most 0.1 ps (tt and fast, nominal);
- a stdcell file holding only the three kit cells the bench uses: 0.04 s less a run.

Check of the saved state, and of the state after LATE made by swapping the decision's nodes,
against whole transients (`tools/pfd_continuous tt nom DIR`: every step one transient from the
bench's start at tmax 6 ps, FB's first edge priming the decision; schematic, tail 0.8 um): flip
after EARLY +2.88 ps (bench +2.87), after LATE +2.88 ps (bench +2.92), within the bisection's
0.125 ps. The tool took 113 s of CPU.

## Fewer runs: a search on the bisection's lattice, steps that stop at the rails

Symptom: in the clean-clone CI of commit d54b46f the bench took 2,920 s of CPU for its 90
samples (33 s a sample), against the 1,200 s that the ledger (architecture, "Sign-off and CI")
allows it.

What a sample cost, by run (this bench's comment lines, hand runs of benches/pfd.py on samples
that `signoff sim signoff/pll.toml pfd --corner tt --samples 6` drew, schematic): prime 2.8 to
4.1 s; the session after EARLY 7.5 to 8.9 s (an operating point for VDD, 0.25 s, then 7
bisection steps and 2 decision runs, each a 1.53 ns transient at tmax 6 ps, ~272 time points,
~0.8 s); its capture run 1.3 to 1.7 s; the session after LATE 5.3 to 6.0 s (4 steps and 2);
its capture run 1.2 to 1.6 s; Python 0.5 to 0.9 s. A circuit's setup (the kit's per-instance
model cards) is ~0.45 s of every ngspice run: three `source`s of the capture deck in one ngspice
process took 1.31 s.

Fix (benches/pfd.py, search_session):
- The search probes the lattice of REF skews that the bisection visits (0.125 ps apart, the same
  ranges), so it ends in the same bracket, but picks the points by the StrongARM's decision time.
  t_x, FB's 50 % rise to |ON - OP| = VDD/2, against the distance d from the flip point (sample 1
  after EARLY, steps from 0.1 to 8 ps on both sides, 14 to 16 a corner, schematic): t_x = T0 -
  tau ln(d / 1 ps), T0 / tau = 277 / 48 ps at tt, 426 / 70 at slow, 190 / 33 at fast (the two
  sides within ~10 ps of one line). The first step is the lattice's middle; while one side only
  is known the next goes by that distance plus 0.1 ps past the flip point (at least twice the
  last step); then regula falsi between the bracket's ends, each weighted by exp(-t_x / tau),
  rounded to the lattice and kept inside the bracket, bisecting when one end moved three times
  in a row and the estimate is not next to an end. The law picks points only: the bracket is
  two adjacent lattice points read on either side, as before. In a first tt pass, bisecting
  after three moves of one end even when the estimate lay next to an end took 6 steps in 9 of
  the 30 samples (5 with the exception, samples 7, 8, 9, 20 and 25 run again); the last pass
  took 2 to 5 steps after EARLY (4.2 on average) and 2 after LATE in every sample.
- Every step stops once ON or OP falls below 2 % of VDD with the other at its rail (`stop when`;
  ngspice then prints "tran simulation interrupted", which the bench's run wrapper accepts right
  after a stop's report only); a step not yet at its rails runs on to T_READ as before, so a
  stalled StrongARM still fails the sample. With FB high the latch holds its outputs until FB
  falls; the 0.125 ps run's capture run goes on from its stop through FB's fall and REFB's rise.
  In hand runs of tt samples 1 to 6 and slow and fast samples 1 to 3 every step and decision
  run stopped at the rails (none ran on); at the point before the stop the losing output was at
  0.98 to 0.99 of VDD.
- No operating point for VDD (the deck's VDD is the bench's own value).
- OPENBLAS_NUM_THREADS=1 before numpy loads: numpy's OpenBLAS started a thread a core, 0.6 s of
  CPU for `import numpy` alone against 0.13 s.

Result (schematic; CPU is the kernel's count, user + sys):

| run | before | after |
|---|---|---|
| `signoff sim -j 3 signoff/pll.toml pfd --corner tt` | `--samples 6`: 121.1 s, 20.2 s a sample | 30 samples: 411.5 s, 13.7 s a sample |
| side by side on the same samples, 6 at tt | 21.2 to 23.1 s a sample | 13.2 to 14.5 s (0.62 of before) |
| the same, 3 at slow | 21.8 to 23.9 s | 13.2 to 15.7 s (0.63) |
| the same, 3 at fast | 22.9 to 23.6 s | 12.2 to 14.1 s (0.56) |
| transients a sample | 18 (prime, 7 + 2 and 4 + 2 step runs, 2 captures) | 13.2 at tt (prime, 4.2 + 2 and 2 + 2, 2 captures) |
| ngspice runs a sample | 5 | 5 |

The figures on the same samples (tt 1 to 6, slow 1 to 3, fast 1 to 3): every decision time,
edge, spread and power the same to the printed digit, the capture window within 0.02 ps (tt
sample 1: the capture run starts at the stop, not at T_READ); the flip points within 0.008 ps at
tt and slow and 0.017 ps at fast (the path term is the mean over other steps), the hysteresis
within 0.03 ps, all inside the 0.125 ps bracket. Cases tried on the tt sample 1
state: a first range that misses the flip point (centre 30 ps) ends "outside" after 2 steps and
the wide range then takes 6; a law 150 ps off takes 5 steps instead of 4.

Tried and not kept:
- copies of the detector in one deck, each at its own skew: each copy draws its own mismatch
  (the kit's agauss, per instance in netlist order), so a copy is another sample; and a time
  point's cost follows the device count, so copies with their own divider cost as much as the
  runs they replace;
- `alterparam` and `reset` between steps: reset sets the circuit up again (~0.45 s); changing
  REF's delay with `alter` between transients of one run needs no reset (as before);
- `.option bypass=1`: 3.10 s against 2.83 s for the same session;
- the flattened deck from ngspice's `listing r`: 0.44 s to set up against 0.64 s, but it did not
  load as written; not pursued.

What is left, and the ledger: a sample at tt is now the prime run (~3 s, 11 to 13 ns at tmax 20
ps, needed for the state and the power over a whole reference cycle), two capture runs (~1.4 s
each, REF's fall 5 ns after its rise at tmax 20 ps), two circuit setups (~0.9 s), four decision
runs (~1.8 s) and 6.2 search steps (~2.8 s). The first four come to ~8.5 s with no search at
all. At 0.6 of before, the 90 samples come to about 1,750 s on the day of commit d54b46f's run,
and to about 1,230 s on this machine the day they were measured (13.7, 14.4 and 12.9 s a sample
at tt, slow and fast side by side, where the bisection's 90 would take about 2,000 s): the
ledger's 1,200 s is not met. Below it needs a change to what the bench measures (for example
the power over a shorter window, one capture run instead of two, or the 0.125 ps decision figure
taken from the bracket's turned end, 0.0625 ps past the flip point); none is made here.

In CI with its load bounded (seven bench runs at once, one ngspice process each:
docs/notes/ci-time.md) the 90 samples took 898 s (clean-clone CI of commit 117c3f2) and 946 s
(commit 4756ffc), about 10 s a sample: inside the ledger's 1,200 s. The estimate above took the
day of commit d54b46f's run, whose machine ran well over eight processes on eight cores.
