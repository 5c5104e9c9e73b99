# The coarse bank as its 127 cells, and the loop decks started at their steady state

Work of "The coarse bank as its drawn cells, with a bias that settles fast" (design review N21,
N22, N27, N29). Every figure here is schematic.

## The bank as cells (ip/dco_cbank.sp)
- 127 unit cells (dco_cbank_unit: two cap_cmim and one NMOS switch, one PSP device a cell) as an
  instance tree on two plate lines a bit (Ak, Bk); each bit's pull-down, two transmission gates
  and CB inverter once at its group's end (dco_cbank_bias, m = 2^k of the unit's sizes, so each
  plate sees the unit's bias: N29); 16 dummy cells of two cap_cmim with every plate at VSS and no
  switch; VM from 2 x 7.1 kOhm rhigh (85 uA, 0.1 mW) and 1 pF of cap_cmim.
- Plate lines as wire load: 0.4 fF a unit and a 2 um stub to the bias (0.16 fF a bit). A first
  version with a 10 um stub (0.8 fF a bit) lost 8.5 % of bit 0's step and took slow's MSB overlap
  from 13.2 to 9.3 codes: bits 0 to 5 together carried 4.2 fF more plate capacitance than bit 6's
  units. With the bias devices beside each group the excess is ~1 fF.

The dco bench (`signoff sim signoff/pll.toml dco --corner tt,slow,fast`), the 127-cell bank and
the merged bank (commit abb7f22) run side by side on the same machine:

| figure | merged, 65 steps a cycle | 127 cells, 65 steps a cycle | 127 cells, 50 steps a cycle |
|---|---|---|---|
| fmin_ghz tt / slow / fast | 2.841 / 2.830 / 2.845 | 2.841 / 2.830 / 2.845 | 2.840 / 2.829 / 2.844 |
| fmax_ghz | 3.190 / 3.263 / 3.136 | 3.179 / 3.249 / 3.126 | 3.178 / 3.248 / 3.125 |
| overlap_codes | 17.9 / 13.2 / 22.4 | 17.6 / 12.8 / 22.1 | 17.6 / 12.8 / 22.1 |
| lsb_mhz | 2.70 / 3.37 / 2.23 | 2.62 / 3.26 / 2.16 | 2.62 / 3.26 / 2.16 |
| unit_q on / off at tt | 58.7 / 48.9 | 57.7 / 52.8 | 57.7 / 52.8 |
| CPU of the three corners (s) | 585 and 595 | 828 (1.41 times) | 695 (1.17 times) |

The 127 switches cost 1.41 times the merged bank's CPU at 65 steps a 3 GHz cycle (5 ps), over the
1.3 allowed. The bench now takes 50 steps a cycle (6.6 ps), known-here's rule for frequency and
the loop decks' step: at tt that moved fmax by -1.4 MHz, fmin by -1.2 MHz and the overlap by
+0.02 codes, for 0.80 of the CPU. Every bank row is met at every corner.

## The loop decks' start drift (N21, N27)
With the fit's window (16 to 28 ns) as presets for VM and the plates, the held-code runs drifted
-4.5 / -6.9 / -2.6 MHz/us at tt / slow / fast (loop bench). Three causes, each measured:

1. The tank was preset at its peak (TP - TN = the swing). The operating point treats the coil as
   a short, so the run starts with (TP - TN) / Rs = 0.3 A in it, ten times the steady peak: the
   first cycle swung to -2.9 V and kicked the plates, VM (down 40 mV) and VBN. The decks now
   start the tank at the phase psi = atan(w Ls / Rs) = 85.06 deg past its peak, where the
   operating point's coil current is the oscillation's (pllsim.coil_phase).
2. The plates' steady state is not the fit's window: they settle through their transmission gates
   with ~15 to 17 ns, VM with them, and the fit's window still sees them 7 to 12 mV high (the dco
   level with VBN held, 150 ns). One off unit with its bias, driven by the fit's swing for 400 ns
   (pllsim.bank_steady, ~10 s of CPU), gives the steady plates at the decks' starting phase; VM
   rests at its DC point (the plates carry no DC).
3. Started there, the first cycle still moves VM by ~3 mV and the plates by 3 to 5 mV (the CB
   inverter's output and the CB lines start without their ripple), and each bit's plates settle
   to values that differ by up to ~2 mV with its CB line's ripple. The pre-runs, started without
   a correction, give for VM and each off bit's plates the settled value and the deviation at the
   start (three windows, one exponential: pllsim.bank_kick); the later decks preset them less it.
   In the dco level with VBN held this left -0.12 MHz/us at tt.

VBN: its slope after the kick, not its offset from V(IREF), sets its drift (a held-code run
0.12 mV above V(IREF) still fell 1.9 mV/us). Both forms find the VBN preset at which VBN's own
slope is zero from two pre-runs side by side (loop.vbn_preruns; the two-run form's are now 45 ns);
Waves.mean is now a time average, as a mean of the samples leaned on the tank's edges.

Why not a bias that settles within a ~20 ns lead-in: the plate's settling and its off Q are one
trade, Q_off ~ w tau C_p / C_m; the ~4 ns that a 20 ns lead-in needs would put the off Q near 13
at tt against the architecture's 30 (gates three times stronger measured 7.9 against 46).

Held-code drift at fixed codes, 20 to 45 ns (loop.start_drift_khz_us, project row within
+-300 kHz/us), `LOOP_FORM=two-run signoff sim signoff/pll.toml loop --corner tt,slow,fast`:

| presets | tt | slow | fast |
|---|---|---|---|
| the fit's window, VBN from two pre-runs | -4,465 (whole loop) | -6,850 | -2,637 |
| bank_steady, tank at psi, kick from the unit's means | -274 | +290 | -391 |
| bank_steady, tank at psi, kick and settled values by bit (now) | +53 | -12 | -218 |

## The recovery after a band step (N15, N29)
`make model-cases`, dco_cbrec (CB 64 to 63): A -0.96 / -3.09 / -0.20 MHz, tau 42.6 / 30.0 /
59.1 ns, against -1.02 / -2.80 / -0.53 MHz and 187 / 98 / 164 ns on the merged bank. VM sags
133 to 151 mV after the step (64 units' plates charged from it) and recovers with 16 to 19 ns.
