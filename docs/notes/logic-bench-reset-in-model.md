# Logic bench: reset in the Verilated logic and in the loop model

Two traps met by the cases registers and reset_search.

1. Reset values read 0 at time 0. The loop model starts with rst_n low. Verilator sees no falling
   edge of a signal that is low from the start, so the flops with an asynchronous reset keep
   their initial 0 until the first REFB rise (8.3 ns), where `if (!rst_n)` takes the reset
   values. The first cut read every register at time 0 and got 0 for all of them. Fix: the case
   reads them at 15 ns, still in reset, and again after the release. The model's DCO runs the
   codes CB 0, FT 0 for those first 8 ns (a phase offset only, before the bias settle).

2. Codes under reset do not reach the DCO. The model hands the logic's codes to the DCO at REFB
   rises only, as changes across the edge. An asynchronous reset in the middle of the search
   moves CB to 64 with no edge, so the model's DCO stays at the band under trial; after the
   release the first trial (band 64) leaves CB unchanged and counts the old band. Fix in the
   bench: at the reset it adds a frequency step that takes the DCO to band 64, FT 16, and takes
   it back at the logic's first code change (the same instant as that change). The model itself
   would give the change to the DCO in `set_reset` as `refb_rise` does (not done: the model is
   not changed here).
