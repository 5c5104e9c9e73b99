# LOCK was still low at the end of the loop's hold window

The tt loop runs the whole logic in d_cosim in manual start with the acquisition gear forced,
and prints the logic's LOCK and gear at the hold window's end. The run writes LOCK_CNT, the
good cycles that declare lock, since the register's reset value (256) is longer than the run.

Failure: with LOCK_CNT 32, the clean-clone CI run of commit 3488490 printed lock_flag = 0 at the
hold window's end, while the loop held lock (hold_err_ps 10.28, tt, schematic). A standalone run
of commit 2f3fd0a's loop had printed lock_flag = 1.

Cause: the count of good cycles starts only after the start's slew. From 19 ps the first run of
LATE lasts 26 cycles at band 66, where the fine code sits near 7 (a run over the acquisition
gear's limit of 16 is a bad cycle). The 32 good cycles from cycle 26 end at cycle 57, after the
hold window's end at 55 and at the run's last cycles; LOCK never rose. In the standalone run the
pre-run's frequency put the preset at band 65, the slew lasted 20 cycles, and LOCK rose at
555 ns, in cycle 53, one cycle before that hold window's end. The two runs differ in the loop decks' largest time step (6 and 6.6 ps), which moved
the pre-run's frequency by 0.2 MHz and the band's rounding from -1.50 to -1.42 bands.

First fix: the loop run writes LOCK_CNT 16 (about two limit cycles of the acquisition gear), so
that lock can show after the slew and inside the hold window. The register's reset value stays
256.

Second failure, found with it: in the clean-clone CI run of commit fe7d4f7, LOCK rose at 205 ns
(cycle 18), in the middle of the slew, fell a cycle later (loss of lock), and rose again at
405 ns (cycle 38). The lock detector counted the slew's first 16 decisions, all LATE, as good
cycles: a run no longer than the gear's limit was good, whether or not the decisions ever
toggled. With the reset values (LOCK_CNT 256, longer than every gear's limit) a run of one sign
can't reach the count, but any LOCK_CNT up to a limit could declare lock on a slew.

Second fix (rtl/lock_detect.sv): the good cycles counted must hold a toggle (a decision of the
other sign than the last); a count that reaches LOCK_CNT without one holds until one comes. The
module bench has the case (slew: 16 LATE with LOCK_CNT 16 and the limit 16 give no LOCK, the
EARLY after them does), and its model follows the rule.
