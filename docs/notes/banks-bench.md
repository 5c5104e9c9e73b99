# The banks bench

The bench of signoff/banks.toml (benches/banks.sp) prints `banks.overlap_codes`, the locked row
banks_overlap (at least 4 codes), on the two banks alone. Every figure here is schematic: the
layout key is still "", so signoff judges the item banks_overlap/schematic.

## What it drives
- dco_cbank and dco_fbank in parallel on TP/TN, as in the DCO level (ip/levels/dco.sp).
- A 3.0 GHz source of the tank at the corner, as in the buf bench: a sine a side of half the
  tank's differential peak swing (0.98 / 0.96 / 0.96 V at tt / slow / fast, the dco bench's
  swing_v) around the tank's common mode (0.742 / 0.685 / 0.810 V, the model bench's), through
  210 Ohm a side (half the coil's parallel resistance at resonance).
- The codes through the kit cells that drive the banks in pll_analog: one sg13g2_buf_1 a coarse
  bit, one sg13g2_inv_1 a fine unit, each fed by a DC source.

The banks are ~1.3 pF a side at 3 GHz (~40 Ohm), so the 210 Ohm drops most of the source. For
each code the bench sets the source's amplitude from the code's small-signal gain (.ac at its
operating point) times a large-signal correction carried from the run before, and reruns a
code until the fundamental at the ports is within 0.05 % of the target swing (13 codes take 21
or 22 transients). The swing has to be held that closely: at tt a 2 % lower swing moved
C(CB 64, FT 0) by +0.18 fF, 6 % of a band step.

## What it measures
The banks' differential capacitance at 3.0 GHz, C = Im(I1 / V1) / w, from the fundamental of
the drive current I1 = (i(TP) - i(TN)) / 2 and of V1 = v(TP) - v(TN) at the ports, over six
source periods after six periods of settling from the operating point (trap, 50 steps a
period). It reads nothing but the banks' ports, so it runs unchanged on the extraction. Codes
(CB, FT): 64/16, 63/16, 64/0, 64/32, 127/16, 126/16, 0/16, and 1, 2, 4, 8, 16, 32 at FT 16.

| figure | how |
|---|---|
| overlap_codes | least of the pairs CB 0/1, 63/64, 126/127: 32 - (C(CB+1) - C(CB)) / c_fine_unit |
| c_fine_unit_ff | (C(64, 32) - C(64, 0)) / 32 |
| c_msb_step_ff | C(64) - C(63) |
| c_lsb_ff | (C(127) - C(0)) / 127 |
| c_fix_ff | C(0, 16) - 16 c_fine_unit: the banks' least capacitance, CB 0 FT 0 |
| overlap_sup_codes | least over all 127 steps, each from the bit weights C(2^k) - C(0) by superposition |
| sup_err_msb_ff | the superposition's 63/64 step less the measured one |

Settling. The off plates are biased to mid-supply through long transmission gates and their
mean keeps moving for ~60 ns after the start. At tt the same 13 codes with 30 ns of settling in
place of 2 ns moved each C by 0.18 to 0.25 fF, the band steps by at most 0.003 fF and
overlap_codes from 17.823 to 17.821 codes (a copy of the deck run with tools/ngrun, 440 s of
CPU). Runs of CB 63 and 64 for 60 ns kept their difference within 0.001 fF throughout.

## Figures
`PDK_ROOT=/opt/pdk signoff sim -j 1 signoff/banks.toml banks --corner tt,slow,fast` (schematic):

| figure | tt | slow | fast |
|---|---|---|---|
| overlap_codes | 17.82 | 12.52 | 22.17 |
| overlap CB 0/1, 63/64, 126/127 (codes) | 18.66 / 17.82 / 18.71 | 13.65 / 12.52 / 13.73 | 22.75 / 22.17 / 22.75 |
| c_fine_unit_ff | 0.2083 | 0.1755 | 0.2513 |
| c_msb_step_ff | 2.953 | 3.419 | 2.470 |
| c_lsb_ff | 2.798 | 3.241 | 2.349 |
| c_fix_ff | 457.9 | 474.2 | 442.0 |
| overlap_sup_codes | 18.14 | 13.04 | 22.21 |
| sup_err_msb_ff | -0.107 | -0.184 | -0.011 |
| Q of the banks, CB 0 / CB 127 | 77.5 / 51.5 | 122.2 / 33.7 | 50.4 / 68.8 |
| CPU (s), `/usr/bin/time -v` of `signoff sim ... --corner` one corner | 67.3 | 68.3 | 56.0 |

The three corners took 184 s of CPU in one command: ~61 s a corner against the ~100 s planned,
inside the banks' line of 500 s (architecture, "Sign-off and CI"). The extraction will carry
every drawn device (the coarse bank's 127 switches are already separate in the schematic; the
bias devices with m = 2^k may come out as one device each or as 2^k), so expect more there.

The MSB pair binds at every corner. The superposition of the bit weights misses the MSB step
by 0.1 to 0.2 fF (0.5 to 1 code), so overlap_sup_codes reads high and places the largest step
at code 31 (tt) or 15 (slow) where the measured MSB step is larger. This is the source, not the
banks (copies of the deck at tt, tools/ngrun): with VM an ideal source the miss stayed -0.101
fF (overlap_codes 17.802 against 17.823 with the bank's own VM); with that and the source at
1 Ohm a side the superposition met the MSB step within 0.002 fF (overlap_codes 17.835). Through
210 Ohm the port's harmonics and common mode change with the code, so the bits measured one at
a time do not see the waveform of the bits together. The row takes the measured pairs.

## Against the dco bench
The oscillating DCO gives 17.6 / 12.8 / 22.1 codes (README, "Results"); the banks alone give
17.82 / 12.52 / 22.17: within 0.07 to 0.30 codes (2.3 % at most) and the same order of corners.
What differs:
- The DCO measures frequency at FT 0 with its own swing at each code; this bench holds a sine
  of the swing measured at CB 64 FT 16. At slow a swing of 1.00 V in place of 0.96 V gave 12.34
  codes (-0.18, about -0.04 codes for each 1 % of swing), so slow's gap of -0.3 codes would need
  a swing ~7 % higher at the MSB pair than at CB 64 FT 16; the dco bench prints the swing at
  CB 64 FT 16 alone, so that was not checked.
- The tank's own waveform is flatter at its peaks, and its common mode carries the core's
  second harmonic; here the common mode is held at DC through 210 Ohm.
- The dco bench drives FT through two sg13g2_inv_1 of 16 units each and CB4 to CB6 through
  sg13g2_buf_2; this bench, like pll_analog, gives each fine unit its own sg13g2_inv_1 and every
  coarse bit an sg13g2_buf_1.
These parts were not separated one from another.
