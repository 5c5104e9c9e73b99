# div2_cml: no /2 above 3.3 GHz at ss_bcs (the div bench's 3.6 GHz run)

Symptom: at ss_bcs (ss, bcs passives, 1.14 V, 125 C) the div bench's 3.6 GHz run finds no CK2
edge after 10 ns and RSTB (retimed by CK2) never rises; the sign-off tool voids the run ("the
measure trst, tfb, tfb3, tc1, tc31 found nothing"). The 3.0 GHz run (ck2_ok, fb_ok, cnt_ok,
cnt_static 1) and the 2.6 GHz run (fmin_ok 1) printed before it. The architecture's budget for
div2_cml is "counts 2.6-3.6 GHz at every corner".

Where it stops: the same deck with the 2.6/3.6 GHz loop over 3.2, 3.3, 3.4, 3.5, 3.6 GHz (a copy
under build/, not kept; `signoff sim` at ss_bcs and at slow): at ss_bcs it divides at 3.2 and 3.3
GHz and not from 3.4 GHz; at slow it divides at all five. The slave latch's output (x2.sp, max -
min over 10-33 ns) swings 0.248 / 0.245 / 0.241 / 0.238 / 0.235 V at ss_bcs against 0.366 /
0.363 / 0.358 / 0.354 / 0.350 V at slow. The DCO's top at ss_bcs is 3.3247 GHz (dco bench,
CB 0 FT 0): the divider's limit lies between 3.3 and 3.4 GHz, at the top band's frequency.

Cause, as far as read: the CML latches' loads are rppd (2.5 kOhm at typical), whose sheet
resistance is 234 Ohm/sq at bcs against 286 at wcs (the kit's cornerRES.lib); the tails are fixed
currents from VBN, so the swing falls with the load (0.68 of slow's, more than the resistor's
0.82). That the smaller swing is what stops the CML-to-CMOS converter above 3.3 GHz with ss
transistors at 125 C (docs/notes/div-converter-gain.md) is likely, not checked stage by stage.

Fix: not made (ip/ is outside the crossings' task). A swing that does not follow the resistor
corner (tail current set across a replica rppd) or more swing at nominal would be the places to
start. The case stays in docs/crossings.md.
