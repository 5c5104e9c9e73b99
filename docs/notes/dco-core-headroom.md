# dco-core: tail out of headroom with the first pair sizes

**Symptom.** First core, NMOS pair 60 um and PMOS pair 120 um (L = 0.13 um), on the coil with an
exploration tank (schematic, tt). At DC the tail node sat at
85 mV and the tail carried 1.69 mA instead of 2.5 mA. Only the oscillation's own common-mode
shift brought it to ~2.3-2.5 mA.

**Cause.** At 1.25 mA a side, Vgsn + Vsgp was ~1.1 V of the 1.2 V supply. The 125-unit tail
(L = 1 um) needs ~0.15 V to stay in saturation.

**Fix.** Wider pair, in moderate inversion: NMOS 160 um and PMOS 320 um (gm/ID ~14 each,
char/sg13_lv_tt.csv). Vgsn + Vsgp is ~1.0 V, and the tail node sits at ~0.29 V in oscillation
(dco bench, CB = 64, FT = 16). I_tail is 2.39 mA at tt and 2.27 mA at slow with that first bank
(dco bench, itail_ma). The extra gate and junction capacitance is tank capacitance outside cap_cmim, which
is what R3 asks for.
