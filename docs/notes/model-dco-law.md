# model: a law anchored at CB 0, 64 and 127 gave the MSB's band step a seventh of its size

**Symptom.** The model bench's first law (schematic, tt) put bit 6 at CB 64 FT 8 less CB 0 and
bits 0 to 5 at CB 127 FT 0 less the two, each run's frequency corrected to VBN at V(IREF). Its
band step 63 -> 64 came out 0.38 MHz, against 3.17 MHz for 0 -> 1 and 2.8 MHz in the dco bench.

**Cause.** The MSB's step is bit 6 less bits 0 to 5: a 1 % difference of two spans of ~190 MHz,
each from runs far apart in state. The start leaves VBN 0.4 mV above V(IREF) at CB 0, 1.2 mV at
CB 64 and 1.9 mV at CB 127; the correction (dco_kvbn_hz_v times VBN - V(IREF)) uses the gain
measured at CB 64 (-2.5 MHz a mV) and moves CB 127's run by 4.7 MHz. A gain 20 % different at
CB 127 is ~1 MHz, a third of a band step.

**Fix (benches/model.py).** The third anchor is CB 63 FT 8 (dco_mid), beside dco_step's CB 64 FT 8:
both runs start in nearly the same state (VBN - V(IREF) 1.99 and 2.00 mV at tt), so their
difference, the MSB's step, hardly depends on the correction. Bit 6 is CB 64 less CB 0; bits 0
to 5 share CB 63 less CB 0 by their small-signal shares (dco_ac). CB 127 is the law's
extrapolation.

**Result** (`signoff sim signoff/pll.toml model --corner tt`, schematic): band steps 0 -> 1 3.16,
63 -> 64 2.65, 126 -> 127 2.26 MHz at FT 16. In 1/f^2 the MSB's step is 0.6 % above the LSB's
(tt); in the dco bench's uncorrected runs (each with its own start-up kick) it is 5.9 % above. The
law's CB 0 end moved by 0.45 / 0.03 / 1.1 MHz (tt / slow / fast) between two sets of start presets
that changed its VBN correction by 2.0 / 4.6 / 5.6 MHz: that is its uncertainty.

**What the law leaves.** Transients of the model bench's dco level at four more codes (design
runs, not kept; each corrected to VBN at V(IREF) with the bench's dco_kvbn_hz_v), against the law
of tests/cases/model at tt / slow / fast: CB 31 FT 8 +0.42 / +0.30 / +0.24 MHz, CB 32 FT 8 +0.47 /
+0.36 / +0.29 MHz, CB 96 FT 16 -0.87 / -0.72 / -0.68 MHz, CB 127 FT 0 -1.91 / -1.57 / -1.38 MHz
(transient less law). The bank's bits do not add as a sum: the swing, and with it the core's
capacitance, falls as units are added. Between the bands that 3.0 GHz needs at the corners
(about 59 to 77) the law is within ~0.5 MHz, a sixth of a band; near CB 127 it is about half a
band high. A per-bit law cannot bend; the search's far trials decide with margins larger than
that.
