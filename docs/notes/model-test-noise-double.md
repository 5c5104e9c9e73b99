# Model test noise_double: its premise does not hold (a listed miss)

**Symptom.** After the width learn's step at a mid-band target (rtl/sequencer.sv, commit
2afd8b3) `make model-test` failed one check: noise_double's rise of the output's PSD over 20 to
100 kHz when refbuf's white timing noise (1 ps rms) is doubled, 2.50 dB against the known 3.01
within 0.5. Before the change it read 2.66 dB (known.params; model).

**Cause.** The test takes refbuf to dominate the output over 20 to 100 kHz. Its shares of the
output there, printed from the two runs of the test (a scratch print, not kept): refbuf 0.515
(run a) and 0.587 (run b), every other named source under 0.03, the rest (~0.43 and ~0.38) the
loop's own quantisation, which is not a named source. With half the output from a source that
does not double, the rise is under 3 dB, and where it lands depends on the quantisation's share,
which moved with the cold start's path (the learn now steps to the neighbour band on this law).
The design's own noise figures did not move (pll_model on tests/cases/model: jitter 0.371 /
0.301 / 0.494 ps, before and after).

**Kept.** The test stays in as a listed miss (tests/cases/model/test_misses, signoff/pending);
its other checks (refbuf's share rising by sqrt 2, the jitter transfer at 0 dB inside the
bandwidth and under -10 dB from 30 MHz) pass. A test whose premise holds (refbuf's noise large
enough that it dominates, or the rise judged against the shares) would be a new test beside it.
