# The loop bench's start moved the coarse bank's VM, and the VBN preset chased it

**Symptom.** With the coarse bank's off plates at mid-supply (docs/notes/dco-cbank-offbias.md),
the first `signoff sim signoff/pll.toml loop --corner tt --samples 0` (schematic) lost lock.
Pre-run A, VBN at its DC point, drifted +5.8 MHz/us at fixed codes (it was -1.7 MHz/us with the
bank's earlier bias), and B, 1.1 mV higher, +7.1 MHz/us. The bench's interpolation for no drift
put VBN's preset 5.0 mV below its DC point. The third pre-run with that preset then drifted
-4.3 MHz/us (15 fine codes over the run): the integral follows at most 1/16 code a cycle
(about 1.2 MHz/us), so the closed loop read LATE 66 times running, /1 was -897 ppm over its
last 40 cycles and FB ended 400 ps late. No hold_err_ps, no settling, no flip points.

**Cause.** Two start-up transients of the bank's bias node VM (VDD/2 from two ~30 kOhm resistors
with ~0.9 pF of decoupling), each recovering over ~100 ns, far longer than the pre-runs' 45 ns:
- The logic's outputs are 0 until its presets load on the reference's wake edge (~0.9 ns), so
  the deck's DC point had every coarse unit off; at ~1 ns bits 0, 1 and 6 turned on and their
  transmission gates pulled VM down from 0.60 V to 0.46 V. VM came back with a time constant
  near 70 ns and the DCO rose with it (a pre-run at band 67, FT 12 with VM saved: 0.554 V at
  10 ns, 0.569 V at 40 ns, the DCO +6 MHz/us over the same time).
- The deck presets the tank at its swing's peak (TP = common mode + half swing), but the off
  plates started at VM: their mean then sat about 0.3 V off VM and returned through the
  transmission gates, kicking VM by +12 mV (a pre-run with the codes already held from the DC
  point: VM 0.612 V at 7.5 ns, the DCO -2.9 MHz/us over 10 to 45 ns).
Both drifts are common to pre-runs A and B, so the interpolation laid them on VBN.

**Fix (the loop decks, benches/pllsim.py).**
- The codes into pll_analog come from B sources that hold the logic's presets from the DC point
  until 2 ns and pass the logic's outputs after (preset_codes); from the wake edge on the two
  are equal, so nothing switches.
- Each off unit's plates start where the oscillation puts them at that phase: VM at the DC point
  plus A's half swing, VM less B's, both measured in the dco fit's runs at the predicted band
  (0.600 V and 0.307 V at tt).
With both, the same pre-run at VBN's DC point (85 ns) had VM within 7 mV of its DC value from
3 ns on, VBN flat within 0.03 mV, and the DCO drifted about -2 MHz/us, with VM and the off plates
still settling (VM 0.607 V at 7.5 ns, 0.603 V at 80 ns; an off plate's mean 0.604 V to 0.595 V).

**Second cause: the VBN preset read from the DCO's drift.** That drift, common to pre-runs A
and B, still steered the interpolation: A -2.05 MHz/us, B -1.60 MHz/us, and the preset for no
drift fell 5.2 mV above VBN's DC point, where the third pre-run drifted +8.1 MHz/us with VBN
falling 3.7 mV/us (the run was stopped there). Nor did the DCO's drift, read from five 5 ns
windows, follow VBN: B's VBN fell 1.2 mV/us faster than A's, which at about -2.2 MHz a mV
should have raised B's drift by ~2.6 MHz/us; it was 0.45 MHz/us higher. VBN's own slope does
not see the bank's settling.

**Fix.** The preset is interpolated for VBN at rest, from VBN's own slope over the same
windows; the DCO's drift is still read and printed.

**Result** (`signoff sim signoff/pll.toml loop --corner tt --samples 0`, schematic, commit
0ef80c9): off plates preset at VM 0.600 V +- 0.307 / 0.303 V; pre-run A VBN +0.37 mV/us, DCO
-2.00 MHz/us; B (+1.14 mV) VBN -0.81 mV/us, DCO -1.65 MHz/us; preset +0.35 mV; the third
pre-run drifted -1.09 MHz/us (-3.4 fine codes over the closed loop's 612 ns, within what the
integral follows), VBN 2.10 mV above V(IREF). The closed loop held lock: /1 +8.7 ppm over the
hold window.

**Left open (IP).** A real band change does the same to VM: turning many units on or off moves
it by up to ~0.1 V, which it recovers over ~100 ns, moving the DCO by several fine codes. The
band search counts after its settling wait; the band walk in tracking is where it will show.
