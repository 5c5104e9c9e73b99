Second review of the plan: cases that held
==========================================

Three cases came from a second reading of the plan and the specification (issue 4); nothing had
been simulated for them. Each is entered here in short, with what this project did about it. The
first review's findings R1 to R11 and where each is handled are in docs/review.md.

1. A band walk in the settling gear cannot settle within the cold-start time
----------------------------------------------------------------------------

The case holds for the plan. After a search that ends half a band plus one count off, the
integral pins at its clamp; the band then steps by about 20 fine codes, but a walk in the settling
gear (Kp 1/2, Ki 1/128) removes only about one code of frequency error per phase reversal, so the
remaining five codes take some 7,000 reference cycles (70 us) against 20 us for all that follows
the search.

State: not built yet. Band walk, divider restart and the gear-shift logic belong to the
sequencer (next issue). The rule it is to follow is written into its pending entry
(signoff/pending, key ``sequencer``): after each walk step, move the integral by the learned width
of that band transition, restart the divider, and run the acquisition gear before shifting down.
The model's cold-start bench is to sweep the target across a whole band and print the worst
lock time (pending entry ``pll:spec:cold_lock``).

2. Enabling the output buffer after lock can knock the loop out of lock
-----------------------------------------------------------------------

The case holds for the plan, which gave EN no owner and let the buffer's inputs load the tank
directly: a 1 fF change at EN is about 6.5 fine codes, a phase slip of about 3 ps a cycle,
more than the tracking gear corrects.

State: handled in the circuit from the first cut. outbuf's first stages on TP and TN (couplers,
self-biased inverters, duty balance, the stage after) stay powered and biased whatever EN is; EN
gates only the later stages. The buf bench switches EN and prints the change of the tank-side
input capacitance, cin_step_af: 1.05 / 2.27 / 0.40 aF a side at tt / slow / fast (``signoff sim
signoff/pll.toml buf``, schematic), about a hundredth of a fine code and near the bench's numerical
floor (two runs at EN = 1 differed by 1.9 aF). The project keeps the case as a row of its own
configuration, ``cin_step``: at most 15 aF a side at every corner. Running the measured step in
the locked model comes with the model (next issue; pending entry ``model``).

3. Divider restart can start FB half a reference cycle from its lock point
--------------------------------------------------------------------------

The case holds for the plan: the detector locks FB's rising edge to REF's rising edge, and a
restart released on the logic's edge (REF's falling edge) with FB rising just after release
puts FB about 5 ns off, at the detector's unstable point.

State: the divider side is built, the restart logic is not. div15_tspc's preset state is defined
so that FB's first rising edge comes 8 CK2 periods (5.33 ns, about half a reference cycle) after
RSTB's release, launched by a CK2 rising edge; the div bench retimes RSTB to CK2 with a kit
flip-flop and prints first_fb_ck2 = 8 at tt, slow and fast (design runs, schematic). The restart
logic that retimes RSTB to CK2 comes with the sequencer (pending entry ``sequencer``), and the
model is to take the measured release phase (pending entry ``model``). The transistor loop bench
of this issue keeps restart disabled, as the plan says, so no row shows this case yet.

Review of the first loop: the findings handled so far
=====================================================

The review held on the first landed loop ("Review of the first loop", findings L1 to L7) is
entered here as far as it has been worked; L2 and L4 to L7 are not handled yet and stay open
(signoff/pending: ``cbank_gate_stress``, ``dco_startup_gain``, ``sequencer``, the model rows).

L3. CI's time ran out
---------------------

Failing case: a clean-clone CI of 129 minutes against CI's limit of 120; the pfd bench's 90
mismatch samples about 6.3 CPU-hours, the tt loop 83 minutes.

Severity: blocking (nothing lands past 120 minutes).

Fix:

- The pfd bench (``benches/pfd.py``, a command bench in place of the deck) restarts each
  bisection step from node voltages saved by one prime run: a sample costs 26 to 31 s of CPU
  (200 to 290 s before), with the same 30 samples a corner, the same 8 steps over +-16 ps
  (0.125 ps). Against whole transients with the same priming and rule (``tools/pfd_continuous``,
  nominal tt, sample 3 at slow and fast) the flip points agree within 0.07 ps
  (docs/notes/pfd-bench-runtime.md).
- The loop bench runs three pre-runs of 4 reference cycles (two of them side by side, to find
  VBN's preset, see L1; the third beside the closed loop, the preset's frequency and FB edges
  being interpolated between the first two) and a closed loop of 74 cycles from 35 ps (the
  acquisition gear's slew plus 6 cycles plus the 40-cycle hold window), released on the first FB
  edge past 17 ns. The dco fit's six transients run side by side; the loop decks use the KLU
  solver (11 % less CPU, FB's edges within 0.02 ps of Sparse's). The sign-off tool gives a loop
  run 60 minutes.
- CI prints its own elapsed time (``.ci/run``) and, after ``signoff run``, the elapsed time, the
  CPU time and each bench's CPU time and longest run (``tools/benchtime``).
- The banks' configuration (``signoff/banks.toml``, kind analog, no layout yet) is in place, so
  the lock check passes on every configuration.

Test or run: CI's printed times. The clean-clone CI run of commit d6139ad (``.ci/run``, this
8-core machine) took 33.1 minutes and 1.42 CPU-hours (the kernel's count); by bench: pfd 90 runs,
2,598 s of CPU, the longest 0.6 min; loop (tt) 26.0 min, 1,811 s; dco 3 runs, 456 s, 2.6 min;
buf 3 runs, 91 s, 0.5 min. The run of commit e0e1e76 (documents only since, the same figures)
took 28.2 minutes and 1.35 CPU-hours, the loop 21.0. The same loop bench took 21.8 minutes on the
idle machine (``signoff sim``, run of that change). Before that change the loop bench took 26.3 to 30.9
minutes in the clean-clone CI runs of commits 21f43d9, 950a3a6, 375f917 and eb43cd5 (the same
machine ran the benches 14 to 19 % slower at times), twice over 30.

Not met in full: the closed loop at tt is as long as 30 minutes allow with margin, not as long
as settling needs (the phase returns from its overshoot about 71 cycles after release, the hold
window starts at cycle 35); see L1 and signoff/pending, ``pll:spec:lock``. The loop bench's
26.0 minutes in CI leave 4 minutes to the limit; the two-run form, not built yet, removes the long
run.

L1. The detector remembers its last decision; the DCO drifts in the loop run
----------------------------------------------------------------------------

Failing case: a threshold about 9 ps apart after LATE and after EARLY, and a drift of about
-0.7 MHz a microsecond at fixed codes.

Severity: high (no model can agree with the transistor loop while it stands).

Done:

- The memory is found (docs/notes/pfd-memory.md): when REF finishes its edge during the
  evaluation, the StrongARM's input pair swaps sides and the latch stalls half-way (OP floating
  near 0.53 V); the NAND latch then keeps its previous state.
- The pfd bench sets the last decision on purpose: a clear EARLY edge (FB 150 ps early), then a
  clear LATE one, each saved as the state its bisection starts from. It prints the flip point
  after each (``flip_after_early_ps``, ``flip_after_late_ps``), their distance
  (``hysteresis_ps``) and ``offset_ps``, their mean. A decision not made 1.2 ns after FB's edge
  counts as held, which is what the latch does while the StrongARM stalls. In the CI run of
  commit 21f43d9 (30 samples a corner, schematic; the same in that of 375f917) the two flip
  points are 7.53 / 7.16 / 7.07 ps
  apart on average at tt / slow / fast (6.26 to 8.76 ps over all samples); the offset, mean
  +- 3 sigma, -4.5..5.3 / -9.1..5.5 / -5.3..1.9 ps.
- The loop bench presets VBN so that the DCO does not drift at fixed codes: two short pre-runs
  (VBN at its DC point, and preset 1 mV above the dco fit's V(IREF)) give the drift against the
  preset, and
  the preset for none is interpolated. It prints the drift without the preset
  (``dco_drift_unpreset_khz_us``) and with it (``dco_drift_khz_us``, ``dco_drift_khz`` over the
  closed loop's length) and VBN against V(IREF) (``vbn_offset_mv``). In the CI run of commit
  375f917: -1.54 MHz/us without the preset, +0.59 MHz/us with it (VBN +0.80 mV above its DC
  point), +0.44 MHz over the closed loop's 742 ns; the loop held lock (16.0 ps, -8.1 ppm). The
  interpolation from 25 ns of each pre-run is coarse: its two pre-run pairs so far put the
  preset at +0.57 and +0.80 mV and left +0.60 and +0.59 MHz/us. A first
  interpolation, from windows that held the start's settling, put the preset 1.41 mV above the
  DC point, the DCO rose 2 MHz/us and the loop ran away (docs/notes/loop-runtime.md).

Not done: the memory is not removed from the detector (project row ``pfd_hysteresis``, at most
1 ps, comes with that fix), and the loop run saves no LATE, EARLY or FT to read its in-loop flip
points from.

Test or run: the pfd and loop benches' printed figures in CI.
