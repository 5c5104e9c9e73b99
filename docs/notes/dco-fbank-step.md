# dco-fbank: the fine step in the oscillator was not the .ac step

**Symptom.** The first fine unit (rfmode=1, W = 0.5 um, L = 0.13 um) had a 0.166 fF diff step in an
.ac at the tank's DC common mode (schematic, tt). In the oscillator the
step was 352 kHz a unit at 2.95 GHz, i.e. 0.33 fF (dco bench, FT 0 -> 32 at CB = 64).
At W = 0.25 um it was still 313 kHz at 3.23 GHz, 0.23 fF (same bench), so a large part
of the step did not scale with W.

**Cause.** Two effects. (1) The tank swings each gate ~+-0.5 V around 0.76 V, so the FT-low
state goes through depletion to strong inversion every cycle. The cycle-averaged difference is
not the .ac difference at the DC point. (2) The RF variant (rfmode=1) adds extrinsic capacitance
that switches with the channel: ~0.12 fF a device (transient of one unit with and without rfmode).
This is the part that did not scale with W. With the plain device the minimum size gives only
~42 kHz.

**Fix.** Plain sg13_lv_nmos, sized in the oscillator and not by .ac: W = 0.7 um gives ~186 kHz a
unit at tt (dco bench at W = 0.5, 0.7, 1.0 um: 134/186/262 kHz). That is ~15% over
the ~165 kHz plan, so 32 units span ~6 MHz against a ~3.1 MHz band. The step to use is the one
benches/dco.sp measures (fine_khz). Each unit only adds, so the bank stays monotonic.
