# rtl: band search, tool traps met on the ripple counter and its bench

- Verilator -Wall on a ripple counter written as one vector `ctr[11:0]`, bit k in
  `always_ff @(negedge ctr[k-1] or negedge ctr_clr_n)` from a generate loop: two warnings.
  MULTIDRIVEN (one variable driven by blocks with different clocks) and SYNCASYNCNET (the vector
  is in a sensitivity list and read inside the block, so it is taken as an asynchronous signal,
  and the REFB read `count <= ctr` samples it synchronously). Fix: each bit is its own variable
  `g_rip[k].q`, and `ctr` is only the wires that assemble them; no variable then both clocks a
  flop and is that flop's data. `verilator --lint-only -Wall` is clean with no waiver, and yosys
  maps the bits to flops (11 `$_DFF_NN0_`, bit 0 a `$_DFFE_PN0P_`), no latch.
- Icarus 13: `$isunknown({a, b, ...})` of a concatenation returns 1 whatever the bits hold
  (`$isunknown` of a single vector is right), so a bench's X check on its outputs failed on
  every cycle. Fix: reduce with XOR and compare, `(^{a, b, ...}) === 1'bx`; the bench checks
  that this sees the outputs' X before the first reset.
- A bench that moves its clock generator's phase with `disable` of a named block in a forever
  loop, or uses `$abs`, runs under Icarus but does not build under Verilator (`disable` of a
  block it is not inside is unsupported; `$abs` is not a standard system function). Fix: the
  generator waits for `t_wake` and toggles only if the next edge time still equals it; a new
  phase moves the next edge past the pending wake. The bench then builds with
  `verilator --binary --timing` too.
