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

**Traced after the CI runs (three held-code runs of pll_top at slow, band 71, the whole loop's
VBN preset; scratch runs on the CI tree of commit d2b7898, not kept).** At FT 6 held for 535 ns
the DCO's frequency, against 3.0 GHz in 10 ns windows, goes -23 kHz (15 ns), -106 (45), -213
(95), -298 (205), -340 (345), -361 (495), -375 kHz (525 ns): a drift of about -350 kHz that
decays with a time constant near 120 ns, where tt's settles within about 60 ns. With FT stepped
6 -> 2 at 40 ns the frequency jumps by 714 kHz (179 kHz a code, the law's) and then falls as the
same drift does; FT 2 held from the start drifts alike (+697 kHz at 15 ns, +456 at 145 ns). So
the fine step in the loop is the law's, and the slow loop's slew and level are the start's
drift: about -200 kHz by mid-slew, 0.6 ps a cycle, which is the gap between the model's slew
(2.14) and the transistors' (1.55).

**Next.** Give the model the held-code run's frequency against time over the compared run (a
run as long as the loop, or a decaying term fitted to a shorter one), or remove the transient at
its source (the deck's presets of the coarse bank's VM and off plates, docs/notes/loop-bank-start.md).
No attempt is recorded yet; the row stays listed.
