# dco-cbank: bias of the switch plates in the off state

The coarse unit is two 9.8 fF cap_cmim (one a side) with an NMOS switch between their bottom
plates A and B (ip/dco_cbank.sp). Off, A and B float on their caps unless something holds them;
whatever holds them sits in parallel with the plate's ~2 fF to ground and costs Q unless its
resistance is far above 1/(w C_A), about 30 to 50 kOhm. Four designs failed on the way.

## 1. Lossy pull-ups
**Symptom.** Minimum NMOS pull-downs and PMOS pull-ups (gate CB) on each plate: off Q 1.6 at
0.80 fF diff (unit-cell .ac at 3 GHz, schematic, tt). 127 off units would put ~0.8 kOhm diff
across the tank, against the coil's ~415 Ohm. A 0.15/4 um pull-up raised the off Q to 29, but
its channel capacitance sat on the plate.

**Cause.** A resistance R at the plate is lossy unless R >> 1/(w C_A): the 127 units' loss stays
near a tenth of the coil's only at ~250 kOhm a unit (model: Y = 1/(1/(jwC1) + R/(1 + jwRC_A)),
C1 = 9.8 fF). rppd at 260 Ohm/sq needs ~1000 squares for that, which does not fit 7 x 7 um.

## 2. Diode bias drifts
**Symptom.** A diode-connected PMOS per plate behind a PMOS enable: off Q 13,000 at the DC point,
but in the oscillator f crept up by ~230 ppm over 30 ns and was still moving (dco bench, CB = 64).

**Cause.** The diode is a peak rectifier: its current falls off exponentially as the plate
charges, so the plate's trough approached its final level only logarithmically in time. The
plates' junction C, and with it f, followed. The band search and the bench's 10 ppm measurements
need a bias defined at DC.

## 3. Shared bias breaks the binary weights
**Symptom.** One rppd per bit and side from a per-bit inverter, the units of a bit sharing their
plate nets: bits 0-2 gave 1.9-2.8 fF a unit against 3.34 fF for bit 6 (bank .ac, schematic, tt).

**Cause.** The bias resistors' own capacitance loads the small bits' plates far more per unit
than the large bits'. **Fix.** Every unit carries its own bias devices, so all 127 are identical.

## 4. Plates above VDD overstress the switch (design review L2)
**Symptom.** Off units held A and B at VDD through long PMOS pull-ups (0.15/4 um, gate CB). The
tank swing, coupled through 9.8 fF against ~2 fF at the plate, lifted them ~0.42 V above VDD
each cycle: 1.6 to 1.7 V from gate to drain on the sg13_lv switch, against the kit's process
specification (SG13G2 Process Specification, section 2.1: VGS at most 1.65 V at 125 C for the
thin-oxide devices), and the pull-up's drain junction forward-biased ~0.4 V every cycle, a loss
and an injection into the n-well.

**Cause.** A plate biased at a rail swings half of its excursion outside the rails. Most
switched-capacitor DCO banks bias the off plates at VDD; at 1.2 V the thin-oxide device has no
room for the swing on top.

**Fix.** Off plates at mid-supply: each plate goes to VM = VDD/2 through a transmission gate
(NMOS 0.15/6 um, gate CBN; PMOS 0.15/1.5 um, gate CB), CBN from a minimum inverter in the unit.
The plate swings ~0.3 V each side of VM, inside the rails; the switch's gate sits at 0 V, so it
stays off (Vgs <= -0.3 V). VM came from one rhigh divider (2 x ~30 kOhm, 20 uA) with ~0.9 pF of
MOS decoupling, shared by the bank at its driver edge, outside the unit cells (since the
127-cell bank: 2 x ~7.1 kOhm of rhigh and 1 pF of cap_cmim, ip/dco_cbank.sp, design review N27).
Why a transmission gate: a PMOS alone (gate CB, from VM) rectifies the swing, because the plate
becomes its source when it rises above VM. The plate's mean sank from 0.60 V to 0.50 V within
4 ns and to 0.38 V by 30-40 ns, still moving (unit cell, sines of 0.48 V at 3 GHz on TP and TN,
schematic, tt). With the NMOS beside it, each device returns what the other rectifies: the mean
stays at 0.59 V from 2 ns to 40 ns.
Sizes: the gate's conductance must stay far below w C_A for the off Q, and its channel is what
the plate sees as extra capacitance, so L trades off Q against off C (unit cell .ac at 3 GHz, tt):

| NMOS / PMOS (W/L, um) | off Q | off C (fF diff) |
|---|---|---|
| 0.15/2 and 0.15/0.5 | 7.9 | 1.39 |
| 0.15/4 and 0.15/1 | 22 | 1.76 |
| 0.15/5 and 0.15/1 | 30 | 1.89 |
| 0.15/6 and 0.15/1.5 (chosen) | 46 | 2.05 |
| 0.15/8 and 0.15/1.5 | 67 | 2.26 |

The chosen one keeps the off units' loss where the VDD pull-ups had it (~0.9 uS a unit) and fits
the 7 um cell. The off C grew from ~1.5 to ~2.05 fF diff a unit, which lowered the LSB from ~2.9
to ~2.5 fF and moved the range down; the fixed capacitance (dco_cbank_fix) went from 4 x 43 fF
to 4 x 35.3 fF to re-centre it. The bank has 57 PSP devices in simulation (28 before): eight a
bit (switch, pull-down, two transmission gates, inverter) and the decoupling device.

Results (dco bench, schematic; `signoff sim signoff/pll.toml dco --corner CORNER`):

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| fmin_ghz | 2.846 | 2.834 | 2.845 | <= 2.93 |
| fmax_ghz | 3.197 | 3.253 | 3.133 | >= 3.07 |
| overlap_codes | 17.9 | 13.0 | 22.2 | >= 4 (design target 10) |
| lsb_mhz | 2.71 | 3.26 | 2.22 | |
| unit_q (on) | 58.7 | 31.8 | 94.5 | >= 30 |
| unit_q_off | 48.9 | 79.7 | 30.3 | |
| bank_stress_v | 1.240 | 1.186 | 1.304 | <= 1.32 |
| junction_fwd_v | 0.038 | 0.032 | 0.043 | <= 0.3 |
| startup_gain | 5.60 | 4.13 | 6.32 | >= 2.5 |
| swing_v | 0.990 | 0.956 | 1.002 | |
| itail_ma | 2.41 | 2.28 | 2.58 | |
| fit_clsb_ff | 2.46 | 2.90 | 2.07 | |

startup_gain is the least of the range's two ends; the CB 127 FT 32 end binds at every corner
(tt 6.45 / 5.60, slow 5.79 / 4.13, fast 6.97 / 6.32 at CB 0 FT 0 / CB 127 FT 32). It replaces a
hand estimate of about 6 at tt from the core's sizes.
Before the fix the same bench gave fmin 2.821 / 2.806 / 2.822 GHz, fmax 3.228 / 3.285 / 3.166 GHz
and overlap 16.0 / 10.7 / 20.1 codes (tt / slow / fast). At every corner bank_stress_v is VDD
plus junction_fwd_v (1.26 V + 0.043 V at fast): a node of the bank dips ~40 mV below VSS while a
gate sits at VDD, which points at an on unit's plate driven by its switch current; the bench
prints only the maxima, not where they occur. Off, the plates swung between 0.31 V and 0.88 V in
the unit-cell transient above.

**Left open.** A code change that turns many units off pulls their plates from 0 V to VM
through the transmission gates and draws that charge from VM's decoupling. CB stepped from 64 to
63 at 10 ns (64 units off, 63 on; the dco bench's circuit at tt with a PWL on the CB sources, not
a bench of the project): VM fell from 0.589 V to 0.416 V and came back with a time constant of
~70 ns (0.553 V at 120 ns), and f sat ~0.35 MHz (~0.1 band step, ~2 fine codes) under what it
reached with a stiff VM (divider 2 x 7.5 kOhm and 3.5 pF, a second run), VBN within 0.2 mV
throughout. That is well inside the ~0.8 us of the start-up kick on VBN that the band search
already waits for (docs/notes/dco-vbn-kick.md); a stiffer VM costs divider current (80 uA for the
case above). The spur bench, with the bank drivers toggling, is where to look at it again.
