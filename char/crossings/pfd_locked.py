#!/usr/bin/env python3
"""The pfd bench at a crossing with the per-corner constants of the locked corner of the same
process: benches/pfd.py keys its tank swing, capture setup time, FB's first edge and bisection
centre by the corner's name (tt, slow, fast) and stops on any other name. This runs it with
SIGNOFF_CORNER set to that corner (ss -> slow, ff -> fast, tt -> tt); the models, temperature,
supply and cells stay the crossing's, as the sign-off tool gives them. A stand-in, not the bench
as it is: the setup time and the tank's swing are the locked corner's, not the crossing's."""
import os
import sys

LOCKED = {"ss": "slow", "ff": "fast", "tt": "tt"}
proc = os.environ.get("SIGNOFF_PROCESS", "")
if proc not in LOCKED:
    print(f"pfd_locked: no locked corner for process {proc!r}", file=sys.stderr)
    sys.exit(1)
print(f"# pfd_locked: {os.environ.get('SIGNOFF_CORNER')} run with the constants of {LOCKED[proc]}")
sys.stdout.flush()
os.environ["SIGNOFF_CORNER"] = LOCKED[proc]
os.execvp(sys.executable, [sys.executable, "benches/pfd.py"])
