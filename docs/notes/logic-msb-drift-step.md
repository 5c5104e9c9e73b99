# A drift step across the coarse bank's MSB at slow: 23 and 43 ps (temp_ramp_msb_slow)

**Symptom.** The logic bench's temp_ramp_msb cases put 3.0 GHz at band 64's middle, so that the
temperature ramp's first step down (64 -> 63: 64 units off, 63 on) and last step up (63 -> 64)
cross the coarse bank's MSB, its largest recovery transient (design review N15). LOCK holds at
every step on all three laws, but at slow the two MSB steps reach 23.1 and 42.8 ps of phase
error against the lock rows' 20 ps (model, logic bench on tests/cases/model, commit 2afd8b3):

| law | down: 64 -> 63, 63 -> 62, 62 -> 61 | up: 61 -> 62, 62 -> 63, 63 -> 64 |
|---|---|---|
| tt | 13.2, 7.1, 7.6 ps | 7.6, 7.5, 11.4 ps |
| slow | **23.1**, 4.5, 5.1 ps | 5.1, 5.1, **42.8** ps |
| fast | 8.8, 6.1 ps | 6.7 ps (two steps down, one up) |

**Cause.** At slow the MSB step leaves the DCO 2.8 MHz (15.3 fine codes) low for ~100 ns
(dco_cbrec_hz_unit x 64, dco_cbrec_tau_s 97.6 ns: docs/notes/dco-cbank-recovery.md), where the
step gear's proportional step is 3 codes and its integral moves 1/8 code a cycle: for ten
reference cycles the loop is 12 codes short and the phase runs off. On the way down WIDTH is
also the reset 13.5 against the law's 18.0 (the neighbour band can't hold a mid-band target at
slow, so the learn before LOCK goes back without a width); on the way up WIDTH is learned and the
43 ps are the transient's alone.

**Tried.**
1. The step gear's gains (GAIN_STEP, on copies of the bench with the register written after the
   hand start; 9 settings, Kp 3 to 3.98 codes, Ki 1/8 to 1, and with Kp doubled in a scratch copy
   of the RTL, 10 more, Kp up to 8 codes): no setting holds both MSB steps within 20 ps, and the
   larger ones break other drift steps (the proportional ripple). Best: 16.3 / 29.8 ps (Kp 3.98,
   Ki 1/2).
2. A stiffer VM (ip/dco_cbank.sp: decoupling 4 x 0.9 pF, divider 2 x 15 kOhm at 40 uA; the model
   bench rerun at every corner): the recovery's area fell by a third (slow 0.273 -> 0.167 cycles)
   but its first 10 ns grew (A -15.3 -> -20.0 fine codes at slow, -4.5 MHz 6 ns after the edge
   decaying within ~10 ns): the plates' own settling through their transmission gates, not VM,
   sets the start; VM still sagged 87 to 100 mV (the MOS decoupling at VGS ~0.6 V gives well
   under its nominal 3.6 pF). msb_slow 31.0 / 34.0 ps. Reverted.
3. The width learned at a mid-band target (rtl/sequencer.sv: where neither landing is inside the
   clamps the learn steps towards the nearer end all the same, the landing saturated; kept): the
   fast law's mid-band target now learns 9.38 codes (law 9.37) and its MSB step went from 29.0 to
   8.8 ps; at slow the neighbour still can't hold the target (16 - 18.0 codes is off the band).

**Left open.** The transient itself is the bank's: plates that settle faster (transmission gates
of shorter L, at the cost of the off units' Q: docs/notes/dco-cbank-offbias.md's table), or a
linear decoupling (MIM) for VM. The case stays a listed miss (tests/cases/model/misses,
signoff/pending) with the figures above; the model also leaves out the first 5 ns (a further
-0.050 cycles at slow), so the circuit's step is, if anything, worse.
