# Relock after a step past the band: walks while the phase slews (lol_relock at slow and fast; fixed)

**Symptom.** The logic bench's lol_relock case, on the slow and fast laws for the first time:
after a frequency step that takes 3.0 GHz two codes past the band's fine range (13.9 codes at
slow, 18.1 at fast) the logic loses lock and relocks without a search only at tt. At slow it
walks four times (71, 72, 73, 72, 71), searches, and is back in tracking at band 72 54.0 us after
the step; at fast it walks 56, 57, 58, 59, 58 and is back at band 58 (which holds 3.0 GHz at
code 15.5; band 57 holds it at 24.7) 41.3 us after the step (model, logic bench on
tests/cases/model). The case wants band b+1 and no search.

**Cause.** The step leaves the loop slipping cycles, so the phase is anywhere in +-5 ns when the
integral reaches the clamp and the band walks. On the new band the acquisition gear must remove
that phase with the few codes between the target and the clamp on the side it needs, while the
pin rule walks after 64 cycles at a clamp: a walk made while slewing. At slow WIDTH is still the
reset 13.5 (the hand start's target sits where no neighbour holds it: docs/notes/logic-width-learn.md),
so each walk also lands 4.6 codes off, which adds phase.

**Tried.**
1. Loss of lock on a slip (docs/notes/logic-slip-false-lock.md): before it, fast never lost lock.
2. The pin count kept within a code of the clamp in acquisition: no change to either case.
3. Learning the width at a walk: undercounts it by the distance the target sat past the clamp.

4. A walk after a loss of lock, before the next qualification, through RESTART: the divider is
   restarted at the new band, so the phase the slip left is dropped instead of slewed out
   against a clamp. This one holds.

**Fix.** rtl/sequencer.sv (relk: set at a relock in place, cleared at a qualification and on
leaving RUN; a walk while it is set goes through RESTART, and RUN entry runs the width learn
again). lol_relock now passes on all three laws: LOCK back in tracking at band b+1 with no search
22.6 / 25.1 / 39.5 us after the step at tt / slow / fast, and the cold starts are unchanged or
faster (pll_model on tests/cases/model: lock_us 44.7 / 52.3 / 43.8 us, no_lock_cases 0). A walk
in acquisition with no loss of lock before it still stays in RUN with the divider running (the
phase removed so far is kept: second design review, case 1).
