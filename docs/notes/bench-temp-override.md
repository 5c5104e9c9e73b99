# Benches ran every corner at 27 C

Symptom: in the clean-clone CI run of commit 60fe92b, every slow run of the dco bench printed
"Doing analysis at TEMP = 27" although the slow corner is 125 C, and signoff's spec check failed
the dco, pfd and buf rows at slow and fast with "the deck ran at 27 C, not 125 C". The decks were
the same in commit caa86db, whose CI figures for slow and fast are therefore void too.

Cause: signoff's header sets the corner's `.temp`, then the deck follows it; each bench kept its
own `.temp 27` line for runs outside sign-off, and ngspice takes the last `.temp` of a deck
(a two-line deck, `.temp -40` then `.temp 27`, analyses at 27 C). `.param vdd` did not have the
problem: signoff writes the corner's value again after the deck. tools/ngrun, the design-time
runner, drops a deck's `.temp` lines, so hand runs through it were at the corner's temperature.

Fix: no bench carries a `.temp` line (27 C is ngspice's default, the tt corner's temperature);
a comment in each deck says why. The dco and buf benches at slow and fast, rerun with the fix
(`signoff sim signoff/pll.toml dco|buf --corner slow|fast`, schematic), still meet their rows: dco_fmin 2.806 / 2.822 GHz,
dco_fmax 3.285 / 3.166 GHz, band_overlap 10.7 / 20.1 codes, duty_cycle 50.7 / 49.0 %; the
clean-clone CI run of commit bb7663d gives the same figures and ran at 125 C and -40 C.
