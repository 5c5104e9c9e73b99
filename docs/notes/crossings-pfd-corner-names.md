# pfd bench: it stops at any corner other than tt, slow, fast

Symptom: at every crossing the pfd bench (benches/pfd.py) exits with `KeyError: '<crossing>'`
after about 1 s, before its first simulation.

Cause: the bench keys five constants by the corner's name, read from SIGNOFF_CORNER: the tank's
swing and common mode (TANK), the capture flip-flops' setup time from the kit's Liberty
(SETUP_NS), FB's first edge in the prime run (FB_FIRST_NS), and the first bisection's centre and
range (CENTRE_PS, RANGE_STEPS). Only tt, slow and fast are there, and the bench has no other way to
run its nominal sample at another corner.

Stand-in: char/crossings/pfd_locked.py runs the same bench with SIGNOFF_CORNER set to the locked
corner of the crossing's process (ss -> slow, ff -> fast), the models, supply and temperature
staying the crossing's. Its rows hold at all four crossings (docs/crossings.md, bench
pfd_locked), but two of its inputs are the locked corner's: the setup time (slow's 0.188 ns and
fast's 0.074 ns, against a crossing's own) and the tank's swing (0.96 / 1.01 V against the dco
bench's swing_v at the crossing, 0.86 to 1.03 V). The decision margin is more than 3.9 ns at
every crossing, so the setup time does not decide it; how far the flip points move with the
swing was not checked.

Fix: not made (benches/*.py are outside the crossings' task): the constants would come from the
corner's figures (the dco bench's swing, the Liberty nearest the corner's supply and
temperature), or fall back to the locked corner of the same process when the name is unknown.
