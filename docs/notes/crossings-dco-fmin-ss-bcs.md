# dco: the lowest frequency is 2.960 GHz at ss_bcs, over dco_fmin's 2.93

Symptom: at the crossing ss_bcs (ss transistors, bcs resistors, capacitors and bipolars,
1.14 V, 125 C) the dco bench prints fmin_ghz 2.9596 (CB 127, FT 32) against the row dco_fmin,
<= 2.93 GHz (`make crossings`, docs/crossings.md; schematic). The slow corner (the same but wcs)
gives 2.830 GHz (README, CI run). The other three crossings meet both frequency rows; ff_wcs
(ff, wcs, 1.26 V, -40 C) meets dco_fmax with 17.8 MHz to spare (3.0878 GHz against 3.07).

Cause: the kit's cap corners move cap_cmim by +-10 %, so bcs holds 0.82 of wcs's value. The
coarse bank's switched capacitance is cap_cmim: at ss_bcs the bench's fit gives Clsb 2.28 fF a
code (290 fF over 127 codes) and 1,421 fF in all at CB 127, FT 32 (fit_l_nh 2.034, fit_c0_ff
1,126). At the locked corners the cap corner moves with the process (wcs with ss at slow, bcs
with ff at fast); crossed, ss's weak start and bcs's small capacitors lift the low end.

What the row needs (from the same fits): at ss_bcs, CB 127 FT 32 must gain (2.9596 / 2.93)^2,
about +2.0 %, or 29 fF of on-state capacitance (the coarse bank about 10 % wider); at ff_wcs,
CB 0 FT 0 may gain at most (3.0878 / 3.07)^2, +1.16 %, or 15 fF (fit_c0_ff 1,305). So the mend
must widen the switched range without adding more than ~15 fF at CB 0 at ff_wcs (a wider bank's
off-state capacitance counts there), or take fixed capacitance out of the tank elsewhere.

Fix: not made. ip/ is outside the crossings' task; the case stays a miss in docs/crossings.md
until the DCO's owner mends the bank and reruns `make crossings`.
