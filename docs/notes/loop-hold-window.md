# The hold window lay on the loop's return from its overshoot (design review N2)

**Symptom.** The tt loop bench released FB 32 ps late in the acquisition gear: the phase crossed
zero after 17 cycles, overshot to -16.2 ps, stayed there about 12 cycles and was back at zero
about 71 cycles after release. The hold window was the run's last 40 cycles (35 to 74), so it
lay on that return, and its largest error, 16.2 ps, was 81 % of the 20 ps limit (clean-clone CI
run of commit d6139ad, schematic). The behavioural loop from the same start holds within ~3 ps.

**Cause.** Two things.
- The detector remembered its last decision: every EARLY decision was a stalled StrongARM held
  by its NAND latch (design review N1), so after LATE it turned only 9 to 10 ps early. The loop
  overshot by that much and left it slowly.
- The bench fixed its hold window as the run's last 40 cycles, the run's length sized from the
  slew alone; nothing checked that the loop had settled before it.

**Fix.**
- Detector: an always-on device between the input pair's drains and buffered outputs into a NOR
  latch (ip/bbpd_sa.sp, docs/notes/pfd-memory.md).
- Bench (benches/loop.py, benches/pllsim.py): the start is 18 ps late, several times the
  limit cycle of a memoryless detector; the run's length is fixed before the run at the slew's
  estimate and half as long again, plus the 40-cycle hold window (61 cycles at tt; 68 at twice
  the slew took over 1,800 s of CPU in a run that settled after 14); settling is read from the
  waveform (the first cycle from which the phase stays inside the envelope of the run's last 20
  cycles, widened by two proportional steps, when that tail is steady) and the hold window
  starts there. A window that does not fit prints hold_after_settle below 40 and no
  hold_err_ps.
- The bench reads the in-loop flip points (design review N6), the decision's latency and the
  StrongARM's own outputs from the saved detector nodes and the fine count.

The rule was checked against a discrete model of the loop (Kp 2, Ki 1/16, 0.65 ps a code a
cycle, 1.5 cycles of latency, threshold -3.7 ps, 68 cycles from 15 to 19 ps, 200 starts a case):
with one step of widening and a one-step steadiness test it called 14 to 65 % of the runs
unsettled or settled too late for the window, though their phase had settled after 10 to 12
cycles; with two steps, at most 3.5 % with no ramp or one of 0.025 code a cycle and decision
noise up to 0.7 ps rms, and 12 to 22 % at 0.04 code a cycle, near the integral's 1/16.

**Result** (`signoff sim signoff/pll.toml loop --corner tt --samples 0`, schematic, commit
0ef80c9, 61 cycles): from 17.1 ps the phase crossed zero after 15 cycles, went to -0.8 ps and
held a limit cycle between -0.8 and +5.1 ps; settle_cycles 9 (the envelope, -2.5 to +7.6 ps,
takes in the slew's last cycles), hold window cycles 9 to 48, hold_err_ps 7.08 (at its first
cycle), /1 +8.7 ppm, power 7.88 mW; no stalled decision; in-loop flip points +1.14 ps after LATE
and +1.08 ps after EARLY (hysteresis -0.07 ps); latency 1.50 cycles. The behavioural loop
(`make behav`) settles from 17 ps in 8 cycles and holds within 5.2 ps by the same rule.
