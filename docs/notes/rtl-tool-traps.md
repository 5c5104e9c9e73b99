# rtl: small tool traps met while building the filter and its harness

- Verilator: a comment that starts with the word "Verilator" (`// Verilator orders ...`) is
  read as a pragma: %Error-BADVLTPRAGMA. Fix: reword the comment.
- ngspice control language: `if ( a > b )` treats `>` as output redirection ("No such file
  or directory") and the figure lines went missing. Fix: `gt`, `ge`, `lt`.
- Icarus: `$fatal` prints its own lines after the bench's closing "N passed, M failed". Fix:
  `$finish_and_return(failed != 0)` under `ifdef __ICARUS__` (exit status 1 on a failure).
- Icarus 13: "constant selects in always_* processes are not fully supported" for part
  selects of a signed sum in always_comb. Fix: continuous assigns with ?: (same logic).
- cosim_demo first took 3 min 15 s for 310 ns: `tran 5p 310n` caps the step at 5 ps over the
  idle 10 ns between edges (62,446 points; schematic, `make cosim-demo`). Fix: a
  100 ps step ceiling (`tran 5p 310n 0 100p`), edges still resolved by the sources' breakpoints
  and the truncation error: 16-26 s, same figures (`make cosim-demo`).
