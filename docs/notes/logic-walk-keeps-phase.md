# A band walk restarted the divider and threw the phase away

**Symptom.** In the loop model around the Verilated logic (model/), on hand-set tt-like
parameters (not measured), 82 of the 136 cold starts never locked in 150 us, each after four
searches and 15 to 19 divider restarts (`make model`, then `build/model/pll_model PARAMS`;
no_lock_cases = 82). Of the 54 that locked, 48 never walked (one search, one restart) and 6
locked after three searches and 14 restarts. One of the 82, traced: at place -0.500 of a band,
release phase 0, the search ended at 26.79 us on band 66 with FB 1381 ps late. The acquisition gear slewed the integral onto its clamp, and the
pin rule walked to band 65 at 29.53 us, FB still 1286 ps late; the walk restarted the divider
and FB came back 1944 ps late. The second walk, back to band 66 at 36.67 us, came with FB only
126 ps early, and its restart put FB 1896 ps late again. After two more walks the fifth pin
started a new search at 48.98 us, and so on to the end of the run (a trace of that cold start's
cycles through the model's per-cycle hook; the program is not kept).

**Cause.** After the search and the divider restart FB is 1.3 to 2.0 ns late against REF in
these runs (release_err_ps 1322 to 1951 over the 136 cold starts): REFB lags REF's rise, the
/15's first FB rise comes 8 CK2 periods after the retimed release, and the RSTB path and FB's
own delay add to it. The acquisition gear (Kp 2, Ki 1/16) removes that phase by swinging the
integral far from where the frequency is right, so the integral can reach a clamp and stay
there for more than the 64 cycles of WALK's pin count. The walk then went through the restart
state: RSTB low for one cycle, FB as late as after the search again, the phase removed so far
lost.
Nothing asked for that restart. A walk moves the band by one and the integral by the
transition's width the other way (one band is width fine codes), so the DCO's frequency is kept
across it and so is the phase. The architecture ("Loop") asks for a band step and a relock that
walks before it searches, never for a divider restart on a walk.

**Fix (rtl/sequencer.sv, RUN's pin rule).** A walk stays in RUN: CB +-1, the integral loaded with
integral -+ width (saturated to [3.0, 29.0]) in the walk's cycle, walks + 1, RSTB held at 1
(with RESTART_DIS or not), gs_start_acq, ld_clear and ld_drop pulsed the cycle after (the
acquisition gear, the lock counts cleared and LOCK 0 from the next edge: a relock in place on the
new band), the pin count restarted, the drift rule armed and a pending learn cancelled; the
filter runs again from the next cycle. In that next cycle LOCK and the gear have not dropped yet,
so neither a loss of lock (which would clear walks) nor a drift step acts there. The search and
FAIL branches of the pin rule and the restart after a search are unchanged. tb_sequencer checks
each walk with its known answers (state, band, loaded integral, RSTB never low, the three pulses
once each at the edge after the walk's, the filter's run off in the walk's cycle and on after)
and the next-cycle rules (`make rtl-test`).

With the fix, on the same hand-set parameters, every cold start locks: no_lock_cases = 0 of
136, lock_us = 45.09 (worst, place -0.438, phase 1; mean 42.38) against the specification's
60 us, one search and one divider restart each (`make model`, then
`build/model/pll_model PARAMS`). The cold start above walks at 29.53 us with FB 1283 ps late
and keeps slewing from there: LOCK at 41.30 us.
