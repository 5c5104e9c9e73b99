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

Figures from the clean-clone CI run of commit d6139ad (`.ci/run`, whose `signoff run
signoff/pll.toml` ran every bench at tt, slow and fast and ended SIGNOFF OPEN), unless a row says
otherwise. View: schematic = transistor schematics with junction areas and estimated wire loads
(nothing is drawn or extracted yet); model = the C++ loop model (not built yet). Rows not met or
not measured stand in `signoff/pending` with their reasons.

| row | limit | figure (tt / slow / fast) | run, view |
|---|---|---|---|
| dco_fmin: DCO lowest frequency | <= 2.93 GHz | 2.821 / 2.806 / 2.822 GHz | `dco` bench, CI run; schematic |
| dco_fmax: DCO highest frequency | >= 3.07 GHz | 3.228 / 3.285 / 3.166 GHz | `dco` bench, CI run; schematic |
| band_overlap: least adjacent-band overlap | >= 4 codes | 16.0 / 10.7 / 20.1 codes | `dco` bench, CI run; schematic |
| lock_typical: phase error holding lock at tt | <= 20 ps | 16.2 ps at tt | `loop` bench, CI run; schematic (whole loop, logic in d_cosim) |
| power: supply power in lock at tt | <= 35 mW | 7.75 mW at tt | `loop` bench, CI run; schematic (analog blocks and kit cells; the logic's own power is not in it) |
| lock: phase error holding lock at every corner | <= 20 ps | 16.0 ps at tt; slow and fast not run | pending: the two-run form (R10) is not built |
| pfd_offset: detector offset, mean +- 3 sigma of 30 mismatch samples | within +-15 ps | -4.5..5.3 / -9.1..5.5 / -5.3..1.9 ps | `pfd` bench, CI run; schematic |
| duty_cycle: /1 duty | 45..55 % | 49.5 / 50.7 / 49.0 % | `buf` bench (DCO as source), CI run; schematic |
| cin_step (project row, second review case 2): outbuf tank-side input capacitance step when EN switches, a side | <= 15 aF | 1.05 / 2.27 / 0.40 aF | `buf` bench, CI run; schematic |
| ref_spur | <= -40 dBc | not measured | pending: spur bench needs the extracted banks |
| model_agreement | <= 20 % | not measured | pending: C++ model not built |
| cold_lock, jtf_bandwidth, jtf_peaking, jitter | 60 us; 1.5..6 MHz; 1 dB; 1.5 ps | not measured | pending: C++ model not built |
| jitter_stretch (stretch, gates nothing) | 1.2 ps | not measured | C++ model not built; a stretch row can't stand on the pending list |
| logic_bench, logic_cases, logic_reset | 0; >= 6; 0 | not measured | pending: logic bench and reset test not built |
| flow_violations, setup_slack, hold_slack | 0; >= 0; >= 0 | not measured | pending: the logic's flow script not built |

Other figures of the same CI run (schematic), tt / slow / fast: DCO LSB 3.17 / 3.74 / 2.66 MHz,
fine unit 199 / 177 / 227 kHz, swing 0.99 / 0.96 / 1.01 V differential peak, tail current 2.40 /
2.26 / 2.55 mA, coarse unit Q at 3 GHz 59 / 32 / 96; output buffer power 2.86 / 2.44 / 3.25 mW,
CLK1 edge 38 / 52 / 27 ps.

The detector (pfd bench, 30 mismatch samples a corner, CI run; schematic). Its threshold
depends on its last decision (review finding L1, docs/notes/pfd-memory.md): the bench primes
each bisection with a clear EARLY or a clear LATE decision and prints both flip points; the
offset is their mean.

| figure, mean (least..greatest) | tt | slow | fast |
|---|---|---|---|
| flip point after EARLY, ps | 4.19 (0.93..7.22) | 1.81 (-3.65..6.38) | 1.87 (-0.53..4.10) |
| flip point after LATE, ps | -3.34 (-6.30..-0.42) | -5.35 (-10.28..-0.62) | -5.20 (-7.46..-3.32) |
| hysteresis (their distance), ps | 7.53 (6.99..8.38) | 7.16 (6.26..8.76) | 7.07 (6.51..7.79) |
| offset, ps; sigma | 0.43; 1.64 | -1.77; 2.44 | -1.67; 1.20 |
| decision time 5 ps past the flip point after EARLY, ps | 244 (229..253) | 412 (389..430) | 154 (149..159) |

The transistor loop at tt (CI run; schematic): the dco fit predicts band 66; two short pre-runs,
run side by side, give the DCO's drift at fixed codes against VBN's preset (-1.67 MHz/us with VBN
at its DC point, +0.65 MHz/us at 1.14 mV above it), and the preset for none is interpolated
(+0.82 mV), with the DCO's frequency and FB's edges there; they move the band to 64, fine 21.84.
The third pre-run, with that preset, runs beside the closed loop: it drifts +0.42 MHz/us (+0.31
MHz over the closed loop's 742 ns) and lies 17.7 kHz and 0.04 ps from the interpolation.
Released 32.2 ps late in the acquisition gear, the phase crosses zero after 17 cycles,
overshoots to -16.2 ps and is back at zero about 71 cycles after release. The 40-cycle hold
window (cycles 35 to 74) falls on that return: /1 is 2999.896 MHz (-34.5 ppm), the largest phase
error 16.2 ps, supply power 7.75 mW. Settling in full plus the hold window would need about 110
cycles, more than 30 minutes: the two-run form, not built yet, is what serves in full
(signoff/pending, `pll:spec:lock`). The behavioural loop (`make behav` at commit 375f917,
plan-gain oscillator, ideal divider and detector, the same RTL in d_cosim) settles from 34 ps in
16 cycles and holds within 3.3 ps (model of the plan, not a transistor figure).

CI's time (the run's own printed times): 33.1 min on this 8-core machine, 1.42 CPU-hours (the
kernel's count); each bench's CPU and longest run: pfd 90 runs, 2,598 s, 0.6 min; loop 26.0 min
(1,811 s; loop_wall_s 1561); dco 456 s, 2.6 min; buf 91 s, 0.5 min. The loop bench runs its dco
fit's transients side by side and its third pre-run beside the closed loop, whose decks use the
KLU solver (docs/notes/loop-runtime.md): the same bench took 21.8 min on the idle machine
(`signoff sim signoff/pll.toml loop --corner tt --samples 0`, loop_wall_s 1305), the closed loop
running at 1.53 s a simulated nanosecond there and about 1.8 in the CI run. The clean-clone CI
run of commit e0e1e76 (documents only since d6139ad, the same figures) took 28.2 min and 1.35
CPU-hours, with the loop at 21.0 min (loop_wall_s 1261). Before this change
the bench took 26.3 to 30.9 min in CI (commits 21f43d9, 950a3a6, 375f917, eb43cd5).

![lock transient](docs/img/lock_transient.png)

(Generated by `python3 docs/plots.py LOOP_PHASE_CSV build/behav/behav_phase.csv LABEL` from the
CI run's `loop_phase.csv` and `make behav`.)

## Set-up and use

Needs the sign-off command `signoff` (the project's sign-off tool, installed on the machine),
ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, Python 3 and the IHP
SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). Only a last line `SIGNOFF PASS` of
`signoff run` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list.

On a fresh machine two commands do all set-up and work:

    make          # builds the logic for d_cosim and runs the typical closed loop on transistors, printing its figures
    make test     # what CI runs: builds everything, runs the logic tests, prints signoff/pending, runs signoff on every configuration,
                  # then prints the elapsed time, the CPU time and each bench's CPU time (tools/benchtime)

`make` ends with `signoff sim`'s own status, which is non-zero while any row the `loop` bench feeds
is unmeasured: model_agreement has no figure until the C++ loop model exists (signoff/pending),
so `make` exits 2 after printing lock_typical and power (the same `loop` bench at tt as CI's;
`make` itself was not rerun on a fresh clone since commit fdc88ba). The gate is `make test`.

Other targets: `make behav` (the behavioural closed loop), `make rtl-test`, `make rtl-lint`,
`make rtl-synth`, `make cosim`, `make char` (the device tables). One bench at one corner while
designing: `signoff sim signoff/pll.toml BENCH --corner tt` (`--samples 0` for the nominal
models alone); by hand, `tools/ngrun CORNER benches/BENCH.sp RUNDIR [--seed N]` runs a plain deck
the way the sign-off tool does (with `--seed N`, mismatch sample N), and `tools/pfd_continuous
CORNER SEED|nom RUNDIR` measures the pfd bench's two flip points with every step a whole
transient, a check of the bench's saved-state steps (a few minutes a sample).

## Layout of the repository

- `ip/`: one leaf block a file (hand-written SPICE, sizes with their reasons); `ip/levels/`: the
  levels above (`dco`, `pll_analog`), included by decks, never sign-off cells.
- `benches/`: ngspice decks of the blocks (`dco`, `buf`, `div`, `bias`), the command benches
  (`pfd.py`: the detector's flip points from saved states; `loop.py`: the transistor loop;
  `loop_behav.py`: the behavioural loop) and their shared module.
- `rtl/`: the loop filter and its capture flip-flops; `cosim/`: its d_cosim wrapper and harness.
- `char/`: the device tables the circuits are sized from, with their generator.
- `signoff/`: the configuration, the locked limits (a copy of the lock) and the pending list.
- `docs/review.md`: the review findings and where each is handled; `docs/notes/`: one note a
  design failure (cause and fix).
- `tests/cases/`: test inputs written here; `tests/fixtures/`: files from elsewhere.
