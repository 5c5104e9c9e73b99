# rtl: d_cosim vectors over 32 bits read and wrote wrong bits

Symptom: a probe wrapper with a 34-bit input and a 39-bit output vector, dout = {din, 5'b10110},
built by stock `ngspice vlnggen`, read back din[33] = 1 as 0 on dout[38] while the low bits
were right (a probe deck, not kept).

Cause: ngspice 45's verilator_shim.cpp (scripts/src) sets and tests a port's bits with
`1 << (msb - index)` and `1 << i`, an int. Verilator holds 33..64-bit ports as 64-bit words:
a shift by 32 or more is undefined (x86 takes the count mod 32, so bit 33 lands on bit 1),
and `1 << 31` sign-extends into bits 63..31. Over 64 bits the shim does not compile
(VlWide). The shim also builds the VerilatedContext in a unique_ptr that is freed when
Cosim_setup returns, leaving the model with a dangling context.

Fix: `make cosim` copies the shim into build/cosim with `(1 << ` -> `(1ULL << ` and the
context kept (sed in mk/rtl.mk, checked by grep), and runs vlnggen there: vlnggen takes
verilator_shim.cpp from its first sourcepath entry, ".". Vectors stay one input and one
output, up to 64 bits each. Checked: presets 31.6/85 and 10.667/42 come back as FT 32/11 and
CB 85/42 with FT and CB bits in place (schematic, benches/cosim_demo.sp with those presets).
