# pfd: bench too slow with the divider, and its operating point did not converge

Symptom: benches/pfd.sp with FB from div15_tspc (real flush: RSTB low for 9 CK2 cycles, first FB
edge at ~11.6 ns, two FB edges a run, tmax 5 ps) took 4 min 20 s at tt (run
/work/runs/pfd/tt5); every operating point logged "gmin stepping failed" and fell back to
source stepping; decision_ps came out as a stale value because FB pulses during the flush had
already set LATE before the measured edge, so its meas failed.

Cause: the TSPC flops' outputs and dynamic nodes float in DC with CK2 low (gmin stepping fails);
the flush adds ~6 ns of 1.5 GHz activity to every one of the 12 transients; the timestep cap of
5 ps (needed less than thought) set the point count.

Fix: the divider starts in its preset state (.ic on O1..O8, the state RSTB low flushes to) and
RSTB is released after CK2's first edge (FB's first edge at ~5.6 ns); .option rshunt=1e10 gives
the floating nodes a DC path; tmax 20 ps; the decision measure is checked (tdec <= 0 prints
nothing). Run time ~60 s at tt (run tt7), figures unchanged in kind. Also: ngspice `let`
vectors made before a tran are not visible after it (they belong to the old plot); the bench
keeps its bisection state in the const plot (setplot const before the lets).

Correction (later): the 5 ps cap was needed after all. tmax 20 ps moved FB's edge against REF's
by about 3 ps at fast and voided 12 fast samples; the bench is back to tmax 5 ps in every run
(docs/notes/pfd-fast-measures.md), which costs about twice the run time.
