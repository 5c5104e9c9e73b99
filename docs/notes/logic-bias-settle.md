# The bias-settle wait was short at slow

The sequencer waits SETTLE reference cycles after enable before the band search counts, so
that the DCO's start-up kick on VBN has decayed (design review L7: five time constants). The
first reset value, 512 cycles (5.12 us), came from the architecture's ~0.8 us for the bias
filter.

Cause: the dco bench now measures VBN's time constant from IREF (.ac at the CB 127 FT 32
operating point): 1.00 / 1.26 / 0.84 us at tt / slow / fast (schematic;
`signoff sim signoff/pll.toml dco --corner CORNER`). The filter's rppd resistor and the tail's
gate capacitance are larger at slow (wcs, 125 C). Five time constants at slow are 632 cycles,
over the 512 of the register; at tt 502 left 2 % of margin.

Fix: SETTLE resets to 768 cycles (7.68 us), 22 % over slow's need. The project row bias_settle
(figure dco.bias_settle_cycles, max 768) holds the register's reset value against the bench at
every corner, so a change of the mirror or its loads that slows VBN fails CI. The cold start
spends 2.7 us more than the architecture's ~5 us for the bias.
