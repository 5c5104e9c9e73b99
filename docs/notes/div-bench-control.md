# benches/div.sp: control-script traps met while writing the bench

Symptom 1: the first run printed every `meas` result as `name = value` lines (read as figures by
sign-off) and none of the real figures (a file named `20n)` appeared in the run folder). Cause: in ngspice's .control, `>` inside `let` is output redirection, so
`let win = (time > 20n)` wrote to a file and the rest of the block failed; and `meas` always
prints its result. Fix: relational operators `gt`/`lt`/`le` in every `let`/`if`, and every
`meas ... > /dev/null` (redirection used on purpose).

Symptom 2: the frequency loop failed with `RHS "1/fj" invalid`. Cause: vectors belong to the
plot that was current when made; each `tran` makes a new plot, so a list of frequencies made
before the loop is gone after the first `tran`. Fix: `foreach fj 2.6e9 3.6e9` over a shell
variable, with `$fj` substituted into `alter @vsp[sin] = [ ... ]` and the step.

Symptom 3: block powers came out negative. Cause: a probe `VM VDD VDDblk 0` carries the block's
supply current into its + node, so i(VM) is positive. Fix: power = +i x vdd.

Symptom 4: the 3.6 GHz case at the first bench window asked for CK2 edge 41 after 10 ns,
beyond a 40 ns run at 2.6 GHz. Fix: 30 CK2 periods in a 10-33 ns window for fmin/fmax.
