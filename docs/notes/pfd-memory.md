# pfd: the detector held its last decision over a ~8 ps band of skews (fixed)

Symptom (review finding L1): the transistor loop's limit cycle and the reviewer's edge-by-edge
runs show a flip point that depends on the detector's previous decision, about 9 ps apart.

What the runs show (schematic, nominal tt models, one transient with a clear priming edge before
each measured edge, REF moved between edges; design runs, not kept):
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

Fix (ip/bbpd_sa.sp), in two parts, each found by the bench of the time
(`signoff sim signoff/pll.toml pfd --corner tt --samples 0`, schematic, nominal models; the bench
then still read the NAND latch 1.2 ns after FB):

| circuit | flip after EARLY | flip after LATE | hysteresis |
|---|---|---|---|
| as first built (NAND SR latch on ON/OP, tail 1.25 um) | +4.32 ps | -3.30 ps | 7.62 ps |
| + always-on NMOS between P and Q, 0.5 um | +10.95 ps | +7.94 ps | 3.01 ps |
| + the same, 1 um | +11.44 ps | +7.69 ps | 3.75 ps |
| + 0.5 um, ON/OP buffered into a NOR SR latch | +10.07 ps | +10.07 ps | 0.001 ps |
| the same, tail 0.7 um (the offset trimmed back) | +0.34 ps | +0.34 ps | 0.001 ps |

1. The stall: an always-on NMOS between the input pair's drains P and Q (gate at VDD), the device
   of the sense-amplifier flip-flop as first published (Montanaro et al., "A 160-MHz, 32-b,
   0.5-W CMOS RISC microprocessor", IEEE JSSC 1996; Nikolic et al., "Improved
   sense-amplifier-based flip-flop: design and measurements", IEEE JSSC 2000). When REF's edge
   turns the discharged side's input device off during the evaluation, that side still reaches
   the tail through this device and the other input device, so the latch regenerates whatever
   the data does after sampling. At 0.5 um (1/6 of an input device) it shunts little of the
   differential current at the sampling instant; 1 um did no better.
2. The rest of the memory (3 ps): the NAND latch's inputs were ON and OP themselves. The gate
   that must flip sees its output swing against ON's or OP's fall (Miller), the gate that holds
   does not, so the held side's output was the lighter one and won near the threshold. Now ON and
   OP each drive one small inverter whose load is the same whatever the latch holds, and the
   inverters set a NOR SR latch (the cell's ports and sign are unchanged).
Unloading ON/OP made the StrongARM faster and moved its sampling instant earlier: the offset
went to +10 ps; the tail width, the offset trim, went from 1.25 to 0.7 um, then to 0.8 um to
balance the corners under mismatch (docs/notes/pfd-aperture-offset.md).

Check: in the same run (tail 0.7 um), at 1.2 ns after FB, the StrongARM's own outputs sit at the rails in both
directions down to 0.06 ps from the flip point (ON 0.000 V / OP 1.200 V, or the reverse); 0.5 ns
after FB they are still between the rails only within ~0.1 ps of it.

The pfd bench now drives the detector as the loop does and reads the StrongARM's own outputs
(benches/pfd.py; design review finding N6). Its figures for this circuit (tail 0.8 um),
schematic, nominal models (`signoff sim signoff/pll.toml pfd --corner C --samples 0`; CPU: the
command's user time):

| corner | flip after EARLY | flip after LATE | hysteresis | offset | longest decision | CPU |
|---|---|---|---|---|---|---|
| tt | +2.87 ps | +2.92 ps | -0.06 ps | +2.90 ps | 471 ps | 27.9 s |
| slow | -1.12 ps | -1.06 ps | -0.06 ps | -1.09 ps | 668 ps | 33.1 s |
| fast | +1.50 ps | +1.44 ps | +0.06 ps | +1.47 ps | 315 ps | 26.4 s |

Mismatch, 30 samples a corner (`signoff sim -j 3 signoff/pll.toml pfd --corner C --samples 30`):

| corner | hysteresis, least..greatest | offset, least..greatest (sigma); mean +- 3 sigma | longest decision | decision margin, least |
|---|---|---|---|---|
| tt | -0.073..+0.070 ps | -2.26..+5.57 ps (1.81); -2.92..+7.94 ps | 475 ps | 4395 ps |
| slow | -0.069..+0.070 ps | -9.04..+3.08 ps (2.68); -9.70..+6.39 ps | 697 ps | 4086 ps |
| fast | -0.087..+0.083 ps | -2.23..+3.54 ps (1.33); -2.83..+5.17 ps | 341 ps | 4577 ps |

A hysteresis under the bisection's 0.125 ps step is no hysteresis: the two bisections land on
different grids. The project row pfd_hysteresis (at most 1 ps, every mismatch sample, every
corner) and pfd_decision (the longest decision inside the capture window) hold it.
