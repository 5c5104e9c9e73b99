# A target in a 4-code overlap (N13): three attempts, still a listed miss

**Symptom.** The logic bench's overlap_min case (the tt law with the fine step scaled so that
bands 65 and 66 overlap by 4 codes; 3.0 GHz at code 30 of band 65 and code 2 of band 66) never
locks: the band walks 66, 65, 66, 65 and the search starts again (model, logic bench).

**Cause, as the traces show it.** Not the clamps alone. The search picks band 66, where the
target sits at code 2. The divider restart leaves FB 1.3 ns late, and pulling it in needs the DCO
faster than the target: at code 2 there are two codes of room (0.19 MHz on this law), about 2,100
cycles of slew with the integral at its clamp, and the pin rule walks after 64. The walk moves the
integral by WIDTH, 13.5 codes, where this law's band step is 28: the new band runs 15.5 codes fast,
the phase swings through 1.5 ns the other way before the integral (Ki 1/16) catches up, and there
the other band's clamp pins it. The width learn before LOCK never runs: no qualification comes.

**Tried.**
1. Clamps [1, 31] in every gear (the proportional step cut short near the ends in acquisition):
   overlap_min walks as before; and the slow law's cold-start sweep left 16 of 136 starts
   unlocked (a target between the clamp and clamp + Kp neither qualifies nor walks). Reverted.
2. A drift step only where it lands inside the re-arm window [6, 26], so a small overlap does
   not step back and forth once locked (kept); no effect on the cold start.
3. The pin count kept within a code of the clamp in acquisition (kept, for attempt 1's trap and
   the width learn): overlap_min as before.

**What would mend it.** A restart that leaves the phase near zero (FB's first rise two CK2
periods earlier: the /15's preset), so that no slew needs the room a band edge lacks, and a
width near the DCO's own before the first walk. Both are beyond the logic; the case stays a
listed miss (tests/cases/model/misses, signoff/pending, design review N13).
