# Benches ran every corner at 27 C

Symptom: in the sign-off runs of the dco, pfd and buf benches (clean-clone CI runs of commits
caa86db and 60fe92b), every slow and fast run printed "Doing analysis at TEMP = 27" although the
corner is 125 C (slow) or -40 C (fast). The slow and fast figures of those runs were at the
corner's process and supply but at room temperature.

Cause: signoff's header sets the corner's `.temp`, then the deck follows it; each bench kept its
own `.temp 27` line for runs outside sign-off, and ngspice takes the last `.temp` of a deck
(a two-line deck, `.temp -40` then `.temp 27`, analyses at 27 C). `.param vdd` did not have the
problem: signoff writes the corner's value again after the deck. tools/ngrun, the design-time
runner, drops a deck's `.temp` lines, so hand runs through it were at the corner's temperature.

Fix: no bench carries a `.temp` line (27 C is ngspice's default, the tt corner's temperature);
a comment in each deck says why. The dco and buf benches at slow and fast, rerun with the fix
(`signoff sim signoff/pll.toml dco|buf --corner slow|fast`, schematic, work copies of the tree
under /work/runs/lead/wt_slow and wt_fast), still meet their rows: dco_fmin 2.806 / 2.822 GHz,
dco_fmax 3.285 / 3.166 GHz, band_overlap 10.7 / 20.1 codes, duty_cycle (slow) 50.7 %.
