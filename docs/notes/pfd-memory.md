# pfd: the detector holds its last decision over a ~8 ps band of skews

Symptom (review finding L1): the transistor loop's limit cycle and the reviewer's edge-by-edge
runs show a flip point that depends on the detector's previous decision, about 9 ps apart.

What the runs show (schematic, nominal tt models, one transient with a clear priming edge before
each measured edge, REF moved between edges; design runs of this session, not committed):
- after a clear EARLY edge (FB 60 ps early), edges at skews from -6.3 ps up to +3.7 ps read
  EARLY; LATE first appears at +4.8 ps (decision 663 ps after FB), +6.9 ps gives 331 ps;
- after a clear LATE edge (FB 60 ps late), edges down to -4.0 ps read LATE (decisions of 0.9 to
  1.4 ns), -4.6 ps leaves both outputs near 1.0 V at the read time, and from -4.9 ps down the
  detector reads EARLY;
- in that band the StrongARM does not regenerate. At +2 ps after an EARLY edge, 0.25 ns after FB
  the nodes sit at ON 0.97 V, OP 0.53 V, P 0.01 V, Q 0.45 V and stay there until the precharge:
  FB came before REF, so DBI was still high and Q (with OP behind it) discharged first; then REF
  rose, DBI fell and cut Q's path to the tail, while P (DI high) discharged fully. OP is left
  floating at 0.53 V with nothing to pull it further down, and ON, whose pull-down XN3 has OP
  (0.53 V) on its gate, is held up by XP3. Neither output falls far enough to set the NAND latch,
  so the latch keeps whatever it held: the memory is the SR latch's state, reached through a
  StrongARM that stalls when its input pair swaps sides during the evaluation.

Cause: a StrongARM that samples a moving edge. Its NMOS latch pair regenerates only through the
input pair's drains; when REF finishes its transition during the evaluation, the side that
had started to win loses its path to the tail, and the latch stalls half-way.

Fix: not made yet (the detector's memory is to be removed together with the project row
pfd_hysteresis, at most 1 ps at every corner): the regeneration must not depend on the input
side that turns off (for example a path from P and Q to the tail that stays on after the input
pair swaps, or an output stage that resolves a partial decision).

Measured by the bench: benches/pfd.py prints the flip point after a clear EARLY and after a clear
LATE decision for every sample (flip_after_early_ps, flip_after_late_ps, hysteresis_ps), with a
rule for the stalled decision: a step counts as turned only when, 1.2 ns after FB's edge, the new
side's output is above VDD/2 and the primed side's below; otherwise the latch is taken to hold.
Nominal models: +4.32 / -3.30 ps at tt (7.62 ps apart), +1.75 / -5.01 ps at slow (6.75), +2.12 /
-5.18 ps at fast (7.30) (`signoff sim signoff/pll.toml pfd --corner C --samples 0`, schematic). The project row pfd_hysteresis
(at most 1 ps) comes with the circuit fix.
