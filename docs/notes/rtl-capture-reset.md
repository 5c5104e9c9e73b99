# rtl: capture flops on an asynchronous reset next to a synchronous preset

Symptom: `verilator --lint-only -Wall` on pll_ctrl stopped on SYNCASYNCNET: rst_n was an
asynchronous reset of bbpd_capture and a synchronous load of pll_lf.

Cause: the first cut gave the capture flops an asynchronous reset from the manual-start
rst_n, which pll_lf samples on REFB to load its presets.

Fix: bbpd_capture has no reset. pll_lf ignores the flops while rst_n is low, and one REFB
edge after release they hold a real decision. In SPICE they are sg13g2_dfrbp_1 with RESET_B
tied high; synthesis maps them to sg13g2_dfrbpq_1 like every other flop. Lint is clean
without waivers (`make rtl-lint`).
