# Review table

The findings R1 to R11 of the design review of the plan ("Design review of the plan"), each with
the test or run of this project that shows it handled, or the issue where it will be. A row says
"shown" only where that test or run exists in this repository and ran; otherwise it says where the
work stands. Cases of the second review (issue 4) follow the table.

| # | finding (short) | where it is handled | test or run that shows it | state |
|---|---|---|---|---|
| R1 | the transistor loop could not settle in the tracking gear | benches/loop.py: manual start at the band and fine code that the same run's dco fit and pre-run predict, FB late by 50 ps, gear forced to acquisition, search and restart off | `loop` bench at tt (signoff run signoff/pll.toml): lock_typical; its log prints the gear and the start error | see README results |
| R2 | 8 fractional bits could not hold Ki = 1/1024 | rtl/pll_lf.sv: integral with 16 fractional bits, residue kept into the sigma-delta modulator | tests/cases/rtl/tb_pll_lf.sv: tracking-gear increments of 1/1024 accumulate and the modulator's average equals the PI sum; the slow-ramp case in tracking comes with the logic bench around the model (next issue) | partly shown: the ramp case is pending (pll:spec:logic_bench) |
| R3 | the coarse unit could not meet Q, step and coverage together | ip/dco_cbank.sp: unit 9.8 fF a side, switch from Ron*Coff (char/sg13_lv_switch_tt.csv), unit Q printed; fixed C in MOS and wiring first | `dco` bench: dco_fmin, dco_fmax and band_overlap at tt, slow and fast in the sign-off run, unit_q and the split c_cmim_ff / c_rest_ff printed | shown on the schematic (README results) |
| R4 | cold-start acquisition from an arbitrary divider phase | the divider restart and band walk belong to the sequencer (next issue); div15_tspc's preset state is defined (FB's first rise after release, stated in ip/div15_tspc.sp) | model cold_lock at every corner (next issue) | pending (pll:spec:cold_lock, sequencer) |
| R5 | the tail current was marginal for swing at slow | ip/dco_core.sp: 2.5 mA nominal from bias_mirror (m = 125 of the bias unit) | `dco` bench prints swing_v and itail_ma at every corner (clean-clone CI run of commit bb7663d, schematic: swing 0.99 / 0.96 / 1.01 V diff peak, tail 2.40 / 2.26 / 2.55 mA at tt / slow / fast) | partly shown: the start-up gain is not printed yet (pending entry dco_startup_gain) |
| R6 | a band step while tracking ended in loss of lock | drift handling belongs to the lock detector and sequencer (next issue) | model temperature ramp and logic bench case (next issue) | pending (lock_detect, sequencer) |
| R7 | LATE/EARLY entered the REFB domain unsynchronised | ip/levels/pll_analog.sp: one sg13g2_dfrbp_1 per decision on REFB as its only load; rtl/bbpd_capture.sv in the synthesised top; latency 1.5 reference cycles in rtl/pll_lf.sv | the `loop` bench runs with the kit capture flops; the logic bench case of a decision toggling at the clock edge comes next issue | partly shown |
| R8 | an integral at its rail overloaded the modulator | rtl/pll_lf.sv: integral clamped to [Kp_max+1, 31-Kp_max] = [3, 29], modulator input saturating; overlap target 10 codes | tests/cases/rtl/tb_pll_lf.sv: clamp case; `dco` bench prints overlap_codes; the logic bench's overlap case comes next issue | partly shown |
| R9 | the band-search count had the wrong target and step | div15_tspc gives CNT = CK2/2 from a TSPC stage gated by CNTEN; the counter belongs to the band search (next issue) | logic bench and model cold_lock (next issue) | pending (band_search) |
| R10 | the two-run form could not show the correction's sign | the `loop` bench's wall time at tt (2390 s in the clean-clone CI run of commit bb7663d, 3204 s in that of 60fe92b: over the specification's 30 minutes) makes the two-run form necessary; it comes with the next issue, in the acquisition gear from +20 ps and -20 ps against held-code runs, as the fix says | loop_wall_s printed by the `loop` bench | pending (pll:spec:lock at slow and fast) |
| R11 | an FB-clocked counter switching during the decision | CNT has its own TSPC stage gated by CNTEN and its own kit buffer (ip/levels/pll_analog.sp); CNTEN is held low in the `loop` bench, as in lock | pfd bench with FB's real loads; spur bench in lock state (spur bench pending) | partly shown |
