# bias bench: figures missing, and a stray figure from meas

Symptom: the first two versions of benches/bias.sp (runs /work/runs/char/bias1_*, bias2_*) printed
only `fc = 2.09e5`. The tail currents never appeared.

Causes:
- A `let` vector lives in the plot that was current when it was made (op1, op2, ...). After the
  `ac`, the guard `if ok > 0` looked for `ok` in ac1 and did not find it ("vector ok is not
  available"), so the block that printed the figures was skipped.
- `meas` prints its own result as `name = value`. Sign-off reads every line of that form as a
  figure, so a scratch name (`fc`) turns into a stray figure.

Fix: name the meas after the figure itself (`meas ac filter_hz ...`). Set it to -1 first, so a
failed meas keeps -1 and prints nothing, and guard on that. After the last analysis, read the
earlier results as `op1.<vec>` / `op2.<vec>`. Runs /work/runs/char/bias3_{tt,slow,fast} print all
five figures.
