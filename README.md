# kurrin-coil

kurrin-coil is a 3.0 GHz integer-N bang-bang digital PLL, the clock generator of a
general-purpose SoC, in IHP SG13G2 1.2 V CMOS (1.14 to 1.26 V, -40 to 125 C), built at transistor
level on the open kit. A 100 MHz reference is multiplied by N = 30 (a CML divide-by-2 and a TSPC
divide-by-15); a StrongARM bang-bang detector feeds a PI loop filter in synthesisable
SystemVerilog with three gears and a first-order sigma-delta modulator, which tunes an LC DCO
(complementary cross-coupled sg13_lv pair, a 2.0 nH coil with Q 11) through a 7-bit binary
cap_cmim coarse bank (~3.3 MHz a band) and a 32-unit thermometer MOS-capacitor fine bank
(~165 kHz a unit). The banks are to be drawn as unit cells of at most 7 x 7 um of metal under
the coil's footprint (circuit-in-the-coil), joined along the coil's innermost turn by a rake;
today they are schematics.
A CMOS output buffer gives /1, /2 and /4 clocks.

What is built: every analog block on transistors (schematic), the loop filter and its capture
flip-flops, and the whole loop, which locks at tt. Not built yet: the band search, lock
detection, sequencer, gear shift and registers; the C++ loop model; the closed loop at slow and
fast (the two-run form); the drawn banks and their checker; the spur bench; the logic's flow;
the datasheet. Each row and part not met or not built yet stands in `signoff/pending` with its
reason.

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

Figures of the clean-clone CI run of commit d6139ad (`.ci/run`, whose `signoff run
signoff/pll.toml` ran every bench at tt, slow and fast and ended SIGNOFF OPEN). Rows added since
that commit have no figure until CI runs them. View: schematic = transistor schematics with
junction areas and estimated wire loads (nothing is drawn or extracted yet); model = the C++ loop
model (not built yet).

| row | limit | figure (tt / slow / fast) | run, view |
|---|---|---|---|
| dco_fmin: DCO lowest frequency | <= 2.93 GHz | 2.821 / 2.806 / 2.822 GHz | `dco` bench, CI run; schematic |
| dco_fmax: DCO highest frequency | >= 3.07 GHz | 3.228 / 3.285 / 3.166 GHz | `dco` bench, CI run; schematic |
| band_overlap: least adjacent-band overlap | >= 4 codes | 16.0 / 10.7 / 20.1 codes | `dco` bench, CI run; schematic |
| lock_typical: phase error holding lock at tt | <= 20 ps | 16.2 ps at tt | `loop` bench, CI run; schematic (whole loop, logic in d_cosim) |
| power: supply power in lock at tt | <= 35 mW | 7.75 mW at tt | `loop` bench, CI run; schematic (analog blocks and kit cells, not the logic's own power) |
| lock: phase error holding lock at every corner | <= 20 ps | 16.2 ps at tt; slow and fast not run | pending: the two-run form is not built yet |
| pfd_offset: detector offset, mean +- 3 sigma of 30 mismatch samples | within +-15 ps | -4.5..5.3 / -9.1..5.5 / -5.3..1.9 ps | `pfd` bench, CI run; schematic |
| duty_cycle: /1 duty | 45..55 % | 49.5 / 50.7 / 49.0 % | `buf` bench (DCO as source), CI run; schematic |
| cin_step (project row): outbuf's tank-side input capacitance step when EN switches, a side | <= 15 aF | 1.05 / 2.27 / 0.40 aF | `buf` bench, CI run; schematic |
| pfd_hysteresis (project row): distance between the flip points after an EARLY and after a LATE decision | <= 1 ps | not yet run in CI (before the detector's fix: 8.38 / 8.76 / 7.79 ps, largest of 30 samples) | `pfd` bench; schematic |
| pfd_decision (project row): the StrongARM's own outputs reach the rails in both directions | within the capture window | not yet run in CI | `pfd` bench; schematic |
| bank_stress, junction_fwd (project rows): coarse bank switch terminals | <= 1.32 V; <= 0.3 V | not yet run in CI | `dco` bench; schematic |
| dco_startup_gain (project row): DCO small-signal start-up loop gain | >= 2.5 | not yet run in CI | `dco` bench; schematic |
| ref_spur | <= -40 dBc | not measured | pending: the spur bench needs the extracted banks |
| model_agreement | <= 20 % | not measured | pending: the C++ model is not built yet |
| cold_lock, jtf_bandwidth, jtf_peaking, jitter | 60 us; 1.5..6 MHz; 1 dB; 1.5 ps | not measured | pending: the C++ model is not built yet |
| jitter_stretch (stretch, gates nothing) | 1.2 ps | not measured | the C++ model is not built yet |
| logic_bench, logic_cases, logic_reset | 0; >= 6; 0 | not measured | pending: the logic bench and reset test are not built yet |
| flow_violations, setup_slack, hold_slack | 0; >= 0; >= 0 | not measured | pending: the logic's flow script is not built yet |

Other figures of the same CI run (schematic), tt / slow / fast: DCO LSB 3.17 / 3.74 / 2.66 MHz,
fine unit 199 / 177 / 227 kHz, swing 0.99 / 0.96 / 1.01 V differential peak, tail current 2.40 /
2.26 / 2.55 mA, coarse unit Q at 3 GHz 59 / 32 / 96; output buffer power 2.86 / 2.44 / 3.25 mW,
CLK1 edge 38 / 52 / 27 ps; detector decision time 5 ps past the flip point 244 / 412 / 154 ps.

The lock transient at tt (same CI run, schematic): released 32.2 ps late in the acquisition gear,
the phase crosses zero after 17 cycles, overshoots to -16.2 ps and is back at zero about 71
cycles after release. The 40-cycle hold window (cycles 35 to 74) falls on that return (design
review N2): /1 is 2999.896 MHz (-34.5 ppm), the largest phase error 16.2 ps.

![lock transient](docs/img/lock_transient.png)

(Made by `python3 docs/plots.py LOOP_PHASE_CSV build/behav/behav_phase.csv LABEL` from the CI
run's `loop_phase.csv` and `make behav`.)

CI's time, bench by bench, is printed at the end of `make test`; the history of CI's time is in
docs/notes/ci-time.md.

## Set-up and use

You need the sign-off command `signoff` (the project's sign-off tool, installed on the machine),
ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, Python 3 and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a last line `SIGNOFF PASS` of `signoff run` is signed off;
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

On a fresh machine two commands do all set-up and work:

    make          # builds the logic for d_cosim, runs the typical closed loop on transistors, prints its figures
    make test     # what CI runs: builds everything, runs the logic tests, prints signoff/pending,
                  # runs signoff on every configuration, then prints elapsed, CPU and each bench's CPU time

`make` ends with `signoff sim`'s own status: it exits 2 after printing lock_typical and power
while model_agreement has no figure (the C++ model is not built yet; design review L5). The gate
is `make test`.

Other targets:

| target | what it does |
|---|---|
| `make behav` | the behavioural closed loop (plan-gain oscillator, ideal divider and detector, the RTL in d_cosim) |
| `make rtl-lint`, `make rtl-test`, `make rtl-synth` | Verilator lint, the loop filter's self-checking bench, synthesis (rtl/README.md) |
| `make cosim`, `make cosim-demo` | the d_cosim model of the loop filter, and its harness check |
| `make char` | the device tables the circuits are sized from (char/README.md) |

While you design, run one bench at one corner: `signoff sim signoff/pll.toml BENCH --corner tt`
(`--samples 0` for the nominal models alone). By hand, `tools/ngrun CORNER benches/BENCH.sp
RUNDIR [--seed N]` runs a plain deck the way the sign-off tool does (with `--seed N`, mismatch
sample N), and `tools/pfd_continuous CORNER SEED|nom RUNDIR` measures the detector's two flip
points with every step a whole transient, a check of the pfd bench's saved-state steps.

## Layout of the repository

| path | what |
|---|---|
| `ip/` | one leaf block a file (hand-written SPICE, each size with its reason) |
| `ip/levels/` | the levels above (`dco`, `pll_analog`), included by decks, never sign-off cells |
| `benches/` | ngspice decks of the blocks (`dco`, `buf`, `div`, `bias`, `cosim_demo`) and the command benches (`pfd.py`, `loop.py`, `loop_behav.py`) with their shared module |
| `rtl/`, `cosim/` | the loop filter and its capture flip-flops; its d_cosim wrapper and harness |
| `char/` | the device tables the circuits are sized from, with their generator |
| `signoff/` | the configurations, the locked limits (a copy of the lock) and the pending list |
| `doc/design_review.rst` | every review finding with its fix, test and state |
| `docs/notes/` | one note a design failure (cause and fix); `docs/img/`: plots |
| `tests/cases/` | test inputs written here (`tests/fixtures/`: files from elsewhere) |
| `tools/` | the by-hand runners and CI's time report |
