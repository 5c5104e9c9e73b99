# model: the bench's own runs, three slips on the way

**The .ac run took 36 s of CPU at fast.** dco_ac ran an `op` before each `ac` (which computes
its own) and every operating point went through gmin stepping. With no explicit `op` and
`.option klu` it takes 8 / 6 / 3 s at tt / slow / fast (with `klu gminsteps=0`, which the loop
decks use, tt took 26 s). The resonance is read where Im Y of the tank crosses zero (Im Z bends
near resonance), on 61 points, and printed with `print` (echo gives six digits: 10 kHz).

**The divider left its preset 10.3 CK2 periods before FB, not 8.** The logic's RSTB and CNTEN
flip-flops had no reset: with REFB high at the DC point the slave is open to an undefined master,
and RSTB rose at 0.01 ns. The /15's preset then did not survive div2_cml's first, irregular CK2
cycles. Fix: the flip-flops are held in reset until 0.5 ns, as the logic's are, and the /15 and
div2_cml start from benches/pfd.py's preset state; FB now rises 8 CK2 periods after the retiming
edge on both releases at every corner.

**The code lag moved with the fit's window.** Fitted from 1 ns past the driver's edge, the line
after the step took in the amplitude's transient (2Q/w ~ 1.2 ns): the lag went from -435 to
-472 ps as that start moved from 1 to 2 ns, and stays within 10 ps from 2 to 4 ns, so the fit
starts at 2 ns. The common curvature (the drift) had been fitted with time in seconds, which the
least squares' conditioning dropped; it is fitted in ns.

**One fine unit's lag came out +0.33 ns, sixteen units' -0.42 ns.** Design runs at tt (schematic,
the dco_step deck with 1, 2, 4 or 16 units stepped, not kept) gave lags of +333, -74, -272 and
-424 ps at tmax 6 ps; 4 and 16 units at tmax 3 ps gave -460 and -507 ps, and 16 units stepped off
instead of on -487 ps. At tmax 6 ps each step carries a phase error of about 1.6e-4 cycles
(~50 fs) of the integration, whatever its size: over the 0.2 MHz of one unit that is 0.8 ns of
lag, over the 3.2 MHz of sixteen 56 ps. So the bench steps sixteen units at the loop decks' step
size; the lag it gives, -0.42 to -0.45 ns at tt, is within ~60 ps of the finer step's. The loop
decks (tmax 6.6 ps) carry the same error at each code change.

**The release rule with the Liberty setup missed at slow.** div_rstb_delay_s was first REFB's rise
to RSTB at the retiming flip-flop's D plus that flip-flop's setup from the kit's Liberty (as the
pfd bench takes the capture flip-flops'). A release placed 40 ps after that boundary at slow was
still taken by the CK2 rise that the rule said it missed. The kit's Liberty sets slow at 1.08 V,
the corner runs at 1.14 V: the setup the boundary run measures is 56-92 / 125-159 / 56-93 ps at
tt / slow / fast against the Liberty's 115 / 188 / 74 ps. Fix: the boundary run (seven releases,
RSTB reaching D 20 to 230 ps before a CK2 rise) gives the setup that div_rstb_delay_s carries.

**div_ratio read 30.003.** FB's period from its own edges, interpolated at tmax 20 ps, was
10.001 ns at fast: 100 ppm, which a model would take as a frequency offset. FB's and CNT's edges
are launched by the tank's, so the bench counts the sine's cycles in their periods (whole numbers;
a period more than 0.05 cycles off one fails).
