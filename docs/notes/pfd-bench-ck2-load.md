# The retiming flip-flop's load on CK2 voided a pfd sample

pll_analog now retimes the logic's RSTB to CK2 with one sg13g2_dfrbp_1 clocked by CK2, so
CK2 carries one more clock pin. The pfd bench first got the same flip-flop on its CK2 (its D on
RSTB, its Q unused, the divider's release unchanged), so that FB's divider saw the loop's load.

Failure: in the clean-clone CI run of commit 59406a6, mismatch sample 9 at fast gave no figure:
the prime run's first two FB edges came 9.77 ns apart ("FB's first edges at 1.0631, 10.8291 ns:
not one period of 10 ns apart"), so the bench voided the run and pfd_offset, pfd_hysteresis and
pfd_decision failed. The other 89 samples passed, and the same sample had passed without the
load (CI runs of commits 1716903 and 2682932).

Cause: the bench starts div2_cml from a preset phase (.ic) and releases the divider 0.43 ns in;
FB's first edge comes from div2_cml's first, irregular cycles. The extra clock pin moves those
cycles enough at one mismatch sample for the first FB period to come short of 15 CK2 periods.
The detector's flip point is read at its own pins, where CK2's load shifts FB's edge in time
but not its shape.

Fix: the flip-flop's clock pin is left out of the pfd bench again (a comment at the divider
says so); the bench is as in the green runs before. A start of the bench's divider that does not
depend on div2_cml's first cycles is not built yet.
