# The drawn banks: carries into bits 4 and 5 left gaps

layout/banks.py draws the banks, ip/dco_cbank.sp is their schematic, benches/banks.sp the bench
of signoff/banks.toml. Every figure here is extracted (Magic, capacitance only) unless it says
schematic.

## Symptom

On the DCO level with the drawn banks at ss transistors, 1.14 V, -40 C (wcs passives; the
crossing ss_lv_cold of docs/crossings.md), band 32's highest frequency lay 82 kHz below band 31's
lowest: a gap no code reaches (issue 47, -0.56 codes). The banks bench read the row from the
pairs CB 0/1, 63/64 and 126/127 alone, at tt, slow and fast, and gave 15.3 / 10.1 / 19.5 codes.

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
loaded) feed alone. Cold, the MOS fine unit is smallest against the
band step, so the gaps opened there first.

## Fix

1. The bias block's A and B rails end at their last tap (layout/banks.py, bias_block): bit 0's
   block from 6.5 / 8.4 to 3.3 / 6.1 fF on A / B. That alone moved bit 0's unit from 0.71 to
   0.78 of bit 6's, and took capacitance off the tank (below).
2. Each bit's plates are sized for its load (PLATE_L in layout/banks.py, the same l in
   ip/dco_cbank.sp; LVS compares them): 3.90 / 3.51 / 3.365 / 3.30 / 3.235 / 3.27 / 3.29 um for
   bits 0 to 6 (w 1.9 um), from the bits' weights after step 1 and d ln u / d ln C_m ~ 1.5.
   The bottom plates keep their top edge at the cell's top and grow or shrink at their foot,
   inside the 7 x 7 um cell; the A and B stacks' Metal5 reaches 3.0 um to meet them.

After it, each bit's unit switches within 1.1 % of bit 6's at every corner read (tt: 2.464,
2.451, 2.451, 2.457, 2.458, 2.456, 2.454 fF for bits 0 to 6), and every carry steps by about one
unit (overlap in codes):

| carry n/n+1 | 0/1 | 1/2 | 3/4 | 7/8 | 15/16 | 31/32 | 47/48 | 63/64 | 79/80 | 95/96 | 111/112 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.71 | 20.83 | 20.82 | 20.59 | 20.53 | 20.51 | 20.36 | 20.73 | 20.72 | 20.76 | 20.55 |
| slow | 16.70 | 16.90 | 17.05 | 16.92 | 17.14 | 17.05 | 16.91 | 17.24 | 17.36 | 17.33 | 17.12 |
| fast | 24.00 | 24.08 | 24.03 | 23.81 | 23.60 | 23.47 | 23.48 | 23.33 | 23.75 | 23.66 | 23.64 |
| ss_lv_cold | 15.12 | 15.16 | 15.18 | 14.90 | 15.07 | 15.71 | 14.66 | 18.13 | 15.26 | 16.12 | 15.00 |

(`signoff sim signoff/banks.toml banks --corner tt,slow,fast,ss_lv_cold`.) The banks' least
capacitance, CB 0 FT 0, fell by 3 fF at tt (709.6 to 706.7 fF): no capacitance is added across
the tank, whose highest frequency on the drawn banks is already a listed miss
(`finding:banks_extracted_range`). DRC, LVS and the layout checker pass.

The sizes hold the weights where the plates' load is wiring, which does not move with the
corner's cap_cmim (+-10 %): at slow (wcs) bit 0's unit is 1.1 % over bit 6's, at fast (bcs) bit
1's 0.6 % under, the rest within 0.6 %.
They are set on this drawing: a change to a bit's plate lines (the spines' and the range's
re-centring in signoff/pending) needs the weights read again and the sizes set anew.

On the schematic, which carries no wiring, the lower bits' larger plates switch more than a unit
of bit 6 (bit 0 about a third more): the dco bench's band steps there are those of the
schematic, not of the drawing, until the loop takes the extraction.

## The bench now

benches/banks.sp reads 32 codes at each corner: C(n, 0), C(n, 32) and C(n + 1, 0) for the carries
n = 0, 1, 3, 7 and every carry into bits 4 to 6, and prints overlap_codes as the least of them,
each counted in band n's own fine step, with the carry it was read at (overlap_at_cb). It runs at
tt, slow, fast and at the crossing ss_lv_cold, a corner of signoff/banks.toml's own (the tank's
swing 1.02 V from docs/crossings.md, its common mode 0.653 V from the DCO level on the drawn banks
at CB 0). To keep its cost near the former bench's, each run is 2 source periods of settling and
3 measured (was 6 and 6), and the swing is held within 0.15 % (was 0.05 %): against 6 + 6
periods each carry's overlap moved by at most 0.05 codes at tt and 0.25 at ss_lv_cold.
