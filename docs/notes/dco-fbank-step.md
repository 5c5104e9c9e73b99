# dco-fbank: the large-signal fine step was twice the small-signal one

**Symptom.** Fine units sized from an .ac at the tank's DC common mode were W = 0.5 um, L = 0.13 um,
a 0.166 fF diff step (schematic, tt, run /work/runs/dco/units3). In the oscillator the step was
352 kHz a unit at 2.95 GHz, i.e. 0.33 fF, against a ~165 kHz target (run /work/runs/dco/tt2,
FT 0 -> 32 at CB = 64). The coarse LSB fell short in the same run (2.1 MHz at the top end
against ~4 MHz): see docs/notes/dco-cbank-offbias.md.

**Cause.** The tank swings each gate ~+-0.5 V around 0.76 V. The FT = 1 state (source and drain at
0 V) goes through depletion to strong inversion every cycle, and the FT = 0 state (source and
drain at VDD) stays depleted. The cycle-averaged capacitance difference is about twice the
small-signal one at the DC point.

**Fix (partial).** W = 0.25 um gave 0.23 fF (313 kHz at 3.23 GHz, run /work/runs/dco/tt3). So about
0.13 fF of the step does not scale with W: PSP's overlap capacitance depends on bias, and the
overlap regions invert along with the channel. The unit is now the minimum device (W = 0.15 um),
~0.19 fF, ~205 kHz at 3.0 GHz. That is ~25% above the plan's ~0.155 fF / 165 kHz and raises
the modulator's quantization noise by ~2 dB. Reaching 0.155 fF needs another structure, e.g.
the MOS capacitor in series with a small cap_cmim (its gate node then needs a DC bias). Until
then a larger step is what the overlap needs: overlap = 32 - Clsb/Cft codes. The step to use is
the one benches/dco.sp measures (fine_khz), not an .ac. Each unit only adds, so the bank stays
monotonic.
