# div bench: no operating point at ss_lv_cold

Symptom: at ss_lv_cold (ss, wcs passives, 1.14 V, -40 C) the div bench (benches/div.sp) stops
before its first transient: dynamic and true gmin stepping and source stepping fail ("Transient
op failed, timestep too small", trouble with node iref, then x2.sn in the 2.6 and 3.6 GHz
runs); no figure.

Cause: a convergence failure of the operating point, not of the divider. The same deck with
`.option rshunt=1e12` (1 TOhm from every node to ground; a copy under build/, not kept, run by
`signoff sim` at the crossing) finds the operating point in one step and prints ck2_ok, fb_ok,
fmin_ok, fmax_ok, cnt_ok and cnt_static all 1 (fb_delay_ps 296.3, ck2_duty_pct 48.6,
power_div2_mw 0.716); at tt the copy prints exactly the bench's tt figures. `.option klu
gminsteps=0` did not help (singular matrix at x2.xrfp's internal node), nor did a supply
ramp with uic (that fails at tt too: no CK2 edge, so it is no test). At tt, slow and fast
the bench as it is finds its operating point.

Fix: `.option rshunt=1e12` in benches/div.sp. The rerun of `make crossings` on the commit that added it passes the div bench at ss_lv_cold (docs/crossings.md).
