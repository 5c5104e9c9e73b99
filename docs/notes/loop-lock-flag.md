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
cycle ~52. The two runs differ in the loop decks' largest time step (6 and 6.6 ps), which moved
the pre-run's frequency by 0.2 MHz and the band's rounding from -1.50 to -1.42 bands.

Fix: the loop run writes LOCK_CNT 16 (about two limit cycles of the acquisition gear): lock can
show after the slew and inside the hold window. The register's reset value stays 256; the
lock detector's rules are unchanged.
