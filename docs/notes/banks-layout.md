# The banks drawn under the coil: what the first drawings got wrong

layout/banks.py draws dco_cbank and dco_fbank; `make layout`, `make layout-check` and
`signoff run signoff/banks.toml` check them (README, "The banks under the coil").

## The rake's fingers coupled TP to TN by 171 fF

**Symptom.** The first drawing to pass DRC, LVS and the checker (commit 6e8f099's floorplan) gave,
extracted at tt, 777 fF across TP-TN at CB 0 FT 0 against 458 fF on the schematic, and the band
overlap at CB 63/64 fell to 4.2 / -5.1 / 11.4 codes (banks bench, tt / slow / fast).

**Cause.** The extraction's largest terms: TP-TN 171 fF, the two TopMetal1 fingers of a column
2.26 um apart in the middle of every cell and 4.46 um from the next column's, 2 um thick and
~70 um long over 64 columns; the plate lines of each row stacked over their VSS return (Metal2 A
over Metal1 VSS, Metal4 B over Metal3 CB), 145 fF from A6 to VSS and 61 fF from A6 to B6; TP and
TN to VSS 126 / 102 fF (fingers and spines).

**Fix (one attempt).** The fingers moved to the cells' edges (3.72 um apart in a cell), every
other column of the west, north and east sectors mirrored so that a finger's neighbour across
the column gap is of its own net, and each row's four trunk lines side by side instead of
stacked: TP-TN 104 fF, 710 fF across the tank at CB 0 (the excess 320 -> 252 fF). The plate
lines' load to VSS barely moved (A6 145 fF): it is the lines' own area and the switch's wiring,
not the stacking. What is left puts the DCO's highest frequency below 3.0 GHz at every corner, 9
to 11 % under the schematic's (README, Results, row dco_fmax): `finding:banks_extracted_range`
in signoff/pending. What it takes (tank capacitance from the dco bench's fmax on the schematic,
C = 1 / (w^2 L), L 2.034 nH): at fast, fmax 3.179 GHz is 1.233 pF; the extraction's +252 fF less
all 149 fF of fixed cells leaves +103 fF, 3.054 GHz, 16 MHz under dco_fmax's 3.07 (tt 3.105 GHz).
So the fixed cells go and about 20 to 40 fF more must come out of the drawing. A further cut needs one finger a column (a unit's two plates in neighbouring
columns, TP and TN columns alternating), or the core's fixed capacitance given back; both move
the loop's range, which is re-centred when the loop takes the extraction.

## The band overlap fell on the extraction: the post-layout model

docs/notes/dco-fbank-post-layout-step.md: the fine unit's step on the kit's post-layout model
(pre_layout=0, which the extraction gives every device) is a third smaller at minimum length;
the unit's MOS capacitors are now 0.155 um long, and banks_overlap is 15.3 / 10.1 / 19.5 codes
extracted.

## The checker saw rings that were not there

libgdsii reads the STRANS flags in the host's byte order and loses every reflection: the
mirrored columns were read as 180 degree turns, and the checker reported 181 false tree breaches.
The checker now reads STRANS, MAG and ANGLE from its own record walk (docs/notes/layout-checker.md;
cases mirror_units and ref_absangle).

## Slips the checks caught while drawing

- The spines' two halves met at the top centre: each spine a closed octagon round the coil's
  flux. LVS matched (one net each); the checker's tree rule named it. The layout fault
  (`spine_closed_ring` in signoff/banks.toml) plants the same slip.
- A fixed cell's Metal5 extension to the other finger (6.07 x 0.82 um) and its 1.9 x 5.8 um MIM
  plate were runs of the rake (at least 3 times as long as wide) lying along the current: the
  extension is now 2.3 um tall (6.6 < 3 x 2.3) and the plate 1.9 x 5.6 um.
- In the bias blocks, the gates' poly bar sat 0.065 um from the contacts' diffusion (Gat.d) and
  the PMOS terminals' Metal1 stubs crossed the NMOS ones in the rail band: the bar now starts
  0.03 um past the poly's end, and the PMOS terminals reach their rails on Metal3.
- The divider's two resistors sat side by side with their upper ends on one Metal2 track, VDD's
  and VM's wires overlapping (the kit's DRC flagged the spacing first): the resistors are now in
  a column.
- The fine bank's VSS via landed on an FT line in the column gap (LVS: FT27 shorted to VSS): the
  VSS feed moved to the gap's free Metal2 track.

## The bias blocks' NMOS rows lay up to 22.6 um from a substrate tie

**Symptom.** Read for every part of N+ Activ, rule LU.b (at most 20 um to a substrate tie) failed
in dco_cbank at two places (a KLayout measurement by hand on commit 3db6059's drawing): the far
ends of bit 6's and bit 5's NMOS rows in the hub, 22.6 and 20.6 um from their block's one tie;
bits 0 to 4 were at 19.6 to 19.8 um. The kit's deck passed them (README, "The banks under the
coil").

**Cause.** Each bias block had one p+ tie, beside the trunk's arrival at the row's near end; the
row of four NMOS (two of them 6 um long) runs 20 to 24 um from it.

**Fix.** A second tie at the row's far end in every block, a Metal1 stub to the VSS rail: the
farthest part is now 11.87 um from a tie (a KLayout measurement by hand, not committed). The A and
B rails keep their length (RAIL_END counts from the devices' end, not from the tie).

## Not mended: the spines' resistance

The capacitance-only extraction does not show it. The spines are Metal4, 2 um wide (the kit's
extraction rules: 88 mOhm/sq); each half of a C runs ~400 um from the leads at the bottom centre
to the top, ~18 Ohm end to end, about 6 Ohm for current spread evenly along it; TP and TN
together put ~12 Ohm in series with the banks' ~0.7 pF (75 Ohm at 3 GHz), a bank Q near 6
against the coil's 11, an estimate from the drawn geometry only. The plan for it: the spines on
TopMetal1 (18 mOhm/sq) a few um wide, the TP fingers passing under the TN spine on Metal5, and
leads at both ends of each half; it moves the range's capacitance, so it goes with the
re-centring (signoff/pending: `finding:banks_spine_resistance`).
