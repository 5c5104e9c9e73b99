# pfd: StrongARM aperture gave a -59 ps static offset

Symptom: first cut of bbpd_sa (input pair gates straight on D/DB), benches/pfd.sp with the
pulse-driven FB: offset_ps = -58.6 at tt (schematic, design run pfd/tt1): REF could rise
59 ps after CK's 50% point and still read LATE.

Cause: the StrongARM's effective sampling instant is the centre of its integration window, not
CK's 50% point: the tail turns on near mid-swing, TAIL then P/Q discharge through an input pair
that is near threshold at the REF/REFB crossing (~0.6 V), and the winner is set over the next
~50-100 ps while the inputs keep slewing. The spec row (mean +- 3 sigma within 15 ps) counts
this systematic part.

Fix: a two-inverter delay on each of D and DB inside bbpd_sa (matched chains, they also keep
the input pair's kickback off REF/REFB), and the tail width as the trim by design. Gate delays
track the StrongARM's own RC: with the first chain the offset was +14.3 / +15.5 / +9.8 ps at
tt / slow / fast (runs tt3, slow3, fast3, pulse FB), i.e. a 6 ps corner spread. With the
divider driving FB and the tail at 2 um the offset was +10.0 ps (tt6); tail 1 um gave -2.0 ps
(tt7). All figures schematic.

Final first cut (tail 1.25 um, data inverters N 2 / P 4 um twice a side), final deck, offset_ps
schematic nominal: tt +2.71 (design run pfd/tt12), slow -1.05 (slow12), fast +0.42 (fast12).
The tail width is a steep trim (~26 ps per um at tt): 1 um gave -3.8 / -8.5 / -1.8 ps
(tt9 / slow9 / fast9).

## Retrimmed with the memory fix

Symptom: with ON and OP buffered into a NOR latch and the always-on device between P and Q
(docs/notes/pfd-memory.md), the offset went from +0.5 ps to +10.1 ps at tt (tail 1.25 um).

Cause: ON and OP lost the NAND latch's gate and Miller load (two 1 um pairs a side) for one
0.5/1 um inverter; the StrongARM regenerates sooner and its sampling instant moved earlier
against the unchanged data-path delay.

Fix: the tail, the offset trim by design, from 1.25 um to 0.7 um. Offset against tail width
(`signoff sim signoff/pll.toml pfd --corner tt --samples 0`, schematic, nominal models, the
bench of the time: CK2 from an ideal 1.5 GHz source):

| tail | 0.55 um | 0.65 um | 0.7 um | 0.75 um | 0.9 um | 1.25 um |
|---|---|---|---|---|---|---|
| offset at tt | -5.53 ps | -1.54 ps | +0.09 ps | +1.46 ps | +4.96 ps | +10.07 ps |

At 0.7 um: +0.09 / -5.88 / -0.56 ps at tt / slow / fast on that bench; on the bench that drives
the detector as the loop does (benches/pfd.py now), +0.25 / -5.28 / -0.32 ps (nominal models).
The spread over corners grew from ~4 to ~6 ps: a smaller tail makes the StrongARM's timing
weigh more against the gate delays of the data path.

Then 30 mismatch samples at slow (`signoff sim -j 3 signoff/pll.toml pfd --corner slow
--samples 30`, schematic) gave offsets from -13.57 to -1.03 ps, sigma 2.82 ps: the row's
mean - 3 sigma was -14.38 ps, 0.6 ps inside the +-15 ps limit. The tail went to 0.8 um, which
moves slow more than tt (nominal, the loop-drive bench: +2.90 / -1.09 / +1.48 ps at tt / slow /
fast, against +0.25 / -5.28 / -0.32 ps at 0.7 um), so that the three corners' mean +- 3 sigma
sit about equally inside the limit. The same 30 samples at slow then gave -9.04..+3.08 ps,
sigma 2.68 ps, mean +- 3 sigma -9.70..+6.39 ps.
