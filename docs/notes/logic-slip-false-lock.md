# A slipping loop kept LOCK in the tracking gear

**Symptom.** The logic bench's lol_relock case on the fast law (run there for the first time):
after a frequency step of 4.33 MHz (18.1 fine codes, past the band's fine range) the loop
slipped a reference cycle every ~7 us for 100 us with LOCK 1, the tracking gear and no walk
(model, commit d638012). At tt and slow the same case's step was 2.41 and 2.47 MHz and lost
lock as it should.

**Cause.** Loss of lock wanted a run of one sign longer than RUN_TRK (384 cycles). A loop
slipping cycles toggles its decision at every half slip: 5 ns / (df/f x 10 ns) cycles, 346 for
4.33 MHz at 3 GHz. Any error above ~0.13 % (3.9 MHz) slips faster than the run limit and never
makes a run over it. RUN_TRK went from 160 to 384 with the noise run (docs/notes/model-noise-gains.md),
which moved this edge down from 0.31 %.

**Fix (rtl/lock_detect.sv).** In the tracking gear, the third run in a row longer than
RUN_TRK / 4 (96 cycles) that ends at a toggle is a slip: loss of lock. In lock the noise run's
longest run is 188 to 259 cycles, and runs that long come one at a time. The fast case now loses
lock about 10 us after the step and relocks by walks. What is left: a slip faster than 96 cycles
a half slip, above ~0.52 % (15.6 MHz, about six bands), is not seen in the tracking gear; no
drift or walk makes such a step. The acquisition and settling gears keep their own limits (16,
48), which catch slips above 0.3 % and 1 %.

**Check.** lol_relock_fast: loss of lock after the step, LOCK back by walks without a search
(the case stays a listed miss for the band it ends in: docs/notes/logic-relock-after-slip.md);
the noise run at tt / slow / fast still gives no LOCK drop (noise_lock_drops 0, vbn_lock_drops
0; `build/model/pll_model tests/cases/model/CORNER.params`, model).
