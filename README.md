# kurrin-coil

kurrin-coil is a 3.0 GHz integer-N bang-bang digital PLL, the clock generator of a
general-purpose SoC, in IHP SG13G2 1.2 V CMOS (1.14 to 1.26 V, -40 to 125 C), built at transistor
level on the open kit. A 100 MHz reference is multiplied by N = 30 (a CML divide-by-2 and a TSPC
divide-by-15); a StrongARM bang-bang detector feeds a PI loop filter in synthesisable
SystemVerilog with three gears and a first-order sigma-delta modulator, which tunes an LC DCO
(complementary cross-coupled sg13_lv pair, a 2.0 nH coil with Q 11) through a 7-bit binary
cap_cmim coarse bank (~3.3 MHz a band) and a 32-unit thermometer MOS-capacitor fine bank
(~165 kHz a unit). The banks are built of unit cells of at most 7 x 7 um of metal, to sit under
the coil's footprint (circuit-in-the-coil), joined along the coil's innermost turn by a rake.
A CMOS output buffer gives /1, /2 and /4 clocks.

This is the first cut: every analog block is transistors, and the whole loop locks at the
typical corner. The band search, lock detection, sequencer, registers, the C++ loop model, the
other corners of the closed loop, the drawn banks and the logic's flow are later issues; every
row and part not met or not built yet stands in `signoff/pending`.

## Block diagram

```
REFIN 100 MHz --[refbuf]--REF/REFB--+-------------------------------+
                                    |                               | REFB = logic clock
                              D,DB  v                               v
               FB 100 MHz --> [bbpd_sa] --LATE/EARLY--> capture FF --> [ pll_lf (SystemVerilog) ]
                   ^                                                    PI, 3 gears, sigma-delta
                   |          CNT 750 MHz (gated, search only)                 |        |
            [div15_tspc] <-- CK2 1.5 GHz, RSTB                        CB[6:0]  FT[31:0] (kit-cell drivers)
                   ^                                                     v        v
              [div2_cml]                                       +-- [dco_cbank] [dco_fbank] --+
                   ^   TP/TN 3.0 GHz                           |                             |
                   +---------------------------------- [dco_core] ===== coil (pi model) =====+
IREF 20 uA --[bias_mirror]-- VBN --> dco_core, div2_cml           |
                                                         [outbuf] --> CLK1 3.0 GHz, CLK2, CLK4
```

## Results

RESULTS_TABLE

## Set-up and use

Needs the sign-off command `signoff` (the project's sign-off tool, installed on the machine),
ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, Python 3 and the IHP
SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). Only a last line `SIGNOFF PASS` of
`signoff run` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list.

On a fresh machine two commands do all set-up and work:

    make          # builds the logic for d_cosim and runs the typical closed loop on transistors, printing its figures
    make test     # what CI runs: builds everything, runs the logic tests, prints signoff/pending, runs signoff on every configuration

Other targets: `make behav` (the behavioural closed loop), `make rtl-test`, `make rtl-lint`,
`make rtl-synth`, `make cosim`, `make char` (the device tables). One bench at one corner while
designing: `signoff sim signoff/pll.toml BENCH --corner tt`; by hand, `tools/ngrun CORNER
benches/BENCH.sp RUNDIR` runs a plain deck the way the sign-off tool does.

## Layout of the repository

- `ip/`: one leaf block a file (hand-written SPICE, sizes with their reasons); `ip/levels/`: the
  levels above (`dco`, `pll_analog`), included by decks, never sign-off cells.
- `benches/`: ngspice decks of the blocks (`dco`, `pfd`, `buf`, `div`, `bias`), the loop benches
  (`loop.py`: the transistor loop; `loop_behav.py`: the behavioural loop) and their shared module.
- `rtl/`: the loop filter and its capture flip-flops; `cosim/`: its d_cosim wrapper and harness.
- `char/`: the device tables the circuits are sized from, with their generator.
- `signoff/`: the configuration, the locked limits (a copy of the lock) and the pending list.
- `docs/review.md`: the review findings and where each is handled; `docs/notes/`: one note a
  design failure (cause and fix).
- `tests/cases/`: test inputs written here; `tests/fixtures/`: files from elsewhere.
