# The drawn banks: carries into bits 3 to 5 left gaps

layout/banks.py draws the banks, ip/dco_cbank.sp is their schematic, benches/banks.sp the bench
of signoff/banks.toml. Every figure here is extracted (Magic, capacitance only) unless it says
schematic.

## Symptom

On the DCO level with the drawn banks at ss transistors, 1.14 V, -40 C (wcs passives; the
crossing ss_lv_cold of docs/crossings.md), band 32's highest frequency lay 82 kHz below band 31's
lowest: a gap no code reaches (-0.56 codes, a DCO-level deck run outside this project). The banks
bench read the row from the pairs CB 0/1, 63/64 and 126/127 alone, at tt, slow and fast, and gave
15.3 / 10.1 / 19.5 codes.

The bench now reads every carry (below). On the drawing as it was (commit 8a339b6's layout):

| carry n/n+1 | 7/8 | 15/16 | 31/32 | 47/48 | 63/64 | 79/80 | 95/96 | 111/112 |
|---|---|---|---|---|---|---|---|---|
| tt | 13.11 | 6.56 | 10.43 | 6.41 | 15.31 | 6.76 | 10.67 | 6.59 |
| slow | 6.91 | -1.42 | 3.66 | -1.63 | 10.05 | -1.19 | 3.95 | -1.42 |
| fast | 18.45 | 13.56 | 16.22 | 13.45 | 19.45 | 13.72 | 16.42 | 13.61 |
| ss_lv_cold | 3.70 | -5.71 | 0.55 | -6.18 | 9.85 | -5.60 | 0.87 | -5.92 |

Overlap in codes of band n's own fine step (`signoff sim` of the bench below on that layout). The
carries into bit 4 were the worst, and missed the row at the locked slow corner too; the pairs
the bench read before (0/1, 63/64, 126/127) were among the best.

## Cause

A unit of bit k switches about C_m^2 / (2 (C_m + C_p)), where C_m is a plate and C_p what hangs
on the plate's bottom node: the unit's own wiring and switch, and its share of the bit's plate
lines. Those lines have a part that does not grow with the bit's units: the bias block's A and B
rails (Metal2, 23 um long, 0.3 um from the CB rail: 6.5 and 8.4 fF for bit 0's block alone) and
the trunk from the bit's units to the hub. Extracted, the plate wiring came to 12.0 / 6.9 / 5.5 /
4.6 / 3.9 / 4.2 / 4.3 fF a unit on A and 13.3 / 7.8 / 5.9 / 4.8 / 4.2 / 4.3 / 4.3 fF on B for bits
0 to 6, so bit 0's unit switched 0.71 of bit 6's; in the step of CB 0/1 the bits weighed 1, 2.43,
5.32, 11.13, 23.09, 45.66 and 90.65 (tt). A carry into bit k steps by one unit u_k plus the sum
over the lower bits of 2^j (u_k - u_j): every lower bit's shortfall adds, so each carry stepped by
1.5 to 2.3 units of bit 6 at tt, most at the carries into bit 4, which bits 0 to 3 (the most
loaded) feed alone. Cold, the MOS fine unit is smallest against the band step, so the gaps
opened there first.

## Fix: each bit's plate lines drawn for the same load a unit

The schematic's units stay equal; the drawing alone changes (layout/banks.py, RAIL_END and the
comment above it). Extracted at tt, plate wiring a unit, (A + B) / 2, for bits 0 to 6:

| step | bit 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| as it was | 12.7 | 7.4 | 5.7 | 4.7 | 4.05 | 4.2 | 4.3 |
| A and B rails ending at their last tap | 10.0 | 6.0 | 5.0 | 4.3 | 3.9 | 4.1 | 4.3 |
| bits 0 to 2: A and B 0.6 um from their neighbouring rails (was 0.3), the plate lines' NMOS first in the block; bits 0 and 2's blocks nearest their units | 7.2 | 5.2 | 4.3 | 4.3 | 3.9 | 4.1 | 4.3 |
| bits 3 and 4 likewise; bit 4's run in ring 5 round its corner (fixed cells between its units); bit 3's rails to 8 um before its block's end, bit 5's 20 um past it, bit 6's to it | 7.2 | 5.2 | 4.3 | 4.3 | 4.3 | 4.3 | 4.3 |

Bits 2 to 6 now switch within 0.9 % of bit 6's unit at every corner read; bits 0 and 1, whose
one and two units carry a block and a trunk alone, 12.5 to 13.8 % and 4.9 to 6.1 % less, which
adds about a quarter unit to every carry. The carries (overlap in codes, `signoff sim
signoff/banks.toml banks --corner tt,slow,fast,ss_lv_cold`):

| carry n/n+1 | 0/1 | 1/2 | 3/4 | 7/8 | 15/16 | 31/32 | 47/48 | 63/64 | 79/80 | 95/96 | 111/112 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 22.27 | 20.54 | 17.98 | 17.79 | 17.89 | 17.86 | 17.76 | 18.99 | 18.08 | 18.09 | 17.94 |
| slow | 18.78 | 16.51 | 13.28 | 13.14 | 13.41 | 13.47 | 13.24 | 15.03 | 13.64 | 13.78 | 13.45 |
| fast | 25.11 | 23.88 | 21.99 | 21.80 | 21.76 | 21.56 | 21.67 | 22.04 | 21.91 | 21.74 | 21.81 |
| ss_lv_cold | 17.38 | 14.73 | 10.99 | 10.84 | 11.39 | 11.89 | 11.01 | 15.51 | 11.54 | 12.26 | 11.31 |

The least is 10.8 codes (ss_lv_cold, 7/8), above the architecture's design target of 10 as well
as the row's 4. The banks' least capacitance, CB 0 FT 0, is 708.0 / 734.4 / 681.8 fF at tt / slow /
fast against 709.6 / 736.2 / 683.1 before: no capacitance is added across the tank, whose
highest frequency on the drawn banks is already a listed miss (`finding:banks_extracted_range`).
DRC, LVS and the layout checker pass.

The loads are set on this drawing: a change to the plate lines, the spines or the range's
re-centring (signoff/pending) needs the per-unit loads read again (the extraction's A and B nets)
and the knobs set anew.

## Taken back: the plates sized by bit

The first fix sized each bit's plates for its load (3.90 um long for bit 0 down to 3.235 for bit
4, in the layout and the schematic, which LVS holds equal): each unit switched within 1.1 % of
bit 6's on the extraction and banks_overlap read 20.36 / 16.70 / 23.33 and 14.66 codes. But the
schematic has no wiring, and there the larger plates switched more (the dco bench's step of CB
0/1 at slow 5.49 MHz against 3.79 at 63/64), so the loop's benches, which run the schematic, met
a bank that is not binary: in the clean-clone CI of that commit (deac6e6) the model's law was
off by 1.7 MHz at slow, 16 of 136 cold starts at slow did not lock in 150 us (cold_lock), the
loop's comparison at slow could not be made and jtf_bandwidth read 6.18 MHz at fast. Drawn lines
for equal load keep the schematic's units equal, so the schematic and the drawing are both
binary.

## Checked beyond the bench's corners

- The other three crossings of docs/crossings.md, by hand (copies of the bench with the
  crossing's tank written in: the swing of docs/crossings.md's dco bench, the common mode of the
  DCO level on the drawn banks at CB 0 FT 0, 0.753 V at ff_lv_hot and 0.682 V at ss_bcs; at ff_wcs
  that deck failed to run, and fast's 0.810 V stands in): least overlap 20.89 codes at ff_lv_hot
  (31/32), 17.39 at ss_bcs (7/8), 18.56 at ff_wcs (31/32). Not in CI: the bench tells its corners
  by supply and temperature, which ss_bcs and ff_lv_hot share with slow and ff_wcs with fast.
- The oscillating DCO on the drawn banks (docs/notes/banks-bench.md, "Against the oscillating
  DCO"): 13.97 and 14.23 codes at slow, 11.46 and 11.79 at ss_lv_cold over the carries 7/8 and
  47/48, within 1.0 code of the bench and above it.
- The dco bench on the schematic is unchanged: the schematic is the one of commit 8a339b6 but
  for a comment.

## The bench now

benches/banks.sp reads 32 codes at each corner: C(n, 0), C(n, 32) and C(n + 1, 0) for the carries
n = 0, 1, 3, 7 and every carry into bits 4 to 6, and prints overlap_codes as the least of them,
each counted in band n's own fine step, with the carry it was read at (overlap_at_cb). It runs at
tt, slow, fast and at the crossing ss_lv_cold, a corner of signoff/banks.toml's own (the tank's
swing 1.02 V from docs/crossings.md, its common mode 0.653 V from the DCO level on the drawn banks
at CB 0). To keep its cost near the former bench's, each run is 2 source periods of settling and
3 measured (was 6 and 6), and the swing is held within 0.15 % (was 0.05 %): against 6 + 6
periods each carry's overlap moved by at most 0.05 codes at tt and 0.25 at ss_lv_cold (on the
drawing with the plates sized by bit).
