# rtl: tool traps met while building the sequencer and its bench

- SystemVerilog keywords as names: a flop called `before` and a wire called `inside` stop
  Verilator with "syntax error, unexpected before" (both are keywords of IEEE 1800).
  Fix: `int_pre` and `in_win`.
- Icarus 13: `$isunknown` of a concatenation wider than 32 bits returned 1 with every bit 0
  or 1 (`$isunknown({a21, b16})` is 1 for defined a and b; 32 bits and less are right). The
  bench's X check failed on every cycle. Fix: copy the concatenation into a vector variable
  and test each bit with `!==` (tb_sequencer's `outs_x`).
- Icarus 13: part selects (`search_band[6]`, `pin_now[7:0]`) inside `always_comb` give
  "sorry: constant selects in always_* processes are not fully supported". Fix: continuous
  assigns for the selects, the state machine reads the wires (same logic).
- Verilator 5: `%+0d` in `$sformatf` is "Unknown $display-like format code". Fix: `%0d`.
- Verilator `-Wall` reports an unused input port (UNUSEDSIGNAL). The sequencer's `qual` is
  part of the interface but no rule of the sequencer uses it: it is read into a wire named
  `unused_qual`, which Verilator's default `--unused-regexp` (`*unused*`) does not report. No
  lint comment is used.
