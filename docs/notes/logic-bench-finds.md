# Logic bench: what it finds in the logic

The logic bench (model/logic_bench.cpp) keeps these cases in as they are. The first find is
fixed in the logic; the other two stand as listed misses (tests/cases/model/misses, and
signoff/pending). Each case prints its cycle trace when it fails (STATE, gear, LOCK, CB and FT at
every change, and the phase and FT count every 32 cycles of the first acquisition).

## A walk restarts the divider, and the restart's phase makes the next walk (fixed)

Fixed: a walk now stays in RUN with the divider running (docs/notes/logic-walk-keeps-phase.md),
and the acquisition gear's Kp is 3 codes (docs/notes/model-acquisition-gain.md); every cold-start
case locks on the three measured laws. What was found:

Cases: the cold starts (cold_tt, cold_slow, cold_fast, band_edge, overlap_min, reset_search;
which of them fail depends on the law, the target's place and the release phase) and
lol_relock (the step past the fine range).

What the trace shows: after the search the divider restarts and FB's first rise comes late by
REFB's delay after REF, the retiming CK2 rise and the /15's 8 CK2 periods to its first rise,
less one reference period (0.9 to 1.6 ns in the bench's cold starts on the model bench's
measured laws with their divider ratios rounded to whole numbers, 1.3 to 2 ns on a hand-set
law). The acquisition gear (Kp 2, Ki 1/16) removes that phase with a swing of the integral that
reaches a clamp (3.0 or 29.0) while the phase is still hundreds of ps off; after WALK's 64
cycles at the clamp the pin rule walks the band, and the walk goes through RESTART, which holds
RSTB low a cycle and releases the divider again: FB is again as late, in the new band, and the
next swing pins again, often back to the first band. After MAX_WALKS the sequencer searches
again and the same repeats. The walk can't be avoided: the search may end one band off the
best (R9 allows it), where 3.0 GHz sits a code or two from a clamp, and the acquisition's swing
past its final code (about as large as the phase it removes) then pins the integral.

Cause, as read in rtl/sequencer.sv: the pin rule's walk enters S_RESTART (RSTB low one cycle
unless RESTART_DIS), where architecture, "Loop" says that a walk steps the band by one in the
settling gear. The restart exists to set the divider's phase after a search (R4); after a walk
the divider is counting the right edges already.

Fix, for the logic: a walk that keeps the divider running (CB +-1 and the integral moved by
WIDTH, as the drift step does), with or without the acquisition gear. Cold starts run by hand
on those laws while the bench was built (17 places across a band times 8 release phases a
corner, the model's own loop; no committed command runs them): with RESTART_DIS written after
the first release, so that walks do not restart the divider, every one locked at tt and fast
and all but a few at slow, where the acquisition's swing still walks; with the walk's restart
about three quarters locked at tt and a third at slow. A smaller acquisition Ki (GAIN_ACQ)
shrinks the swing too.

## At the row's least overlap no band holds a target in the overlap's middle (listed miss)

Case: overlap_min. The specification's row allows 4 fine codes of overlap; the integral is
clamped to [3.0, 29.0] (R8: Kp_max + 1 and 31 - Kp_max), so of each band's 32 codes only 26
are reached, and a target in the middle of a 4-code overlap (code 30 of one band, 2 of the
next) is reached by neither band: the pin rule walks between the two until a new search.
R8's design target of at least 10 codes of overlap at every corner leaves 4 codes reached by
both bands; the row's 4 leaves a hole of 2. Fix: a decision of the design (the DCO's overlap
target made a row of the project at 10 codes or more, or the clamps narrowed by gear), not
taken here.

## LOCK on decisions taken at the capture clock's edge (listed miss)

Case: decision_edge_lock (the LOCK check of decision_edge's acquisition burst). With the detector's latch turning at every capture instant (R7), the
capture flip-flops give LATE or EARLY at random; the integral and the FT count follow them
exactly (the PI steps of the gain registers, checked every cycle) and no decision is torn. But
LOCK rises after LOCK_CNT cycles: a random stream toggles, keeps its runs within the gear's
limit and keeps the integral off its clamps, which is the lock rule of rtl/lock_detect.sv. A
real loop passes the point where the latch turns at REFB's rise (FB at REF's falling edge) in a
few cycles, as it is not a point the loop can hold; the case holds it for 2 x LOCK_CNT cycles.
Fix: a decision of the design, either a lock rule that a random stream does not meet (for
example a count of CNT in lock against its target), or a case that holds the edge for fewer
cycles than a real slew can.
