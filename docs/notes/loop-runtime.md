# The transistor loop ran at hours a microsecond

Symptom: the first whole-loop pre-run (15 ns, logic in reset) had not finished after more than
10 minutes of CPU (a design run, not kept); the closed loop needs about
1.25 us, so it would have taken many hours.

Cause: device count, not the time step. The run took ordinary steps (about 4.4 ps each, 457 steps
for 2 ns of the dco alone: a design run, not kept), but every step evaluated about 900 PSP
devices. A PSP device costs about 24 us a step here (100 switches alone: 0.83 s for 343 steps in a design
run not kept), while cap_cmim, rppd and plain R/C elements cost little
(0.22 s for 100 cap_cmim). The coarse bank alone held 635 PSP devices: 127 unit cells of five
devices each (switch, pull-down, two pull-ups), instanced one by one because ngspice's m= on an X
instance does not multiply a subcircuit (a design run, not kept). Coil and core with the coarse bank: 7.5 s for 2 ns; coil and core alone:
0.44 s (a design run, not kept).

Fix:
- Coarse bank: the 2^k cells of a bit see the same voltages, so their bottom plates are tied in
  simulation and the bit is 2^k unit capacitor pairs plus one set of switch and bias devices with
  the kit's device multiplier m = 2^k (ip/dco_cbank.sp). Checked exact: bit 2 merged against four
  separate cells, .ac at 3 GHz, admittance ratio 1.0000000 with the bit on and off (a design run, not kept). 635 PSP devices become 28.
- Fine bank: each unit's local inverter became its kit-cell driver (sg13g2_inv_1 in pll_analog in
  place of an sg13g2_buf_1), so a unit is its two MOS capacitors and its port is their active-low
  drive (ip/dco_fbank.sp). 64 PSP devices fewer, and the same capacitor devices.

Second cause, after the banks were merged: the pre-run still took 171 s for 15 ns (a design run, not kept), with a median step of 1.6 ps against the 6 ps ceiling. A deck with
XSPICE A devices (the logic's d_cosim and its bridges) has its trtol forced to 1 by ngspice
("Reducing trtol to 1 for xspice 'A' devices"); `.option trtol` does not override it, the control
variable `xtrtol` does. With `set xtrtol=7` (ngspice's own default trtol) 10 ns took 2,180 steps and
60 s against 6,690 steps and 139 s (a design run, not kept); trtol 20 and 50 without
xtrtol changed nothing (design runs, not kept).

Third: per 10 ns at xtrtol 7, leaving one block out showed the fine bank costing 28 s of 57 s
(design runs, not kept), div15_tspc 18 s and outbuf with its loads 16 s. The fine bank's MOS capacitors
were the kit's RF variant (rfmode=1); the plain device runs the 10 ns in 31.5 s (design runs, not kept). The
RF variant also carries about 0.12 fF more extrinsic capacitance a device (+8 MHz at tt over the
64 devices), so the plain device with the file's estimated wire loads stands, as in every block.
Maximum step 8 ps in place of 6 ps saved nothing and moved the DCO by 2.3 MHz of trapezoidal
frequency warping (design runs, not kept); reltol 2e-3 saved nothing (design runs, not kept).

## Shorter, and a VBN preset that failed (review findings L1, L3)

The closed loop now runs as long as the acquisition gear's slew needs to remove the start error,
plus the 40-cycle hold window: 77 cycles at tt from 40 ps (it was 120 from 50 ps), after one
pre-run of 6 reference cycles whose fine preset, where it leaves the bank's middle, moves the band
by the fit's LSB without a second pre-run.

Tried with it: VBN preset below V(IREF) by the kick that the dco fit measures (+1.27 mV at tt),
so that VBN's mean would sit at V(IREF) from the start. In `signoff sim signoff/pll.toml loop
--corner tt` (schematic, a design run on a machine shared with other runs: loop_wall_s 3816) VBN
dipped by ~25 mV in the first 5 ns, then sat 0.8 mV above V(IREF) and kept rising; the DCO fell
by 4.7 MHz a microsecond at fixed codes, and the closed loop lost lock (/1 -194 ppm over the hold
window, 126 ps of phase error). The preset is taken out; the fit still measures VBN against
V(IREF) and the pre-run prints the drift and VBN's offset. The shortened loop without the preset
was not run to its end by hand: its figures come from CI.

## VBN's start: what drifts, and the preset from two pre-runs (review finding L1)

What the pre-runs show (`signoff sim signoff/pll.toml loop --corner tt`, schematic, 5 ns windows
of VBN and of the DCO frequency at fixed codes):
- in the first 5 ns VBN dips by ~25 mV (the tank and tail settle), then sits ~1.9 mV above its DC
  point (the kick through the tail's gate charge) and creeps on through the bias filter
  (~1.4 us);
- the DCO moves about -2.2 MHz a mV of VBN's preset, and past 20 ns its drift at fixed codes
  follows the preset: about -2 MHz/us with VBN at its DC point, +1 MHz/us with VBN preset 0.97 mV
  above it, +2 MHz/us at 1.41 mV above;
- the acquisition gear's integral follows at most 1/16 code a cycle, about 1.2 MHz/us: a drift
  near that leaves the loop chasing it with the proportional path.

Tried first: the preset interpolated to zero drift from 10 ns windows starting at 10 ns. Those
windows hold the start's settling (the first is ~0.1 MHz high), so the interpolation put VBN
1.41 mV above its DC point, where the DCO rose by about 2 MHz/us; the closed loop (77 cycles from
37 ps) crossed zero phase after 17 cycles and then ran away at about -1.2 ps a cycle, /1 +123 ppm
over the hold window (loop_wall_s 1621, run of this change, schematic). Taken back.

Also tried: the kick and creep in the dco level alone (bias_mirror, dco, div2_cml, outbuf; 60 ns,
0.67 s of CPU a ns against the whole loop's 1.45). It gave a zero-drift preset 0.43 mV away from
the whole loop's, so it can't stand in for it.

Fix: two whole-loop pre-runs of 4 reference cycles, A with VBN at its DC point and B preset half
A's kick above it, the drift read from 20 ns on in 5 ns windows; the preset for no drift is
interpolated between them, and a third pre-run with that preset gives the frequency, the FB edges
and the drift printed (dco_drift_khz_us, and dco_drift_unpreset_khz_us from A). The logic is
released on the pre-run's first FB edge past 25 ns (it was the last one of a 65 ns pre-run), so
the closed loop no longer runs some 40 ns at fixed codes first.

Result (`signoff sim signoff/pll.toml loop --corner tt`, schematic, run of this change): pre-run
A drifted -1.54 MHz/us with VBN at its DC point, B +1.10 MHz/us with VBN 0.97 mV above it; the
preset +0.565 mV left +0.60 MHz/us in the third pre-run (+0.46 MHz over the closed loop's
772 ns, 2.4 fine codes), within what the integral follows. The closed loop started 38.1 ps late,
crossed zero after 21 cycles, overshot to -15.9 ps and came back to its limit cycle (-12.4 to
+0.5 ps) about 58 cycles after release; over the hold window (cycles 38 to 77) /1 was -22.7 ppm
and the largest error 14.0 ps, taken while the phase was still coming back from the overshoot.
Power 7.75 mW; loop_wall_s 1557 (26 min) on a machine running two other benches at the time.
Settling in full plus the 40-cycle hold window would need about 100 cycles, over 30 minutes: at
tt too, the two-run form (signoff/pending, pll:spec:lock) is what serves in full.

## Over 30 minutes once: the loop shortened again (review finding L3)

Symptom: the same loop bench took 26.3 min in the clean-clone CI run of commit 21f43d9 and
30.1 min in that of commit 950a3a6 (no change to the loop between them; the machine ran every
bench 14 to 19 % slower).

Fix: pre-runs A and B run side by side (one ngspice thread each); B's preset no longer waits
for A's kick but sits 1 mV above the dco fit's mean V(IREF); the start error is 35 ps (74
cycles, it was 40 ps and 77). In the CI run of commit 375f917 (schematic) the loop took 28.0 min
on the slower machine: A -1.54 MHz/us, B (+1.14 mV) +0.65 MHz/us, preset +0.80 mV, third pre-run
+0.59 MHz/us; from 32.4 ps the phase crossed zero after 17 cycles, overshot to -16.6 ps and was
back at zero after 66; hold_err_ps 16.0 (-8.1 ppm), power 7.75 mW. The logic was meant to be
released past 12 ns, but FB's second edge comes at ~16.9 ns, so the first past 17 ns is the
third and the release stayed at 29.4 ns as before.

## Still near 30 minutes: the set-up runs side by side, KLU

Symptom: the clean-clone CI run of commit eb43cd5 had the loop bench at 30.9 min (loop_wall_s
1856), the same benches as the 28.0 min of commit 375f917. About 6.5 minutes of it came before
the closed loop started: the dco fit's six transients one after another (~2 min), pre-runs A
and B (~1.5 min), then the third pre-run alone (~1.5 min), whose frequency and FB edges the
closed loop waits for.

Fix:
- The dco fit runs each of its code settings as an ngspice run of its own, side by side (four,
  then two in the predicted band): 45 s in all.
- The preset's DCO frequency and FB edges are interpolated between pre-runs A and B, like the
  preset itself; the third pre-run runs beside the closed loop and its log line gives its
  measured frequency and FB edge against the interpolation (+17.7 kHz and -0.04 ps in the run
  below; a 45 ns check of A, B and the third pre-run agreed within 0.12 ps on every FB edge).
- The loop decks use KLU. On a 45 ns pre-run against Sparse: FB's edges within 0.02 ps, the
  DCO's frequency within 1 kHz, 11 % less CPU. With KLU, gmin stepping meets a singular matrix at
  a device's noise node before it recovers (the bench stops on that line), so gmin stepping is
  off (`gminsteps=0`) and source stepping finds the operating point, as it did with Sparse.
- Tried and not taken: a larger step ceiling. The trapezoidal rule slows the tank by about
  (w h)^2/12: 10 ps and 15 ps for the 6 ps ceiling cut the CPU by 30 % and 41 % but moved the
  DCO by -5.0 and -13.1 MHz, FB's fourth edge by 63 and 163 ps, and the drift read from the
  windows by +10.5 and +3.5 MHz/us (numerical, not the circuit's).

Result (`signoff sim signoff/pll.toml loop --corner tt --samples 0`, schematic, run of this
change, machine otherwise idle): the closed loop started 2.1 min in (was ~6.5); loop_wall_s 1305
(21.8 min, 1540 s of CPU). Pre-run A -1.67 MHz/us, B (+1.14 mV) +0.65 MHz/us, preset +0.82 mV,
third pre-run +0.42 MHz/us; start 32.2 ps; hold_err_ps 16.17 (-34.5 ppm), power 7.75 mW.
In the clean-clone CI run of commit d6139ad (schematic, the same figures) the loop bench took
26.0 min (loop_wall_s 1561, 1811 s of CPU), the closed loop at about 1.8 s a simulated ns
against 1.53 on the idle machine; it started 2.9 min in, the other benches still running.
