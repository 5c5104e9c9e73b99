# Loop model: its build, its power-up, and the circuit fault aimed at cold_lock

**The model kept the RTL it was first built from.** `make model` said "nothing to be done" after
an RTL change: mk/model.mk names `$(RTL_SRC)` as the Verilator library's prerequisites, but the
Makefile included mk/*.mk in name order, so model.mk was read before rtl.mk set RTL_SRC and the
rule had no RTL prerequisite. Fix: the Makefile includes mk/rtl.mk first.

**Flops at zero, not at their reset values, before the first REFB edge.** Verilator's flops start
at 0, and an `always_ff @(posedge clk or negedge rst_n)` resets only on rst_n's falling edge; a
model that starts with rst_n low never sees one, so CB and FT read 0 (the DCO 3.19 GHz at tt) until
the first clock edge, and the model's phase differed from the known-answer test's by 1.6 DCO
cycles. In silicon the reset is a level. Fix (model/loop.cpp): at t = 0 rst_n is high for two
clock pulses, then falls, so every flop takes its reset value at once; `set_reset` passes the
reset's codes to the DCO as an edge does.

**A negative code lag.** The model bench measures the fine code's lag at -0.42 to -0.45 ns (the
bank's switching kicks the tank's phase forward: docs/notes/model-bench-runs.md). A code change
queued at the edge plus a negative lag fell before the current time and acted at the edge with no
phase. Fix: with a negative lag the new frequency acts at the edge and the phase moves on by the
frequency change times |lag|.

**The first circuit fault could not be measured.** A /16 divider (the /15's feedback taking Q8
alone) was to make cold_lock fail, but the model bench's detector runs (benches/pfd.py's prime
run) need FB at 100 MHz and failed, so the bench exited without a figure: a crash, no catch.
The fault now in signoff/pll.toml, bias_filter_r20 (bias_mirror's filter resistor twenty times
too long, VBN's time constant ~20 us), leaves every measurement working and moves cold_lock to
150 / 108.6 / 68.2 us at tt / slow / fast (model; by hand on a patched copy). A ten times longer
resistor (9.5 us) still locked in 55.7 us at tt. The model bench's range for VBN's time constant
was 0.1 to 10 us and refused 19 us as garbled; a slow filter is a design value the model judges,
so the range is now 0.01 to 100 us, as the model's own parameter check has it.
On the quiet bias (docs/notes/bias-quiet-vbn.md) the filter's resistor is 0.38 kOhm and the
diode's 1/gm the rest, so twenty times the resistor (tau ~2 us) no longer fails cold_lock (39.6
us at tt); the fault is now bias_filter_former_r, the former 132 kOhm resistor left in (tau ~24
us; lock_us 66.5 / 92.7 / 47.1 us at tt / slow / fast by hand on a patched copy).
