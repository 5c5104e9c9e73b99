# dco: start-up kick on VBN and slow frequency drift

**Symptom.** DCO bench at tt, CB = 64, FT = 16 (schematic): frequency crept up ~160 ppm over 36 ns. VBN sat 7.8 mV above its DC value (0.4189 V) and was falling slowly.
With the bank's bias fixed (docs/notes/dco-cbank-offbias.md), this drift was what was left.

**Cause.** When the oscillation starts, the tail node jumps from its DC point to its oscillating
mean (~0.29 V) and carries a 2 f0 ripple. Its Cgd (500 um wide tail) injects charge into VBN. That
charge leaves only through bias_mirror's 132 kOhm filter resistor, so with ~6 pF on VBN tau is
~0.8 us. f depends strongly on the tail current: about -2.4 MHz per mV of VBN at tt (two runs
with different starts), from amplitude-dependent MOS capacitance.

**Fix (bench).** Start from a .ic near the oscillating state: TP/TN 0.79/0.73 V (common mode
0.76 V) and tail node 0.292 V. The kick falls to ~+1.8 mV, after which
f is flat within ~+-30 ppm (3 ns windows) from 8 ns on. What is left biases every figure by about
-0.15% (~-4 MHz). The bias is nearly common to all codes, so steps and overlap are hardly moved.

**Left open (IP).** The same kick happens at every real start-up and at every large code change
(amplitude step). It takes ~1-3 us to settle, inside the band search window. It also reaches
div2_cml, whose tails share VBN. Options: a lower-impedance VBN (smaller filter R, larger C), or
a separate VBN branch for the DCO tail.

## In the loop bench (schematic, tt)
Symptom: the whole loop's DCO, started from a small .ic imbalance, ran 8.6 MHz above the dco
fit's law and kept rising by about 17 kHz a nanosecond after 30 ns (two short
pre-runs of the loop bench): far more than the acquisition gear's integral follows
(Ki 1/16 code a cycle, about 1.2 kHz a nanosecond), so the closed loop could not have held.
Cause: the tail node's mean moves from 0.153 V at the operating point to about 0.33 V once the
tank oscillates, and the 125-unit tail device's gate-drain capacitance carries that step onto VBN:
+11 mV within 3 ns, which bias_mirror's filter returns over about
0.8 us, at about -2.4 MHz a millivolt.
Fix (bench): the loop decks preset the voltages (R1): the tank at its oscillating common mode and
swing peak and the tail at its oscillating mean, measured by the same run's dco fit (which itself
starts with the tail near 0.3 V). Started so, VBN stays within 3 mV of its DC value and the DCO is
flat to a few tens of kHz from 10 ns on. A real
start-up has microseconds for this; the kick matters to the simulated loop, which starts in lock.
