# pfd: StrongARM aperture gave a -59 ps static offset

Symptom: first cut of bbpd_sa (input pair gates straight on D/DB), benches/pfd.sp with the
pulse-driven FB: offset_ps = -58.6 at tt (schematic, run /work/runs/pfd/tt1): REF could rise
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
schematic nominal: tt +2.71 (run /work/runs/pfd/tt12), slow -1.05 (slow12), fast +0.42 (fast12).
The tail width is a steep trim (~26 ps per um at tt): 1 um gave -3.8 / -8.5 / -1.8 ps
(tt9 / slow9 / fast9).
