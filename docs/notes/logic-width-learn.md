# The band step's width: learned before LOCK, and a step gear for each drift step (N18)

**Symptom.** WIDTH reset to 13.5 fine codes (the tt band step) and was learned only at the end
of a drift step's hold-off, so the first drift step moved the integral by 13.5 codes wherever
the band step really was: 18.1 codes on the slow law, 9.4 on the fast one (logic bench, laws
tests/cases/model/*.params). The logic bench's temp_ramp case, run on all three laws for the
first time: the first drift step dropped LOCK with 608 ps of phase error at slow and 680 ps at
fast; tt held 4.0 ps (model, commit d638012).

**Cause.** The integral lands 4.6 (slow) or 4.1 (fast) codes off after the step, about 0.9 MHz,
and the settling gear (Kp 1/2, Ki 1/128) needs ~600 cycles of one-sided decisions to move the
integral that far: the phase runs off by hundreds of ps first.

**Fix, in two parts (rtl/sequencer.sv, rtl/gear_shift.sv, rtl/lock_detect.sv).**
1. The width is learned before LOCK first rises: at the first qualification after a start
   (LOCK held down meanwhile, the gear kept in acquisition), the sequencer steps to the
   neighbour band towards the band's nearer end, waits for the acquisition gear to qualify
   there, takes WIDTH as the difference of the two settled integrals and goes back. It costs
   two more qualifications (~6 us): the model bench's cold-start sweep (17 places x 8 phases)
   locks by 45.0 / 52.3 / 46.2 us at tt / slow / fast, against 39.5 / 46.5 / 38.1 before (limit
   60; `build/model/pll_model tests/cases/model/CORNER.params`, model).
   Learned at the logic bench's hand starts: 12.94 codes at tt (the law's 12.97), 9.19 at fast
   (9.37). It can't be learned where the neighbour band can't hold the target: with a band step
   of 18 codes, a target in the middle six codes of a band is out of both neighbours' clamps
   [3, 29]. The slow hand start (code 16.15) is such a place: the neighbour pins, the learn is
   abandoned and WIDTH stays 13.5.
2. Every drift step starts in a step gear (gear 3; GAIN_STEP, 0xD: Kp 3, Ki 1/8 for 64 cycles,
   then the settling gear for the rest of HOLDOFF), strong enough to absorb a width off by up to
   ~5 codes and the coarse bank's recovery (N15) within the lock rows. Where the learn could not
   run, the first drift step relies on it and learns the width at its hold-off's end, as before.

**Check.** `build/model/logic_bench tests/cases/model`: temp_ramp on every law, each drift step's
largest phase error and LOCK (model, no coarse-bank recovery yet):

| law | down (3 bands) | up | WIDTH learned |
|---|---|---|---|
| tt | 7.6, 8.5 ps | 7.5, 6.2 ps | 12.95 |
| slow | 12.0 (WIDTH unlearned: the step gear), 5.1, 5.7 ps | 4.6, 4.7, 4.8 ps | 17.92 |
| fast | 7.4, 6.8, 6.1 ps | 6.5, 6.4 ps | 9.24 |

LOCK held at every step. The step gear's own limit cycle (Kp 3 codes) is most of the 6 to 8 ps.

**Two traps met on the way.**
- A target that the proportional step alone holds past a clamp (the integral at 29, the
  target at 29.5 to 32) neither qualifies (a clamp cycle is a bad cycle) nor walks (the
  integral leaves the clamp for a cycle at each toggle, so the pin count restarts). The learn's
  neighbour lands there often: the slow sweep left 16, then 32, of 136 cold starts unlocked by
  150 us. Fix: in the acquisition gear a cycle within a code of the clamp keeps the pin count.
- Learning the width on a walk instead was not taken: a walk starts from a pinned integral, so
  the difference of integrals undercounts the width by the distance the target sat past the
  clamp (3 codes in the lol_relock case).
