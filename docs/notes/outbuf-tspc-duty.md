# outbuf: TSPC /2 gave 55% duty, a retiming latch after it failed at slow

Symptom: with a 9-device TSPC toggle as the /2 (and /4), CLK2 duty was 55.7% and CLK4 53.4% at
tt (schematic, buf bench with the 3 GHz stand-in source, a deck not kept). A transmission-gate latch after the
TSPC, transparent while the clock is low, brought CLK2 to 50.0% at tt but 43.0% at
slow.

Cause: a TSPC output rises two stages after the clock edge (Y evaluates, then M7 pulls QB up)
but falls one stage after it (M8/M9), ~56 ps apart at tt, and QB floats while the clock is low.
The retiming latch needs the restored output to settle within half a 3 GHz cycle (167 ps); at
slow it took 194 ps.

Fix: static master-slave toggle flip-flops (C2MOS master, transmission-gate slave, clocked
feedback), clocked by complementary clocks taken from the two input phases at the same depth.
Both output edges leave through the slave gate at the clock's rising edge. CLK2 duty 51.5% tt,
51.9% slow, 50.4% fast (schematic, buf bench with the 3 GHz stand-in source, a deck not kept).
