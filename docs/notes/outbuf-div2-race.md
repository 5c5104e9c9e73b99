# outbuf: the static /2 did not count (weak D node, clock overlap, slow master)

Symptom: the first static master-slave /2 never toggled at tt, and after the first fix it
divided by 3 at slow (schematic, buf bench with the 3 GHz stand-in source, a deck not kept).

Causes, in the order met:
1. D was taken from the slave node QB, which is held only by a weak keeper while the master is
   open; the master's own keeper fought it and m1 stayed at 0.58 V.
2. CKB was made by inverting CKD (one inverter late): for ~35 ps at slow both latches were
   open at once (race through the loop).
3. With a transmission-gate master fed from QB (driven then only by the slave's minimum
   feedback), m1 settled 81 ps after the clock's fall and m1b missed the next rising edge at
   slow.

Fix: CKD from the N phase (NAND2(EN) + 2 inverters) and CKDB from the P phase (NOR2(ENB) +
2 inverters): complementary and skew-free by construction, and stopped complementary when
EN = 0. Latches with clocked feedback (static). Master = clocked inverter (C2MOS) driven from
the output inverter Q, so no weakly held node drives a latch. Counts at tt, slow, fast
(the buf bench's duty2_pct and duty4_pct at every corner).
