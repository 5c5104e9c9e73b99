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
