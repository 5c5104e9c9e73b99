# dco-cbank: bias of the switch nodes in the off state (first cut)

**Symptom 1 (lossy off units).** First unit cell, with minimum NMOS pull-downs and PMOS pull-ups
(gate = CB) on each bottom plate (schematic, .ac at 3 GHz, tt, run /work/runs/dco/units1): the
off unit had Q = 1.6 at 0.80 fF diff. 127 off units would put ~0.8 kOhm diff across the tank,
against the coil's ~415 Ohm. A long pull-up (0.15/4 um, run units2) raised the off Q to 29, but
its channel capacitance sat on the bottom plate: off C rose to 1.31 fF and the LSB fell to 2.7 fF.

**Cause 1.** In the off state each 8 fF cap sees its bottom plate A (~1-1.3 fF to ground) with the
bias element to an AC ground in parallel. A resistance R there is lossy unless R >> 1/(w C_A)
~ 40-50 kOhm. For the 127 units' loss to stay near a tenth of the coil's, R must be ~250 kOhm a
unit (model: Y = 1/(1/(jwC1) + R/(1 + jwRC_A)), C1 = 8 fF). rppd at 260 Ohm/sq needs ~1000
squares for that, and a long PMOS adds its channel capacitance to A. Neither fits 7 x 7 um.

**Symptom 2 (drift).** Second try: a diode-connected PMOS per plate (gate = drain = A) behind a
PMOS enable. The off Q was 13,000 at the DC point (run units3). In the oscillator the frequency then
crept up by ~230 ppm over 30 ns and was still moving (run /work/runs/dco/diag1, CB = 64).

**Cause 2.** The diode is a peak rectifier. Its current falls off exponentially as the plate charges,
so the plate's trough approached its final level only logarithmically in time (0.76 -> 0.81 V over
36 ns). The junction C of the off plates, and with it f, followed. The band search and the bench's
10 ppm measurements both need a DC-defined bias.

**Fix.** The units of one bit share their bottom-plate nets A_k and B_k, joined by a rake on Metal2
(a tree, no loop). One rppd per bit and side ties each net to CBN_k = not CB_k, from one minimum
inverter a bit. With R_k = 80/80/80/40/20/10/5 kOhm for bits 0..6, every R_k 2^k is 80-320 kOhm.
With every unit off the bank puts ~6.6 kOhm diff across the tank (model), and the DC settles
with tau <= 3 ns after a code change (R_k 2^k x 9.5 fF). The unit cell keeps only its two caps and the switch, which also
cuts the bank's MOS count from 762 to 141 and makes the bench faster.

**Left open.** In the off state A and B peak near VDD + ~0.45 V while the switch gate is at 0 V:
a gate-drain stress of ~1.6-1.7 V on a 1.2 V device, as in most switched-capacitor DCO banks biased
to VDD. This has to be judged against the kit's reliability rules before tape-out.
