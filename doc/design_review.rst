Second review of the plan: cases that held
==========================================

Three cases came from a second reading of the plan and the specification (issue 4); nothing had
been simulated for them. Each is entered here in short, with what this project did about it. The
first review's findings R1 to R11 and where each is handled are in docs/review.md.

1. A band walk in the settling gear cannot settle within the cold-start time
----------------------------------------------------------------------------

The case holds for the plan. After a search that ends half a band plus one count off, the
integral pins at its clamp; the band then steps by about 20 fine codes, but a walk in the settling
gear (Kp 1/2, Ki 1/128) removes only about one code of frequency error per phase reversal, so the
remaining five codes take some 7,000 reference cycles (70 us) against 20 us for all that follows
the search.

State: not built yet. Band walk, divider restart and the gear-shift logic belong to the
sequencer (next issue). The rule it is to follow is written into its pending entry
(signoff/pending, key ``sequencer``): after each walk step, move the integral by the learned width
of that band transition, restart the divider, and run the acquisition gear before shifting down.
The model's cold-start bench is to sweep the target across a whole band and print the worst
lock time (pending entry ``pll:spec:cold_lock``).

2. Enabling the output buffer after lock can knock the loop out of lock
-----------------------------------------------------------------------

The case holds for the plan, which gave EN no owner and let the buffer's inputs load the tank
directly: a 1 fF change at EN is about 6.5 fine codes, a phase slip of about 3 ps a cycle,
more than the tracking gear corrects.

State: handled in the circuit from the first cut. outbuf's first stages on TP and TN (couplers,
self-biased inverters, duty balance, the stage after) stay powered and biased whatever EN is; EN
gates only the later stages. The buf bench switches EN and prints the change of the tank-side
input capacitance, cin_step_af: 1.05 / 2.27 / 0.40 aF a side at tt / slow / fast (``signoff sim
signoff/pll.toml buf``, schematic), about a hundredth of a fine code and near the bench's numerical
floor (two runs at EN = 1 differed by 1.9 aF). The project keeps the case as a row of its own
configuration, ``cin_step``: at most 15 aF a side at every corner. Running the measured step in
the locked model comes with the model (next issue; pending entry ``model``).

3. Divider restart can start FB half a reference cycle from its lock point
--------------------------------------------------------------------------

The case holds for the plan: the detector locks FB's rising edge to REF's rising edge, and a
restart released on the logic's edge (REF's falling edge) with FB rising just after release
puts FB about 5 ns off, at the detector's unstable point.

State: the divider side is built, the restart logic is not. div15_tspc's preset state is defined
so that FB's first rising edge comes 8 CK2 periods (5.33 ns, about half a reference cycle) after
RSTB's release, launched by a CK2 rising edge; the div bench retimes RSTB to CK2 with a kit
flip-flop and prints first_fb_ck2 = 8 at tt, slow and fast (design runs, schematic). The restart
logic that retimes RSTB to CK2 comes with the sequencer (pending entry ``sequencer``), and the
model is to take the measured release phase (pending entry ``model``). The transistor loop bench
of this issue keeps restart disabled, as the plan says, so no row shows this case yet.
