# bias bench: figures missing, and a stray figure from meas

Symptom: the first two versions of benches/bias.sp printed only `fc = 2.09e5`. The tail currents never appeared.

Causes:
- A `let` vector lives in the plot that was current when it was made (op1, op2, ...). After the
  `ac`, the guard `if ok > 0` looked for `ok` in ac1 and did not find it ("vector ok is not
  available"), so the block that printed the figures was skipped.
- `meas` prints its own result as `name = value`. Sign-off reads every line of that form as a
  figure, so a scratch name (`fc`) turns into a stray figure.

Fix: name the meas after the figure itself (`meas ac filter_hz ...`). Set it to -1 first, so a
failed meas keeps -1 and prints nothing, and guard on that. After the last analysis, read the
earlier results as `op1.<vec>` / `op2.<vec>`. The bench then prints all five figures at every
corner.

Figures of the fixed bench (`tools/ngrun CORNER benches/bias.sp RUNDIR`, schematic; IREF an
ideal 20 uA from VDD as the outside world, the m = 125 tail on VBN, its drain held at 0.3 V and
0.6 V):

| corner | vbn_v | tail_ma_vd0p3 | tail_ma_vd0p6 | filter_hz | pbias_mw |
|---|---|---|---|---|---|
| tt (27 C, 1.20 V) | 0.419 | 2.377 | 2.658 | 209 k | 0.024 |
| slow (125 C, 1.14 V) | 0.444 | 2.371 | 2.614 | 184 k | 0.023 |
| fast (-40 C, 1.26 V) | 0.389 | 2.393 | 2.711 | 235 k | 0.025 |

The tail stays within -5.2 % .. +8.4 % of 2.5 mA (plan: +-20 %, >= 2 mA at slow). The spread comes
from the tail's Vds against the diode's, not from the corner; the reference is ideal here, so its
own spread is not in these figures.
