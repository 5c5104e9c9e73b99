# The model misses the whole loop at slow: it slews faster than the transistors

**Symptom.** The `loop` bench's whole loop at slow (band 71, integral preset 5.52, from 19.8 ps
late in the acquisition gear; schematic) against the model started from its state:
model_err_pct 37.8 %. The model slews 2.14 ps a cycle (80 to 20 % of the way to the limit cycle's
level), the transistors 1.55; the model crosses the level at cycle 12.8, the transistors at
16.0; the limit cycles have the same period (9 cycles) and swing (6.4 and 6.6 ps) but the model's
mean is 1.3 ps lower (-1.68 against -0.37 ps). At tt (codes 11 to 7) the model slews 2.02 against
1.81 (11.6 %), at fast (codes 20 to 17) 4.3 % off. The ten-cycle runs of the two-run form at slow
(band 70, codes 21 to 17) agree within 7.4 %.

**What was read.**
- In the run's cycle table the fine count goes from 6 to 2 at the first answered decision and
  dithers 1 to 3 through the slew; in the limit cycle 1/2 after LATE and 7/8 after EARLY: the
  integral sits near 4.5, close to its lower clamp, and the LATE runs are longer (5 to 6
  decisions) than the EARLY ones (4).
- Before the first answer FB moves 0.37 ps a cycle later: the closed loop's DCO is about 48 kHz
  below the third pre-run's 2999.934 MHz at the same codes.
- The static fine law is linear there: the dco level at band 71, slow, gives 185 / 175 / 185 /
  180 kHz a code over FT 0-2, 2-4, 4-6, 6-10 (181 over 10-32); four codes are 724 kHz, which
  would slew 2.4 ps a cycle with the start's offset, where the transistors slew 1.55.
- The model with the fine unit scaled by 0.75 matches the slew (2.4 %) but not the limit cycle's
  mean (19.4 %) or the crossing: 31.4 % in all. With the held-code run's drift (-2.35 MHz/us over
  20 to 45 ns) as a lasting ramp its slew becomes 1.88 ps a cycle but its limit cycle never forms;
  -1.0 MHz/us gives 20.9 %. (loop_compare on the run's own files; analysis only, nothing in the
  bench is set from it.)

**Not traced yet.** A drift of the DCO at slow that lasts through the closed loop (not the 60 ns
transient of tt) would both slow the slew and lift the limit cycle's level against the integral's
clamp; a fine step that is weaker when the codes toggle every cycle at slow would slow the slew
alone. Held-code runs as long as the loop, and a run with the codes stepped 6 -> 2 and held, at
slow, would tell them apart. The row model_agreement stays pending at slow with this figure.
