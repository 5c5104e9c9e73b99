# pfd bench: samples void at fast

Symptom: in the clean-clone CI run of commit caa86db (signoff run, schematic, 30 mismatch
samples a corner), 13 of the 30 fast samples printed no offset_ps: 12 stopped on "measure m_tdec
trig(TARG): out of interval" (then "RHS m_tdec invalid", which voids the run), one (sample 16)
on the bisection's own measures m_lv, m_ev, m_tck, m_tref. All 30 at tt and at slow, and the 17
others at fast, finished, with the offset within 15 ps at 3 sigma.

Cause (read from the logs, not yet simulated further): the decision-time run measures LATE's
rising edge after FB's first edge past 3 ns, assuming the latch starts in its EARLY state; in the
failing samples LATE is already high when that edge comes, so no rising edge follows. The one
bisection failure lost FB's second edge inside 3..17.5 ns.

Fix (next issue): measure the decision time on whichever output changes state, from a state the
bench sets before the measured edge, and keep each measure that a sample may miss out of the
lines that other figures use (or list it in the bench's may_fail). Until then the row
pfd_offset stands on the pending list.
