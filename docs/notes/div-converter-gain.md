# div2_cml: CK2 stuck at 3.6 GHz (first CML-to-CMOS converter)

Symptom: first cut of div2_cml counted at 2.6 and 3.0 GHz at tt but CK2 sat at 0 V at 3.6 GHz
(CK2 = 1.8 GHz), at tt and at slow (schematic, div bench). The CML latches were fine (slave swing 0.28-0.34 V); the first
self-biased inverter's output swung only 0.3-0.45 V and stage 2 never crossed.

Cause: the self-biased stage 1 (N 0.6-0.8 um, P 1.2-1.6 um) sat at its trip point with only
~20 uA, and it drove a larger stage 2 whose Miller capacitance (gain ~12) loaded it: small-signal
gain from the CML output 0.7 at 1.8 GHz at tt, 0.55 at slow (.ac of the converter alone, a
design deck not kept). The cross-coupled duty-balance pair was half the
strength of stage 2 and acted as a latch holding the state at high frequency.

Fix: stage 1 N 1.6 / P 3.2 um (~35 uA) at fan-out 0.5 into a small stage 2 (N 0.8 / P 1.6 um),
coupling capacitor 54 fF, cross pair cut to 1/4 of stage 2, CML load 2.0 -> 2.5 kohm (0.5 V swing).
Stage-1 gain 3.5 (tt) / 2.8 (slow) at 1.8 GHz, two stages 8.8 / 5.0 (the same .ac). CK2 then
counts at 3.6 GHz at tt, slow and fast (`tools/ngrun CORNER benches/div.sp RUNDIR`: fmax_ok) and
still at 4.2 GHz at slow (the same deck at 4.2 GHz). Cost: ~0.1 mW (div2_cml 0.77 -> 0.88 mW at tt).
