# The loop's detector sat 1.8 ps from its bench: wire loads the bench had and the loop lacked

**Symptom.** With the detector's memory removed (docs/notes/pfd-memory.md), the tt loop's
in-loop flip points were +1.08 ps after EARLY and +1.14 ps after LATE (`signoff sim
signoff/pll.toml loop --corner tt --samples 0`, schematic, the loop bench's own reading from the
saved detector nodes), where the pfd bench gave +2.87 and +2.92 ps with nominal tt models
(`signoff sim signoff/pll.toml pfd --corner tt --samples 0`): 1.8 ps apart, against the 1 ps
within which the two must agree (design review N6).

**Cause.** The pfd bench carries estimated wire loads around the detector that the loop's level,
ip/levels/pll_analog.sp, did not: 3 fF on each of REF and REFB (refbuf to the detector), 2 fF on
REFB alone (REFB to the capture flip-flops) and 1 fF on each of LATE and EARLY. The 2 fF on REFB
alone slows REFB against REF, which moves the crossing of the detector's data inputs and so its
flip point measured against REF's edge. The same pfd bench with those five capacitors taken out
gave +1.12 ps after EARLY and +1.05 ps after LATE, within 0.1 ps of the loop.

**Fix.** The five wire estimates belong to the level that wires the blocks: pll_analog now carries
them, as the pfd bench does, so the loop and the bench load the detector alike. In the
clean-clone CI run of commit 1716903 (schematic) the tt loop's flip points are +3.05 ps after
LATE and +3.19 ps after EARLY, within 0.32 ps of the bench's +2.92 and +2.87 ps.
