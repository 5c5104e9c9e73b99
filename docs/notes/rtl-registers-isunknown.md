# rtl: Icarus 13's $isunknown misreads a concatenation (register bench)

Cause: the register bench's X test, `$isunknown({en, manual, ...})` over the field outputs,
counted every cycle as X although each field, tested alone, was known. Icarus 13 (-g2012)
returns 1 from `$isunknown` on a concatenation of variables holding known values, e.g.
`{p, q}` with `p = 4'h0`, `q = 4'h2` (the same constants written as literals give 0, and a
single variable gives the right answer). A function that returns a concatenation misread the
same way inside the bench.

Fix: the X test is a reduction, `(^{...}) === 1'bx`, as the loop-filter bench does. The bench
first checks that the test sees X (Icarus starts the flops at X, before the reset), so an X
test that can never fire is caught.
