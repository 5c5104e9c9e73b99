# Cold start: the acquisition gear's Kp from 2 to 3 codes

**Symptom.** On the model bench's measured laws (tests/cases/model, `make model-cases`), with a
band walk that keeps the divider running (docs/notes/logic-walk-keeps-phase.md), the loop
model's cold start with the plan's acquisition gear (Kp 2 codes, Ki 1/16) did not lock in 8 of
the 136 cold starts at slow (17 places of 3.0 GHz across a band x 8 release phases), and the
worst of the others took 84 us against 60.

**Cause.** After the search and the divider restart FB is 0.9 to 1.6 ns late (REFB's rise comes
~5.0 ns after REF's, the retiming CK2 rise, the /15's 8 CK2 periods, FB's delay; the plan assumed
at most ~0.7 ns, R4), and the search leaves up to half a band of frequency error (9 fine codes at
slow, where a band is 18.5 codes). With Kp 2 the bang-bang PI loop removes that phase in a slow,
barely damped swing of the integral (in the model's traces at slow each half-swing of FB - REF
is about a third smaller than the last); each half-swing pins the integral at a clamp past the pin rule's 64 cycles,
so the loop walks to and fro, and after MAX_WALKS (4) it searches again. A larger proportional
step damps the swing: the phase turns within a few cycles of crossing zero.

**Fix.** GAIN_ACQ resets to Kp 3 codes (192/64), Ki 1/16 (rtl/registers.sv). Kp 3 keeps the PI
sum inside the modulator's 0..32 with the integral's clamps [3, 29] (R8); Kp 3.5 or 4 would lock
a little faster but push the sum past 32 at a clamp. `make model-gains` (model/gain_sweep.cpp,
the same cold-start sweep as the model bench, GAIN_ACQ written after reset) on the measured laws
gives, worst lock time (us) and cold starts that did not lock, tt / slow / fast:

| Kp, Ki | tt | slow | fast |
|---|---|---|---|
| 2, 1/16 (the plan) | 43.3 | 84.4, 8 not locked | 41.2 |
| 2, 1/32 | 47.3 | 117.3, 7 not locked | 50.9 |
| 2.5, 1/16 | 41.6 | 83.0 | 41.2 |
| 3, 1/16 (reset value) | 40.5 | 46.3 | 40.5 |
| 3, 1/32 | 41.8 | 56.0 | 45.6 |
| 3.5, 1/16 | 39.4 | 45.0 | 39.7 |

Model, on the parameters the model bench measured (schematic blocks); the run of `make
model-gains` on the committed tests/cases/model files.

The transistor loop at tt runs in the acquisition gear with these gains: `signoff sim
signoff/pll.toml loop --corner tt` with Kp 3 settled in 7 cycles from 19.0 ps and held 12.46 ps
over the 40-cycle hold window (10.28 ps with Kp 2), LOCK 1 at its end, latency 1.502 cycles
(schematic, whole loop; the clean-clone CI run gives the figures the README quotes).
