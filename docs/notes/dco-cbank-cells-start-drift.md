# The coarse bank as its 127 cells, and the loop decks' start drift: first measurements (not landed)

Work towards "The coarse bank as its drawn cells, with a bias that settles fast". It is kept on
the branch `bank-cells` (commit 7eebce3), not on main: its loop and model benches were not run
before the session ended. This note records what was measured.

## The bank as cells (branch bank-cells, ip/dco_cbank.sp)
- 127 unit cells (two cap_cmim and one NMOS switch, one PSP device a cell) as an instance tree
  on per-bit plate lines Ak, Bk; each bit's pull-down, two transmission gates and CB inverter once
  (dco_cbank_bias, m = 2^k of the unit's sizes) at its group's end; 16 dummy cells of two
  cap_cmim with every plate at VSS and no switch; VM from 2 x 7.1 kOhm rhigh (85 uA, 0.1 mW) and
  1 pF of cap_cmim.
- Plate lines as wire load: 0.4 fF a unit plus a stub. With a 10 um stub to the bias devices
  (0.8 fF a bit) bit 0's unit step fell 8.5 % and slow's MSB overlap fell from 13.2 to 9.3 codes
  (bits 0 to 5 carry 4.2 fF more plate capacitance than bit 6's units, ~0.26 LSB at the MSB
  step). With the bias devices beside each group (a 2 um stub, 0.16 fF) the excess is ~1 fF.

The dco bench, schematic, `signoff sim signoff/pll.toml dco --corner tt,slow,fast`, the
10 um-stub version against main (commit 9fb4ea4's bank) on the same machine:

| figure | main tt / slow / fast | 127 cells tt / slow / fast |
|---|---|---|
| fmin_ghz | 2.841 / 2.830 / 2.845 | 2.841 / 2.830 / 2.845 |
| fmax_ghz | 3.190 / 3.263 / 3.136 | 3.178 / 3.248 / 3.125 |
| overlap_codes | 17.9 / 13.2 / 22.4 | 14.9 / 9.3 / 20.1 |
| bank_stress_v | 1.239 / 1.185 / 1.290 | 1.238 / 1.183 / 1.289 |
| junction_fwd_v | 0.029 / 0.026 / 0.030 | 0.027 / 0.024 / 0.029 |
| CPU of the three corners (s) | 701 | 914 (1.30 times) |

The 2 um-stub version was not run through the dco bench.

## The start drift (N21): what the held-code runs show
Runs: a held-code pll_top run of 65 ns at tt at the two-run form's preset (scratch script on the
bench's own functions, not kept), 5 ns windows:
- Main's bank: the DCO drifts +2.6 to +4.0 MHz/us from 15 to 45 ns; the 127-cell bank with the
  stiff VM +1.9 to +3.4 MHz/us; transmission gates three times stronger (NMOS 0.15/2, PMOS
  0.15/0.5 um) +4.5 to +5.0 MHz/us.
- In every one VBN falls 1.9 mV/us (-2.86 MHz a mV: about +5.4 MHz/us) although VBN - V(IREF)
  is only +0.12 mV: VBN's slope after the start is the kick's decay, not its offset from
  V(IREF). The two-run form's preset (V(IREF) less the dco fit's kick) therefore leaves VBN
  moving; the whole loop's two pre-runs, which find the preset at which VBN's slope is zero, are
  what the two-run form needs too (done on the branch: vbn_preruns in benches/loop.py).
- The bank's own part is the other sign: the off plates start ~7 to 12 mV above their mean in
  oscillation and settle through their transmission gates with a time constant of ~25 ns (near
  VM both gate devices sit at |Vgs| = VDD/2, close to threshold); VM follows them. The stiff VM
  settles with them, not faster. Stronger gates cost off Q (0.15/2 and 0.15/0.5 um: 7.9
  against 46 at tt, docs/notes/dco-cbank-offbias.md), so the branch presets VM and the off
  plates at the means that the dco fit measures over 16 to 28 ns instead of VM's DC point.

## Next
Run the branch's loop bench at every corner (start_drift_khz_us, a new project row within
+-300 kHz/us), the model bench (its dco_cbrec fit assumes a recovery of ~100 ns; with the stiff
VM it may not fit), `make model-cases` and the logic bench's MSB drift case, then
`make loop-whole` at slow against the model.
