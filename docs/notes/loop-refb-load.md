# The loop deck's REFB carried no clock load, and the in-loop flip point sat 6 ps from the bench's

**Symptom.** With the detector's memory removed, the tt loop (`signoff sim signoff/pll.toml loop
--corner tt --samples 0`, schematic, detector tail 0.7 um) turned its decisions at -3.69 ps after
LATE and -3.42 ps after EARLY (FB - REF at the detector's pins), a static phase offset of about
-3.6 ps, where the pfd bench put the flip points near +0.3 ps for the same circuit and near
+2.9 ps for the 0.8 um tail (design review finding N6: they must agree within 1 ps).

**Cause.** refbuf aligns REF's and REFB's crossings for REFB's real load: the two capture
flip-flops and the logic's clock tree (one sg13g2_buf_4), whose replica it carries on REF. The
loop deck's logic is d_cosim, whose clock input loads REFB with nothing, so REFB fell earlier
than REF rose and the StrongARM's DI/DBI crossing came early: FB could come ~3.6 ps early and
still read LATE. The pfd bench has the buf_4 (and 20 fF behind it).

**Fix (benches/pllsim.py, loop_deck).** The logic's clock tree on REFB: one sg13g2_buf_4 with
20 fF behind it, as in the pfd bench.

**Result** (same command, commit 0ef80c9, tail 0.8 um): flip points +1.14 ps after LATE
(bracket +1.06..+1.23 ps, 43 decisions) and +1.08 ps after EARLY (+0.91..+1.25 ps, 16
decisions); REFB's 50 % fall lags REF's 50 % rise by 2.2 ps at the detector. The pfd bench's
nominal tt flip points for this circuit are +2.87 and +2.92 ps: 1.8 ps apart, still outside
N6's 1 ps. The rest was the wire estimates around the detector that the pfd bench had and the
loop's level lacked (docs/notes/pfd-loop-wire-loads.md).
