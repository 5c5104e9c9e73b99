# rtl: Icarus 13 traps met while writing the lock_detect and gear_shift benches

- `$isunknown({lock, qual, lol})` returns 1 under Icarus 13 for a concatenation even when
  every bit is 0 or 1 (it is right on a declared vector). The bench's X count read every cycle
  as X. Fix: `(^{lock, qual, lol}) === 1'bx`, as tb_pll_lf does.
- A function returning `string` through its own name, assigned inside a `foreach`, came back
  empty, so every check that compared the list of qual cycles failed. Fix: a local string and
  `return`.
- Comparing a queue with an assignment pattern (`qpos == '{8, 16, 24}`) aborts the compiler
  ("sorry: I do not know how to elaborate assignment patterns using old method", then an
  assertion). Fix: compare a text form of the queue ("8 16 24").
- `c ? "EARLY" : "LATE"` is a packed vector as wide as the longer literal: `%s` prints the
  shorter one with a leading space. Fix: a function that returns a `string`.

How the benches were checked: each rule of the module was broken in a copy of the RTL, one at
a time (limit compared with >= instead of >, lock one cycle late or early, run without
saturation, sign ignored or swapped, invalid decisions restarting or lengthening the run,
holdoff ignored, a clamp ignored, gear 3 as acquisition, clear dropping LOCK, drop keeping the
count, inactive cycles counted, lol keeping LOCK, qual stuck high, a wrong reset value; for
gear_shift the hold-off one cycle long or short, holdoff 0 settling, qual or a second step
taken while holding, start_acq losing to step, the override ignored, a wrong reset gear): each
of the 23 and 13 faults made its bench fail.

The slip and lock_en cases (band-step logic) were checked the same way against the rule of
commit c53d549 (only the third long run of a row a slip, the quarter not floored), each fault in
a copy of rtl/lock_detect.sv that also took the slip count on a drop cycle: the slip in every
gear, a run of the quarter taken as long, half of run_trk for the quarter, the second or the
fourth long run as the slip, every run from the third on as a slip, the row kept at a shorter
run, at a clear or at a toggle outside tracking, the row held under holdoff, a slip under holdoff
or with LOCK 0, a slip as a bad cycle, lock_en ignored, LOCK set to lock_en at a qual: each of
the 15 made a directed case fail, not only random and model_all.

**Since then** the bench found that a drop cycle's toggle left the slip count alone (fixed: the
count moves at every active toggle), and the rule became every long run from the third on a slip
(a row that reached its third run under holdoff or with LOCK 0 gave no lol later) with the
quarter floored at 1 (RUN_TRK under 4 made a loop toggling every cycle a slipping one). slip_row,
slip_drop, toggle_hold and slip (run_trk 3) pin the new answers; the 15 faults above were not
re-run on the changed rule.
