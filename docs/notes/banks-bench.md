# The banks bench

The bench of signoff/banks.toml (benches/banks.sp) prints `banks.overlap_codes`, the locked row
banks_overlap (at least 4 codes), on the two banks alone. signoff simulates it on the banks'
extraction (Magic, capacitance only), at tt, slow, fast and the crossing ss_lv_cold (ss, 1.14 V,
-40 C, wcs passives), a corner of that configuration's own.

## What it drives
- dco_cbank and dco_fbank in parallel on TP/TN, as in the DCO level (ip/levels/dco.sp).
- A 3.0 GHz source of the tank at the corner, as in the buf bench: a sine a side of half the
  tank's differential peak swing around the tank's common mode, through 210 Ohm a side (half the
  coil's parallel resistance at resonance). Swing: the dco bench's swing_v at CB 64 FT 16, 0.98 /
  0.96 / 0.96 V at tt / slow / fast, 1.02 V at ss_lv_cold (docs/crossings.md). Common mode: the
  model bench's, 0.742 / 0.685 / 0.810 V, and 0.653 V at ss_lv_cold (the DCO level on the drawn
  banks at CB 0 FT 0, a by-hand run). The bench tells the corner by its supply and temperature
  (an .op reads `temper`) and prints no figure at any other.
- The codes through the kit cells that drive the banks in pll_analog: one sg13g2_buf_1 a coarse
  bit, one sg13g2_inv_1 a fine unit, each fed by a DC source.

The banks are ~1.3 pF a side at 3 GHz (~40 Ohm), so the 210 Ohm drops most of the source. For
each code the bench sets the source's amplitude from the code's small-signal gain (.ac at its
operating point) times a large-signal correction carried from the last run of the same fine code
(FT 0 or FT 32), and reruns a code until the fundamental at the ports is within 0.15 % of the
target swing (a 2 % lower swing moved C(64, 0) by +0.18 fF at tt, so 0.15 % moves a C by ~0.014
fF, 0.06 codes). 32 codes take 34 transients at tt, slow and fast and 42 at ss_lv_cold.

## What it measures
The banks' differential capacitance at 3.0 GHz, C = Im(I1 / V1) / w, from the fundamental of
the drive current I1 = (i(TP) - i(TN)) / 2 and of V1 = v(TP) - v(TN) at the ports, over three
source periods after two of settling from the operating point (trap, 50 steps a period). It
reads nothing but the banks' ports. Codes (CB, FT): for each carry n/n+1 with n = 0, 1, 3, 7, 15,
31, 47, 63, 79, 95, 111, the three codes (n, 0), (n, 32) and (n + 1, 0); 0/1 and 1/2 share (1, 0).

| figure | how |
|---|---|
| overlap_codes | least over the carries of 32 (C(n, 32) - C(n+1, 0)) / (C(n, 32) - C(n, 0)): the overlap counted in band n's own fine step; negative is a gap |
| overlap_at_cb | the n of that carry |
| c_fine_unit_ff | (C(63, 32) - C(63, 0)) / 32 |
| c_msb_step_ff | C(64, 0) - C(63, 0) |
| c_lsb_ff | (C(112, 0) - C(0, 0)) / 112 |
| c_fix_ff | C(0, 0): the banks' least capacitance |

Its log lines (detail:) give each carry's overlap, band step and fine unit, and the bit weights
C(2^k, 0) - C(0, 0), which come free from the carries' upper codes.

Settling. The off plates are biased to mid-supply through long transmission gates and their
mean keeps moving for ~60 ns after the start. At tt 30 ns of settling in place of 2 ns moved each
C by 0.18 to 0.25 fF and the band steps by at most 0.003 fF (the former bench, on the schematic,
a copy of the deck run with tools/ngrun). The same bench with 6 periods of settling and 6
measured, on the drawing of commit deac6e6 (its plates sized by bit, docs/notes/
banks-carry-overlap.md; build/ copies of the deck, `signoff sim`): each carry's overlap within
0.05 codes of 2 + 3 at tt, within 0.25 at ss_lv_cold (the least 14.54 against 14.66 codes); the
cold corner's plates settle slowest.

## Figures
`signoff sim signoff/banks.toml banks --corner tt,slow,fast,ss_lv_cold` (extracted; the carries
one by one: docs/notes/banks-carry-overlap.md):

| figure | tt | slow | fast | ss_lv_cold |
|---|---|---|---|---|
| overlap_codes (carry) | 17.76 (47/48) | 13.14 (7/8) | 21.56 (31/32) | 10.84 (7/8) |
| c_fine_unit_ff | 0.2175 | 0.1851 | 0.2598 | 0.1699 |
| c_msb_step_ff | 2.830 | 3.142 | 2.588 | 2.803 |
| c_lsb_ff | 2.448 | 2.807 | 2.081 | 2.875 |
| c_fix_ff | 708.0 | 734.4 | 681.8 | 726.5 |

CPU: see the README, "CI's time" (the former bench, 13 codes of 6 + 6 periods, took 73 s a corner
in CI; on a machine with other runs going it took 144 s at tt where this one took ~150 s a
corner).

## Against the oscillating DCO
The banks alone at a fixed swing are not the oscillator, whose swing and common mode move with
the code. A by-hand deck of the DCO level (bias_mirror on 20 uA, dco_core, the coil, the
extracted banks with their kit drivers as pll_analog has them, div2_cml and div15_tspc on the
tank with RSTB tied high, outbuf enabled with 100 fF and an sg13g2_buf_8 on each output; a 1 TOhm
shunt on every node, 1 GOhm at fast, so that the operating point solves; the frequency from TP -
TN's zero crossings over 14 to 30 ns at 1.5 ps steps; 310 to 470 s of CPU a code; not committed)
read these carries, in codes of band n's own fine step:

| drawing | corner | carries | oscillator | this bench |
|---|---|---|---|---|
| commit 8a339b6's | tt | 15/16, 31/32, 63/64 | 6.67, 10.55, 15.24 | 6.56, 10.43, 15.31 |
| commit 8a339b6's | slow | 15/16, 31/32, 63/64 | -0.58, 4.46, 10.87 | -1.42, 3.66, 10.05 |
| commit 8a339b6's | fast | 15/16, 31/32, 63/64 | 13.16, 15.88, 18.66 | 13.56, 16.22, 19.45 |
| commit 8a339b6's | ss_lv_cold | 15/16, 31/32, 63/64 | -5.71, 0.75, 9.99 | -5.71, 0.55, 9.85 |
| this one | slow | 7/8, 47/48 | 13.97, 14.23 | 13.14, 13.24 |
| this one | ss_lv_cold | 7/8, 47/48 | 11.46, 11.79 | 10.84, 11.01 |

The bench reads the oscillator within 1.0 code, lower than it on this drawing; both see the gaps
before the fix. Another DCO-level deck, run outside this project, gave 2.856 GHz at CB 31 FT 0 at
ss_lv_cold, 24 MHz under this deck's, and -0.56 codes at 31/32; the difference between the two
oscillator decks was not traced. The oscillator's frequency rises by 160 to 235 kHz between the
window's halves at ss_lv_cold (the plates settling; 15 to 50 kHz at the other corners), within
about 15 kHz alike for the three codes of a carry.

The same deck at the range's top, CB 0 FT 0, on commit 8a339b6's drawing: 2.922 / 2.956 / 2.889
GHz at tt / slow / fast and 2.955 GHz at ss_lv_cold (tank swing 0.98 / 0.98 / 0.96 / 1.03 V,
common mode 0.749 / 0.684 / 0.826 / 0.653 V), under 3.0 GHz at each: the DCO on the drawn banks
misses dco_fmax (signoff/pending: `finding:banks_extracted_range`).
