# Logic bench: the relock wait returned before the loss of lock

The case lol_relock steps the DCO's frequency in lock and waits for LOCK in the tracking gear
again, then judges the band, the searches and the walks.

Failure: the first cut waited for "LOCK 1 and tracking gear, 1 us after the step". A step of
4 fine codes takes more than 1 us to drop LOCK (the tracking gear's run limit is 160 cycles,
1.6 us), so the wait ended at once with LOCK still high from before the step; the step past the
fine range did the same. The checks then read "LOCK held" and "LOCK back in 1 us", which judged
nothing. Found on a hand-set law while the measured laws were not in the tree.

Cause: a wait for a level that is already true before the event.

Fix: the wait needs LOCK to fall first, then LOCK in the tracking gear (`relocked` in the case);
a separate check says that LOCK fell.
