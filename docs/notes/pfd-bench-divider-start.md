# pfd: the divider lost its preset when div2_cml started it

Symptom: the first pfd bench with div2_cml on the 3 GHz tank source
(`signoff sim signoff/pll.toml pfd --corner tt --samples 0`, schematic) gave FB edges at 0.98,
2.28, 3.61, 4.94 and then 10.94, 20.94 ns at tt (slow likewise); only fast counted from its
preset. The priming REF edges, placed for an FB edge near 5.5 ns, primed the wrong decision.

Cause: in the operating point div2_cml's CML-to-CMOS converter sits at its self-biased trip point,
so CK2 starts near mid-rail for the first ~0.7 to 1.5 ns. The TSPC flops of div15_tspc lose their
preset state (.ic on O1..O8) on a clock at mid-rail, and the Johnson counter runs short cycles
until its feedback corrects it.

Fix (benches/pfd.py): the prime run also presets div2_cml's master latch to one of its two phases
and CK2 low with its driver chain (.ic on ck2, cap_c/cap_d, cbn_c/cbn_d), so CK2's first edge is
a clean rising one; the divider starts one CK2 edge before FB rises, so FB's first edge comes
~1 ns into the run and the prime run is ~12 ns long. FB's first edge still follows div2_cml's
first, irregular cycles and moves by up to ~0.3 ns under mismatch: the bench takes FB's edges
from the run, checks that the second comes one period after the first, and primes with REF ~1 ns
after FB (500 ps was too close: tt sample 2 measured -239 ps; slow sample 2 ended before FB's
second edge).

A second effect of the short start: at fast, FB's delay from its launching CK2 edge differed by
2.3 ps between two states saved 10 ns apart (the converter's self-bias still settling). The
bench therefore saves one state, after EARLY, and makes the state after LATE from it by swapping
the decision's nodes (LATE/EARLY, the NOR latch's inner nodes, the two capture flip-flops), so
that both bisections see the same REF and FB history and only the last decision differs.
