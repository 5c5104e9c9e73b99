# kurrin-coil

kurrin-coil is a 3.0 GHz integer-N bang-bang digital PLL, the clock generator of a
general-purpose SoC, in IHP SG13G2 1.2 V CMOS (1.14 to 1.26 V, -40 to 125 C), built at transistor
level on the open kit. A 100 MHz reference is multiplied by N = 30 (a CML divide-by-2 and a TSPC
divide-by-15); a StrongARM bang-bang detector feeds the logic in synthesisable SystemVerilog
(a PI loop filter with three gears and a first-order sigma-delta modulator, a binary band search,
lock detection, a start-up sequencer and registers), which tunes an LC DCO
(complementary cross-coupled sg13_lv pair, a 2.0 nH coil with Q 11) through a 7-bit binary
cap_cmim coarse bank (~3.3 MHz a band) and a 32-unit thermometer MOS-capacitor fine bank
(~165 kHz a unit). The banks are drawn as unit cells of at most 7 x 7 um of metal under
the coil's footprint (circuit-in-the-coil), joined along the coil's innermost turn by a rake
(docs/img/banks_layout.png, "The banks under the coil" below); the loop's benches still simulate
their schematics, the coarse bank written as the 127 unit cells that are drawn (one switch a
unit, each bit's bias once where its plate lines end).
A CMOS output buffer gives /1, /2 and /4 clocks.

What is built: every analog block on transistors (schematic); the whole logic (loop filter,
band search, start-up sequencer, lock detection, gear shift and registers) with a self-checking
bench a module and the reset test; the whole loop, with the whole logic in d_cosim, which locks
at tt; the event-driven C++ loop model around the Verilated logic, fed by block measurements at
each corner, which gives cold start at tt, slow and fast, and the logic's self-checking bench
around it; a quiet bias for the DCO (design review N12) and the model's noise run, which gives
jitter, jitter transfer and phase noise by source at every corner from the sources' simulated
noise (the DCO's ISF and .noise, VBN's .noise, the timing noise of refbuf, the dividers and the
detector, a stated reference); the closed loop on transistors at every corner (the whole loop
at tt, the specification's two-run form at slow and fast, their whole loops by a make target)
with the loop model held against it; each block's shortest bench at the four crossings of the specification's ranges
(docs/crossings.md); both banks drawn under the coil by one gdstk script, with DRC, LVS, a C++
checker of the specification's layout rules and the banks bench on their extraction. On the
drawn banks the DCO misses dco_fmax at every corner: its highest frequency stays below 3.0 GHz.
Not built yet: the extracted banks in the loop; the spur bench; the logic's flow; the datasheet. Each row and part not met or not built yet stands in `signoff/pending` with its
reason.

## Block diagram

```
REFIN 100 MHz --[refbuf]--REF/REFB--+-------------------------------+
                                    |                               | REFB = logic clock
                              D,DB  v                               v
               FB 100 MHz --> [bbpd_sa] --LATE/EARLY--> capture FF --> [ pll_ctrl (SystemVerilog) ]
                   ^                                                    PI, 3 gears, sigma-delta,
                   |          CNT 750 MHz (gated, search only) -------> band search, lock, sequencer,
            [div15_tspc] <-- CK2 1.5 GHz, RSTB (retimed to CK2) <------ registers  |        |
                   ^                                                     CB[6:0]  FT[31:0] (kit-cell drivers)
                   ^                                                     v        v
              [div2_cml]                                       +-- [dco_cbank] [dco_fbank] --+
                   ^   TP/TN 3.0 GHz                           |                             |
                   +---------------------------------- [dco_core] ===== coil (pi model) =====+
IREF 20 uA --[bias_mirror]-- VBN --> dco_core, div2_cml           |
                                                         [outbuf] --> CLK1 3.0 GHz, CLK2, CLK4
```

## Results

Figures of the clean-clone CI run of commit f6a658e (`.ci/run`, whose `signoff run
signoff/pll.toml` ran every bench at tt, slow and fast and ended SIGNOFF OPEN), unless a row says
otherwise. View: schematic = transistor schematics with junction areas and estimated wire loads
(the drawn banks' schematics without them: their wiring is in the extraction); extracted = the
drawn banks as Magic extracts them, capacitance only (the banks configuration); model = the C++ loop model around the Verilated logic, on
the block measurements the model bench makes at the same corner (schematic blocks). Every row not
met or not measured stands in `signoff/pending` with its reason.

The schematic rows (dco_fmin, dco_fmax, band_overlap, the lock rows, cold_lock and the model's
rows) hold on the banks' schematics. On the drawn banks the DCO's highest frequency is below
3.0 GHz at tt, slow and fast, so the PLL does not reach 3.0 GHz and does not lock: failing there
until the banks' range is re-centred ("The banks under the coil" below; `signoff/pending`:
`finding:banks_extracted_range`).

| row | limit | figure (tt / slow / fast) | run, view |
|---|---|---|---|
| dco_fmin: DCO lowest frequency | <= 2.93 GHz | 2.865 / 2.855 / 2.870 GHz | `dco` bench, clean-clone CI of commit e27cf16; schematic (the banks' schematics as drawn) |
| dco_fmax: DCO highest frequency | >= 3.07 GHz | 3.237 / 3.317 / 3.179 GHz on the banks' schematics; failing on the drawn banks at tt, slow and fast, where the DCO does not reach 3.0 GHz (2.922 / 2.956 / 2.889 GHz at CB 0, FT 0) | `dco` bench, clean-clone CI of commit e27cf16; schematic (the banks' schematics as drawn). The drawn banks: the by-hand DCO-level deck of the note "The banks bench", section "Against the oscillating DCO" (not committed), on commit 8a339b6's drawing; extracted |
| band_overlap: least adjacent-band overlap | >= 4 codes | 18.2 / 13.8 / 22.5 codes | `dco` bench, clean-clone CI of commit e27cf16; schematic (the banks' schematics as drawn) |
| lock_typical: phase error holding lock at tt | <= 20 ps | 9.37 ps at tt (the whole loop, `make loop-whole`, before the banks were drawn: 8.48) | `loop` bench as CI runs it (the two-run form at every corner), clean-clone CI of commit e27cf16; schematic (the settling run, its ten transistor cycles checked; the whole logic in d_cosim) |
| power: supply power in lock at tt | <= 35 mW | 7.99 mW at tt (the whole loop before the banks were drawn: 8.03) | `loop` bench as CI runs it (the two-run form at every corner), clean-clone CI of commit e27cf16; schematic (analog blocks and kit cells over the +20 ps run's ten transistor cycles, not the logic's own power) |
| lock: phase error holding lock at every corner | <= 20 ps | 9.37 / 7.05 / 9.47 ps (the whole loop before the banks were drawn: 8.48 at tt, 5.44 at slow) | `loop` bench as CI runs it (the two-run form at every corner), clean-clone CI of commit e27cf16; schematic (the two-run form's settling run, its ten transistor cycles checked) |
| pfd_offset: detector offset, mean +- 3 sigma of 30 mismatch samples | within +-15 ps | -3.9..8.6 / -11.3..7.4 / -3.3..5.5 ps | `pfd` bench, clean-clone CI of commit 117c3f2; schematic |
| duty_cycle: /1 duty | 45..55 % | 49.4 / 50.2 / 49.3 % | `buf` bench (outbuf on a source with the tank's swing, common mode and impedance), clean-clone CI of commit e27cf16; schematic |
| cin_step (project row): outbuf's tank-side input capacitance step when EN switches, a side | <= 15 aF | 1.17 / 2.44 / 0.97 aF | `buf` bench, clean-clone CI of commit e27cf16; schematic |
| pfd_hysteresis (project row): flip point after EARLY less flip point after LATE, every sample | within +-1 ps | -0.08..0.07 / -0.07..0.06 / -0.08..0.09 ps | `pfd` bench, 30 samples a corner, clean-clone CI of commit 117c3f2; schematic |
| pfd_decision (project row): capture window less the longest decision of the StrongARM's own outputs, every sample | >= 0 ps | 4389 / 4088 / 4573 ps (least) | `pfd` bench, 30 samples a corner, clean-clone CI of commit 117c3f2; schematic |
| bank_stress (project row): largest voltage across two terminals of a coarse-bank device | <= 1.32 V | 1.242 / 1.187 / 1.292 V | `dco` bench, clean-clone CI of commit e27cf16; schematic (the banks' schematics as drawn) |
| junction_fwd (project row): largest junction forward bias in the coarse bank | <= 0.3 V | 0.031 / 0.028 / 0.032 V | `dco` bench, clean-clone CI of commit e27cf16; schematic (the banks' schematics as drawn) |
| dco_startup_gain (project row): DCO small-signal loop gain at start-up, least of the range's ends | >= 2.5 | 5.20 / 3.79 / 6.35 | `dco` bench, clean-clone CI of commit e27cf16; schematic (the banks' schematics as drawn) |
| bias_settle (project row): reference cycles for five of VBN's time constants, against the SETTLE register's reset value | <= 768 cycles | 481 / 675 / 383 cycles (VBN's time constant 0.96 / 1.35 / 0.76 us) | `dco` bench, clean-clone CI of commit e27cf16; schematic (the banks' schematics as drawn) |
| banks_overlap (banks configuration): least adjacent-band overlap over every carry read (0/1, 1/2, 3/4, 7/8 and every carry into bits 4 to 6), each in the lower band's own fine step, the two banks alone at 3.0 GHz | >= 4 codes | 17.76 / 13.14 / 21.56 codes; 10.84 at the crossing ss_lv_cold (ss, 1.14 V, -40 C), a corner of the banks configuration | `banks` bench, clean-clone CI of commit 0949b5e; extracted (capacitance only) |
| ref_spur | <= -40 dBc | not measured | pending: the spur bench needs the extracted banks |
| cold_lock: cold start to lock, worst of 136 (17 places across a band x 8 release phases) | <= 60 us | 44.5 / 51.4 / 45.0 us | `model` bench, clean-clone CI of commit e27cf16; model (the width learn before LOCK and the bank's recovery in) |
| en_step_lock (project row): LOCK drops after outbuf's measured EN step in lock | 0 | 0 / 0 / 0 | `model` bench, clean-clone CI of commit e27cf16; model |
| model_agreement: the model against the transistors' response to a phase step | <= 20 % | 8.54 / 15.28 / 6.80 % (against the whole loop before the banks were drawn: 18.34 at tt, 12.22 at slow, `make loop-whole`) | `loop` bench as CI runs it (the two-run form at every corner), clean-clone CI of commit e27cf16; schematic (the two-run form's settling run and ten cycles); model against schematic |
| start_drift (project row, N21): the DCO's drift at fixed codes at the loop decks' first decision | within +-300 kHz/us | -43.7 / -1.9 / +122.4 kHz/us (the whole loop at tt before the banks were drawn: -112.5) | `loop` bench as CI runs it (the two-run form at every corner), clean-clone CI of commit e27cf16; schematic (the two-run form's held-code run) |
| jtf_bandwidth: the tracking gear's jitter-transfer bandwidth | 1.5..6 MHz | 4.23 / 2.83 / 5.77 MHz | `model` bench, clean-clone CI of commit e27cf16 (noise run); model (sources from the schematic blocks) |
| jtf_peaking: its peaking | <= 1 dB | 0.46 / 0.72 / 0.33 dB | same run; model |
| jitter: integrated 10 kHz to 50 MHz at /1 | <= 1.5 ps at tt | 0.367 ps at tt | same run; model, an estimate from simulated sensitivities and device noise |
| vbn_lock (project row, N12): LOCK drops in 50 us of the tracking gear with VBN's noise | 0 | 0 / 0 / 0 | same run; model |
| jitter_stretch (stretch, gates nothing) | 1.2 ps | 0.367 ps at tt | same run; model |
| logic_reset: output bits unknown after reset in Icarus | 0 | 0 (247 before reset) | `logic` bench (reset test), CI run; RTL |
| logic_bench, logic_cases: failed checks, cases of the logic bench around the model | 0; >= 6 | 0 failures, 25 cases (7 listed misses, in `signoff/pending`) | `logic` bench (`signoff sim signoff/pll.toml logic --corner tt`) on the 127-cell bank's measured laws (commit 14b3cb7's tree); model |
| flow_violations, setup_slack, hold_slack | 0; >= 0; >= 0 | not measured | pending: the logic's flow script is not built yet |

bank_stress at fast is VDD (1.26 V) plus a 30 mV dip of an on unit's plate below VSS: an on
switch's gate sits at VDD by design, so the row's margin there is set by the supply, not by the
off-state bias (docs/notes/dco-cbank-offbias.md).

Other figures of the dco bench (clean-clone CI of commit e27cf16; schematic), tt / slow / fast:
DCO LSB 2.88 / 3.60 / 2.38 MHz, fine unit 219 / 202 / 251 kHz, swing 0.98 / 0.97 / 0.97 V
differential peak. Of its run on the 127-cell bank before the banks were drawn (commit 14b3cb7;
schematic with the estimated wire loads): tail current 2.54 / 2.44 / 2.63 mA, coarse unit Q at
3 GHz on 58 / 32 / 92 and off 53 / 86 / 33 (the architecture's unit Q >= 30). The bench costs 695 s of CPU over the three
corners against 595 s for the merged bank run beside it (1.17 times; design review N22,
docs/notes/dco-cbank-cells-start-drift.md). Of the CI run of commit f6a658e: output buffer power
2.87 / 2.45 / 3.27 mW, CLK1 edge 38 / 52 / 27 ps. The detector's offset spread grew with the quiet
bias (slow: -11.3..7.4 ps against -9.7..6.4 before, same 30 samples); its cause was not traced.

### The banks under the coil

![the banks under the coil](docs/img/banks_layout.png)

`make layout` draws both banks (layout/banks.py, one gdstk script with the kit's own PCells
through KLayout) into build/layout/: dco_cbank.gds and dco_fbank.gds, each its own top cell with
the schematic's ports labelled on metal, and banks_coil.gds, both banks under the coil's outline
(a marker on layer 230: the coil stays a pi model, ip/coil.sp). `make layout-check` runs the
project's checker on banks_coil.gds, `make layout-plot` draws the picture above.

How it is drawn (coil: octagonal, 223 um inner flat-to-flat, innermost turn 14 um wide):

| part | where and how |
|---|---|
| unit cell (dco_cbank_unit) | 7 x 7 um: two 1.9 x 3.29 um cap_cmim plates (9.8 fF, Metal5 bottom plates of 3.1 x 4.49 um) and the switch (w 2.5 um, two fingers) between their bottom plates |
| rows | 7 rows of cells at a 10 um pitch (radii 105 to 45 um, 8 / 8 / 8 / 6 / 6 / 4 / 4 cells a side) in the four axis sectors, where the coil's current runs along x or y |
| rake | a TP and a TN finger (TopMetal1, 1.64 um) radially over every column, at the cells' edges; every other column mirrored so that a finger's neighbour across the gap is of its own net; the TP and TN spines (Metal4, 2 um) under the innermost turn, each a C open at the top; the leads at the bottom centre |
| trunks | each row's four lines side by side in the gap on its inner side (Metal2 A, Metal1 VSS, Metal4 B, Metal3 CB, 0.3 um), following the octagon over the west, north and east sectors; each bit a segment from the ring's south-west or to its south-east end |
| hub | each bit's bias (dco_cbank_bias) where its plate lines end, its NMOS row tied to the substrate (VSS) at both ends, VM's divider and its 20 capacitor cells (5.8 um cap_cmim, 7 x 7 um of Metal5 each) |
| plate lines | each bit's drawn for the load a unit that bit 6's give (its bias block's A and B rails, their spacing and length, the block's place, its trunk's run): bits 2 to 6 switch within 0.9 % of a bit-6 unit, bits 0 and 1 about 13 and 5 % less (docs/notes/banks-carry-overlap.md) |
| fine bank | the south sector, rows 1 and 2: two units a cell, each MOS capacitor under its finger; the FT lines radial in the column gaps |
| feeds | CB0..CB6, VDD, VSS up two column gaps of the south sector (Metal3) |

Checks (`signoff run signoff/banks.toml` in the clean-clone CI of commit 0949b5e; extracted =
Magic's extraction, capacitance only; tt / slow / fast, then the crossing ss_lv_cold):

| check | figure |
|---|---|
| DRC, the kit's KLayout deck | 0 on both cells |
| LVS, Magic and netgen against ip/dco_cbank.sp and ip/dco_fbank.sp | match: 461 devices and 11 ports; 64 devices and 36 ports |
| the layout checker (`make layout-check`): unit size, finger direction, every net a tree | PASS: 586 wide-metal pieces within 7 x 7 um, 64 finger runs radial, 65 nets trees |
| banks_overlap: least overlap over every carry read, the banks alone at 3.0 GHz (banks bench) | 17.76 / 13.14 / 21.56; 10.84 codes (extracted; at least 4; each carry in docs/notes/banks-carry-overlap.md) |
| fine unit (band 63), mean band step (CB 0 to 112), the 63/64 band step | 0.218 / 0.185 / 0.260; 0.170 fF; 2.45 / 2.81 / 2.08; 2.87 fF; 2.83 / 3.14 / 2.59; 2.80 fF (extracted) |
| differential capacitance at CB 0, FT 0 | 708 / 734 / 682; 727 fF (extracted; 458 / 474 / 442 at tt / slow / fast on the schematic before the drawing) |

The kit's deck runs rule LU.b (no part of N+ Activ outside NWell more than 20 um from a
substrate tie) on each piece of N+ Activ as a whole: a piece passes if any part of it is within
20 um of a tie. Read for every part, by a KLayout measurement by hand on this drawing (not
committed; the N+ Activ left outside the ties grown by 20 um), no part is left: the farthest lies
11.87 um from a tie in dco_cbank (a bias block's NMOS row, tied at both ends) and 2.88 um in
dco_fbank.

The banks bench's CPU against its line of the ledger: "CI's time" below.

What the drawing adds, from the extraction (tt): 104 fF between TP and TN (the fingers'
sidewalls; 171 fF with both fingers in the middle of the cell, before the fingers moved to the
cells' edges), 127 and 100 fF from TP and TN to VSS (fingers and spines), and 145 / 127 fF from
bit 6's plate lines A6 / B6 to VSS, which raise the off units' capacitance: about 250 fF more
across the tank at CB 0, enough to put the DCO's highest frequency below 3.0 GHz at every corner
(row dco_fmax above, read on commit 8a339b6's drawing; this one holds 1.3 to 1.8 fF less at CB
0, FT 0, under 4 MHz of frequency). The loop's benches still
simulate the schematic, whose range the fixed cells centre; the range is re-centred when the loop
takes the extraction (signoff/pending: `finding:banks_extracted_range`).

The extraction gives capacitance only (as the specification asks), so it does not show the
spines' resistance: Metal4 spines 2 um wide, ~18 Ohm end to end a half, which an estimate from
the drawn geometry puts at a bank Q near 6 against the coil's 11; the spines move to TopMetal1
with the re-centring (signoff/pending: `finding:banks_spine_resistance`).

The fine unit's step on the extraction runs on the kit's post-layout model (pre_layout=0),
which switches a third less charge at minimum length: the unit's MOS capacitors are 0.155 um long
for it (docs/notes/dco-fbank-post-layout-step.md).

#### Area, counted whole (design review N24)

| part | area, um2 | how counted |
|---|---|---|
| the banks under the coil | 0 of the die beyond the coil's own footprint (67,200 um2 outer, 41,200 inner) | drawn |
| the same cells outside the coil | about 19,400 | drawn cells on their 10 um pitch: 136 coarse cells and 16 fine cells at 100 um2 each, the seven bias blocks (2,250 um2 of their boxes, plus 30 % for their wiring), VM's 20 capacitor cells at an 8 um pitch (1,280) |
| bias_mirror | 10,945 | device area from the schematic (tools/ip_area): 10,944 um2 of it the MOS capacitor on VBN |
| dco_core | 8,452 | device area: 8,000 um2 of it the tail's gate |
| div2_cml | 1,670 | device area |
| outbuf, refbuf, bbpd_sa, div15_tspc | 154, 6, 7, 12 | device area |

Device area is the devices' own gate, plate or body area (`python3 tools/ip_area`), a lower
bound on a drawn block. Outside the coil the analog blocks hold at least 21,250 um2, against the
~19,400 um2 the banks would take there: moving the banks under the coil saves about half of the
analog area, not all of it. The next block for under the coil by the same rules is the bias
mirror's MOS capacitor on VBN (about 10,900 um2 of gate, the filter capacitance the circuit-in-
the-coil paper's conclusion names), cut into cells of at most 7 x 7 um of metal with its plate
lines as trees.

### The detector

`pfd` bench, 30 mismatch samples a corner, CI run of commit 1716903; schematic. The bench drives
the detector as the loop does (REF through refbuf, FB from div15_tspc on CK2 from div2_cml on a
3 GHz source with the tank's swing, capture flip-flops on REFB) and reads the StrongARM's own
outputs; benches/pfd.py says how.

| figure, mean (least..greatest) | tt | slow | fast |
|---|---|---|---|
| flip point after EARLY, ps | 2.52 (-2.29..5.61) | -1.65 (-9.07..3.11) | 1.16 (-2.19..3.52) |
| flip point after LATE, ps | 2.50 (-2.22..5.54) | -1.66 (-9.01..3.04) | 1.18 (-2.25..3.58) |
| hysteresis, ps | 0.02 (-0.07..0.07) | 0.02 (-0.07..0.07) | -0.01 (-0.08..0.07) |
| offset, ps; sigma | 2.51; 1.81 | -1.65; 2.68 | 1.17; 1.33 |
| longest decision of the StrongARM's outputs, ps | 445 (419..475) | 658 (621..697) | 319 (300..341) |
| capture window, ps | 4869 | 4797 | 4917 |

A hysteresis smaller than the bisection's 0.125 ps step is no hysteresis; its sign is where the
brackets fall. Before the detector's fix the hysteresis was 7.1 to 7.5 ps (mean, every corner;
docs/notes/pfd-memory.md).

### The transistor loop at tt

The whole loop at tt as an earlier CI ran it (the merged coarse bank; `make loop-whole` runs it now, and
its figures on the 127-cell bank are under "The closed loop at every corner"); schematic. The whole logic (`pll_ctrl`) runs in d_cosim, set
through its register bus to a manual start (the band and fine code of the run's dco fit, corrected
by its pre-runs: band 65 and 11.02 codes; search and restart disabled; the acquisition gear forced,
Kp 3 codes and Ki 1/16 from GAIN_ACQ's reset value; lock count 16) and enabled 18.0 ps late. The
phase falls on the slew, crosses zero, and the bench reads settling from the waveform: settled 7
cycles after release (the phase inside -4.5 to 11.2 ps from then on, the envelope of the last 20
cycles widened by two proportional steps). The 40-cycle hold window (cycles 7 to 46) starts there:
/1 is 3000.077 MHz (+25.7 ppm), the largest phase error 9.87 ps, supply power 7.96 mW. The
window's first cycles still lie on the slew, so the figure is pessimistic. At the hold window's end
the logic's LOCK is 1, the gear 0 (forced) and CAL_FAIL 0.

| figure, read from the loop's own waveform | loop (tt, nominal) | `pfd` bench (tt, nominal) |
|---|---|---|
| flip point after LATE, ps | 2.95 (2.77..3.14, 30 decisions) | 2.91 |
| flip point after EARLY, ps | 3.15 (2.83..3.48, 20 decisions) | 2.86 |
| hysteresis, ps | 0.20 | -0.05 |
| StrongARM decisions short of the rails | 0 of the run's decisions | - |
| longest decision of the StrongARM's outputs, ps | 438 | 460 (0.125 ps past the flip point) |
| latency, decision to fine code, reference cycles | 1.501 to 1.502 (10 reversals) | 1.5 in the model |

The loop's and the bench's flip points agree within 0.29 ps (design review N6 asks 1 ps). The
bench's column is the `model` bench's detector run in the same CI run (benches/pfd.py's prime run
and sessions, the nominal sample at tt), which measures the same flip points at every corner.

A bang-bang loop's trajectory moves with any change of its gains and time steps: with the plan's
Kp of 2 codes the same circuit settled in 15 cycles and held 10.28 ps (CI run of commit
3731353); Kp 3 (docs/notes/model-acquisition-gain.md) takes bigger steps and a larger limit
cycle.

The DCO at fixed codes drifts in the loop deck, more on the quiet bias than before: +1.45 MHz/us
with VBN at its DC point, -2.06 MHz/us with the preset the bench interpolates (-1.08 MHz, 5.4
fine codes, over the closed loop; -0.35 MHz/us on the former bias). VBN and the diode's node now
move together (VBN - V(IREF) stays 0.000 mV) while the ~190 pF filter settles with its 0.96 us time
constant, and the deck presets VBN alone; the integral follows the drift
(docs/notes/loop-bank-start.md). The loop's flip points above are read on this drifting run;
presetting the whole bias network's state is not built yet; the model started from the loop's state
(below) carries none of that drift (docs/notes/loop-held-drift.md). The behavioural loop (`make behav`,
plan-gain oscillator, ideal divider and detector, the same whole logic in d_cosim; model of the
plan, not a transistor figure) settles from 17.8 ps in 8 cycles and holds within 6.3 ps.

![lock transient](docs/img/lock_transient.png)

(Made by `python3 docs/plots.py LOOP_PHASE_CSV SETTLE build/behav/behav_phase.csv LABEL` from
the CI run's `loop_phase.csv`, its settle_cycles (7) and `make behav`.)

CI's time in the clean-clone run of commit 6c788f9 (`CI=true HOME=$(mktemp -d) bash .ci/run` on a
clone, on this 8-core machine, nothing else running): green (banks SIGNOFF PASS; pll SIGNOFF
OPEN, both faults caught), 50.9 minutes (48.5 of it in `make test`) and 3.17 CPU-hours (11,397 s,
the kernel's count): inside the 60 minutes, over the 3 CPU-hours (`signoff/pending`: `ci:budget`).
Its rows read as the Results table gives them (each row's worst and range in the signoff report).
The longest run, a corner of the loop, took 27.8 minutes of the 30 a run may take. Each bench's
CPU (sampled, 10,988 s of the 11,397) against its line in the ledger (architecture, "Sign-off
and CI"; the lines are for the banks extracted):

| bench | runs | CPU, s | longest run, min | line, s | 0949b5e, s | 947f654, s | 1d75c1c, s | e27cf16, s |
|---|---|---|---|---|---|---|---|---|
| loop (the two-run form at tt, slow and fast) | 3 | 5,023 | 27.8 | 2,800 (missed) | 4,956 | 3,932 | 4,832 | 3,481 |
| model and its fault's rerun | 6 | 2,643 | 7.9 | 1,700 (missed) | 2,475 | 2,057 | 2,629 | 1,767 |
| pfd (30 samples a corner) | 90 | 1,817 | 0.5 | 1,200 (missed) | 1,523 | 1,287 | 1,845 | 1,202 |
| dco | 3 | 862 | 5.2 | 1,000 | 749 | 684 | 917 | 596 |
| banks (the bench at tt, slow, fast and ss_lv_cold; DRC, LVS, extraction and the layout fault under "the rest") | 4 | 459 | 2.4 | 500 | 407 | 327 | 617 (405 and 489 run alone) | 219 (three corners, 13 codes) |
| buf | 3 | 38 | 0.2 | 100 | 33 | 25 | 32 | 25 |
| the rest (builds, module benches, model tests, checker, layout, logic, DRC, LVS) | - | 146 | - | 250 | 147 | 118 | 148 | 102 |

The run of commit 0949b5e, the same drawing (layout/banks.py reordered only): green, 49.7 minutes
and 2.96 CPU-hours (10,666 s), every figure of both configurations the same to the last digit.
The run of commit 947f654, before the bias blocks' second substrate tie: green, 39.6 minutes and
2.45 CPU-hours (8,818 s), with the same rows and the same banks bench figures; the runs of this
day took 1.1 to 1.5 times its CPU in every bench, the loop's and the model's, whose circuits and
code they left as they were, among them (the machine ran slower).

The run of commit 1d75c1c: green, 50.3 minutes and 3.16 CPU-hours (11,392 s), over the 3: every
bench whose code it left as it was printed the figures of the CI of commit e27cf16 to the last
digit at 1.39 to 1.54 times its CPU there (the machine ran slower then), and a by-hand DCO run of four
ngspice processes shared the machine for its first 15 minutes (the banks configuration took 617
s there; run alone on the same clone with `BENCH_PROCS=1 python3 tools/benchtime -- signoff run
-j 7 signoff/banks.toml`, 433 s, and 521 s for its successor, the bench 405 and 489 s of them).

The run of commit e27cf16, on the former banks bench: green, 50.2 minutes and 2.12 CPU-hours
(7,628 s), the last column. The run of commit deac6e6 (the coarse bank's plates sized by bit,
taken back: docs/notes/banks-carry-overlap.md) FAILED: cold_lock at slow, jtf_bandwidth at fast
and the loop's comparison at slow, on a schematic whose bank was no longer binary.

The run before e27cf16's, of commit 76b7fcf, failed on the model bench at slow (the ISF run's kicks,
docs/notes/noise-dco-isf-slow-drift.md): 51.9 minutes, 7,803 s. The wall time rose from the 33.5
minutes of commit 117c3f2 with the same benches' CPU: signoff/banks.toml runs before pll.toml, and
the loop's and model's runs were slower in wall on this day's machine (the longest 26.1 minutes
against 20.9); the pfd bench's 1,202 s against 898 s on the same code is the machine's speed.

Earlier runs, before the banks were drawn: commit 117c3f2 green, 33.5 minutes, 7,306 s.
A second clean-clone run, of commit 4756ffc (the pfd bench's reading factored, notes; every figure
the same to the last digit): green, 32.1 minutes, 7,139 s; loop 3,540 s (19.7 minutes the longest
run), model 1,575, pfd 946, dco 603, buf 23, the rest 79. A third, of commit 3cb330f (the pfd
bench's step decks factored; the same figures): green, 32.1 minutes, 7,133 s; loop 3,350 s (18.8 minutes the longest run), model
1,655, pfd 1,025, dco 635, buf 23, the rest 81. The commits after it change documents and
comments only.

What cut it: `make signoff` runs seven bench runs at once (`signoff run -j 7`) and each bench one
ngspice process at a time (BENCH_PROCS=1), where the tool's default and the benches' own
workers kept well over eight processes on eight cores, whose kernel then counts ~1.5 times the
CPU for the same work (docs/notes/ci-time.md); the pfd bench's search on the bisection's lattice
(4.2 + 2 steps at tt for 7 + 4, each stopped at the rails: docs/notes/pfd-bench-runtime.md); the
buf bench on a source with the tank's swing, common mode and impedance
(docs/notes/outbuf-first-cut.md); the model bench's recovery pair and anchors shorter
(docs/notes/model-bench-cpu.md); the two-run form at tt, tt's whole loop a make target. The loop
stays over its line: its two-run form costs ~1,170 s a corner on this machine (a held-code run
and two ten-cycle runs of pll_top at ~2 s of CPU a simulated ns), and the three attempts at it
are in docs/notes/loop-corners-ci.md; `signoff/pending` keeps ci:budget for it. `make test`
prints these at its end; their history is in docs/notes/ci-time.md.

### The closed loop at every corner

Rows lock (loop.hold_err_ps <= 20 ps at tt, slow and fast), lock_typical, power, start_drift and
model_agreement. CI's `loop` bench runs the specification's two-run form at every corner (design
review R10, N8, N26): tt's whole loop took 31.7 minutes of a run's 30 in the clean-clone CI of
commit d54b46f, and CI 3.70 CPU-hours of its 3. `make loop-whole` runs the whole loop at tt
(`LOOP_CORNERS` for others), recorded below beside the two-run form (docs/notes/loop-corners-ci.md).
The two-run form:

- the dco fit's four runs and the bank's steady state under the fit's swing (one off unit, 400 ns:
  pllsim.bank_steady), then two 45 ns pre-runs of pll_top at the fit's preset side by side, VBN
  preset at two levels: the VBN preset at which VBN rests, the bank's kick at the start
  (pllsim.bank_kick) and the fine preset's correction (the loop deck's DCO sits 2 to 5 MHz from
  the fit's law); a held-code run of pll_top at the corrected codes, started at the bank's and
  VBN's steady state, gives the DCO's frequency at the exact start codes at the first decision
  (N14), its drift at fixed codes there (start_drift_khz_us: N21, N27), FB's rise and refbuf's
  delay;
- ten reference cycles of pll_top from +20 ps and from -20 ps in the acquisition gear, REF placed
  on the held run's FB edges and the logic released within the cycle before (R10). Each must end
  with ten FB edges, as the held run has, and a correction (FB - REF less the held run's at the
  same REF edge) of the right sign, or hold_err_ps is not printed;
- the settling run (benches/settle.py; docs/notes/loop-settling-run.md): refbuf, bbpd_sa, the
  capture flip-flops and the kit's bank drivers on transistors, the whole logic in d_cosim, one
  behavioural stand-in for the DCO and the dividers (the corner's dco fit read from the drivers'
  outputs and set to the held run's start frequency; its phase a node; FB its /30 with the
  transistor FB's measured rise, through the divider's last inverter's resistance and
  junctions); from 18 ps late, settled and held 40 cycles as the whole loop. hold_err_ps and the
  in-loop figures come from it; the supply power from the +20 ps transistor run's ten cycles.

On the 127-cell coarse bank, the decks started at the bank's and VBN's steady state (design
review N21, N22, N27; docs/notes/dco-cbank-cells-start-drift.md). Runs (schematic): the two-run
form at every corner as CI runs it, whose figures the clean-clone CI of commit 117c3f2 gave again
to the last digit (`signoff sim signoff/pll.toml loop --corner tt,slow,fast`); tt's whole loop as
`make loop-whole` runs it (`LOOP_FORM=whole signoff sim signoff/pll.toml loop --corner tt` on
commit 5de4812, whose whole form is the same: 1,661 s of CPU and 21.8 minutes on a quiet machine,
the same figures as tt's whole loop in the CI of commit d54b46f); the whole loop at slow
(`LOOP_FORM=whole`, commit 14b3cb7's benches). The walls below are of runs on a busy machine:

| figure | tt whole | tt two-run | slow whole | slow two-run | fast two-run |
|---|---|---|---|---|---|
| start_drift_khz_us (project row, within +-300): the DCO at fixed codes, 20 to 45 ns | -112.5 | +52.6 | -17.1 | -11.9 | -217.6 |
| lock: largest phase error over the hold window, ps (<= 20) | 8.48 | 9.19 | 5.44 | 5.69 | 7.38 |
| settled, cycles after release | 7 | 6 | 10 | 9 | 7 |
| supply power, mW | 8.03 | 7.99 | 7.04 | 7.00 | 8.99 |
| model_err_pct (<= 20); two-run: settling run; ten cycles +20 / -20 | 18.34 | 16.71 | 12.22 | 12.92; 0.98 / 7.61 | 10.34; 7.50 / 5.73 |
| its largest part | limit cycle pp | - | limit cycle pp | - | - |
| wall of the run, s | 2,193 | 1,372 | 2,143 | 1,276 | 1,372 |

The walls are of a machine running four other benches beside these: tt's whole loop took 36.6
minutes there; in CI's clean-clone run of commit d54b46f it took 31.7 minutes, over the 30 a run
may take (the figures are the same there). In the clean-clone CI of commit 117c3f2 each two-run
corner took up to 20.9 minutes, one ngspice process at a time ("CI's time" above).

The whole loop at slow now agrees with its model within 12.2 % (37.8 % on the merged bank with
the decks started off their steady state): the slew within 0.3 %, the first crossing within
0.1 %; the whole loop at fast was not run again. Before the steady start the same benches
printed start drifts of -4,465 / -6,850 / -2,637 kHz/us (tt whole, slow and fast two-run, the
127-cell bank with the fit's window as presets).

The merged bank's runs, before:

| figure | tt whole | tt two-run | slow whole | slow two-run | fast whole | fast two-run |
|---|---|---|---|---|---|---|
| start error at the first decision, ps | 17.99 | 18.04 | 19.84 | 17.99 | 17.16 | 18.02 |
| settled, cycles after release | 7 | 7 | 12 | 9 | 5 | 6 |
| lock: largest phase error over the 40-cycle hold window, ps (<= 20) | 9.87 | 7.87 | 5.69 | 5.21 | 10.13 | 8.52 |
| /1 over the hold window, ppm | +25.7 | +10.2 | +16.3 | +15.6 | +14.0 | +23.7 |
| LOCK at the window's end | 1 | 1 | 1 | 1 | 1 | 1 |
| in-loop flip point after LATE / EARLY, ps | 2.95 / 3.15 | 3.23 / 2.99 | -1.19 / -0.98 | -0.40 / -0.26 | 1.52 / 1.31 | 1.09 / 0.79 |
| latency, reference cycles | 1.502 | 1.502 | 1.502 | 1.503 | 1.502 | 1.503 |
| supply power, mW (whole: the hold window; two-run: the +20 ps run's ten cycles) | 7.96 | 7.97 | 6.96 | 6.93 | 8.95 | 8.92 |
| ten cycles from +20 / -20 ps: FB edges, correction at the tenth, ps | - | 10, -16.10 / 10, +12.21 | - | 10, -14.22 / 10, +9.89 | - | 10, -14.98 / 10, +17.99 |
| the model's start: the fit's law less the measured frequency at the start codes, kHz | -76 | +3,432 | +2,158 | +2,143 | -1,094 | +1,315 |
| model_err_pct (<= 20): whole loop; two-run: settling run; ten cycles +20 / -20 (the largest is the figure) | 11.63 | 18.78; 2.15 / 1.59 | 37.83 | 10.63; 1.73 / 6.49 | 14.69 | 7.25; 2.28 / 3.90 |
| its largest part (settle form) | slew | limit cycle pp | slew | limit cycle mean | overshoot | limit cycle pp |
| wall of the run, s | 1,864 | 868 | 1,472 | 797 | 1,520 | 878 |

Runs of this table (the merged bank): tt whole, slow and fast two-run: the `loop` bench in the CI run of commit d2b7898 (below);
slow and fast whole: the same bench in the CI run of commit 1006aad (`make loop-whole` runs it
now); tt two-run: the bench with the two-run form at every corner, commit fc65d82, its
model_err_pct recomputed on the same files with the loop_compare of commit d2b7898 (the first
overshoot against the step; against the swing, as at fc65d82, it read 35.6 %). All schematic;
the settling run's oscillator and dividers are behavioural.

Read from the waveforms:
- The lock rows hold at every corner in both forms; the two forms' largest phase errors lie
  within 2 ps of each other.
- On the merged bank, at slow the model missed its agreement with the whole loop: it slews 2.14 ps
  a cycle where the transistors slew 1.55 (fine codes 6 down to 2), and its limit cycle sits 1.3 ps lower
  (docs/notes/model-agreement-slow.md). The
  dco level's fine law is linear there (185 / 175 / 185 / 180 kHz a code from FT 0 to 10 at band
  71, slow), so the static law is not the cause; the model with the fine gain scaled by 0.75
  matches the slew but not the limit cycle's level, and the held-code run's drift taken as a
  lasting ramp slows its slew but leaves no limit cycle. A drift that lasts longer at slow than
  the 60 ns it takes at tt would fit both; a 535 ns held-code run showed it
  (docs/notes/model-agreement-slow.md). On the 127-cell bank, the deck started at its steady
  state, the whole loop at slow agrees within 12.2 % (above).
- The two-run form at slow, which the row reads there, agrees with its model within 10.6 %: its
  settling run's stand-in DCO obeys the fit's law and has no drift, and its ten transistor cycles
  (fine codes 21 to 17) stay in the middle of the bank, where the model agrees within 6.5 %. Its
  in-loop flip points (-0.40, -0.26 ps) sit 0.6 to 0.8 ps above the whole loop's and the detector
  bench's (-1.03, -1.09 ps, the model's): the stand-in drives FB through the tt resistance of
  div15_tspc's last PMOS, and the detector's kickback on FB meets a different source. At tt and
  fast the two forms' flip points agree within 0.5 ps.
- At tt the two-run form's comparison with its model reads 18.8 % (the limit cycle's
  peak-to-peak over three periods; the whole loop's 11.6 %). `make model-compare-sweep` finds
  the limit cycle's peak-to-peak over 20 % in 39 of 3,025 comparisons of the model against
  itself with its flip points moved by up to 0.1 ps (23.5 % at most, 5 of 121 starts): over
  three or four periods one decision that goes the other way moves it that far.
- The held-code runs drifted on the merged bank: -1.6 to -2.3 MHz/us at tt and slow, +3.1 to
  +3.9 MHz/us at fast and in the two-run form at tt (docs/notes/loop-held-drift.md). On the
  127-cell bank, started at its steady state, they drift -218 to +53 kHz/us (above).

### The model against the transistors

Row model_agreement (loop.model_err_pct <= 20 %, every corner). The `loop` bench runs the loop
model (`build/model/loop_compare`, model/compare.h) from the state of each transistor run it
compares: the same register sequence and presets, the same phase error at the first decision
after release, and the DCO at the frequency that a held-code run of the same deck measures at
the run's exact start codes at that decision (design review N14; the law gives only the code
steps, and its own error there is printed as `*_law_start_err_khz`). The model's parameters come
from short block runs in the same bench at that corner: its own dco fit (the law) and the model
bench's dco_step, pfd and divider runs (the code lag, the detector's flip points and decision
times, the dividers' and REFB's delays), never from a run it is compared with (N10).

The measure. A bang-bang loop's limit cycle is not deterministic: one decision near the flip
point can go either way, and two limit cycles of the same mean, swing and period a few cycles
out of step differ by up to 40 % of the step (N20). So the response is compared point by point
only up to its first overshoot, and the limit cycle by its statistics. On each side, from its
own phase a decision (FB - REF at the detector): the turns of the phase (a zigzag with a
hysteresis of a quarter of its last 20 cycles' range); the limit cycle over whole periods from
the second turn on, and its mean as the level the loop settles about (the detector's flip
point, about +3 ps at tt, not 0).

| component | what | in % of |
|---|---|---|
| slew_err_pct | phase change a cycle over the slew, 80 % to 20 % of the way from the start to the level | the transistors' slew |
| cross_err_pct | the first crossing of the level, a fractional cycle index | the transistors' crossing |
| overshoot_err_pct | the first overshoot past the level | the transistors' step: their start less their level |
| lc_mean_err_pct | the limit cycle's mean | the transistors' peak-to-peak (the mean can be near 0) |
| lc_rms_err_pct | its rms about the mean | the transistors' rms |
| lc_pp_err_pct | its peak-to-peak: the mean of its maxima less the mean of its minima | the transistors' |
| lc_period_err_pct | its decision period: cycles between turns of one kind | the transistors' |
| corr_max_err_pct (ten cycles) | the correction, each cycle's FB - REF less the held-code run's at the same REF edge, point by point | the transistors' correction at the tenth cycle |

model_err_pct of a comparison is the largest of its components; the bench's model_err_pct is
the largest of its comparisons: the whole loop's at tt; at a two-run corner the settling run's
and the two ten-cycle runs'. `make model-test` shows the measure fails a wrong model: on the tt
law from +18 ps, the fine gain doubled gives 107 % and the code lag a reference period longer
76 %, while the flip points moved by up to 0.1 ps give 0.00 %; in ten-cycle form the gain
doubled gives 84 and 100 %. The statistics of a short limit cycle are the weak part: `make model-compare-sweep` (121 starts
from 15 to 21 ps, flip points moved by up to 0.1 ps, 3,025 comparisons) finds the peak-to-peak
over 20 % in 39 of them (23.5 % at most, from 5 starts), where one decision that goes the other
way over three or four periods moves it. The first overshoot, first weighed against the
transistors' peak-to-peak, was over 20 % from 11 starts (35.4 % at most: the decision at the
crossing within 0.1 ps of a flip point moves it by a whole slew step); against the step it
answers, as N20 weighs a point of the response, it stays under 14.2 % (docs/notes/model-compare.md).

### The crossings

`make crossings` runs each block's shortest bench once at the four crossings that the
specification's ranges allow (ss at 1.14 V and -40 C; ff at 1.14 V and 125 C; ss transistors with
bcs passives at 1.14 V and 125 C; ff with wcs passives at 1.26 V and -40 C) through the sign-off
tool with a configuration outside signoff/ (char/crossings/crossings.toml); docs/crossings.md is
the generated table with every figure against its row. Its last run: 24 runs, 18 pass, 1 miss,
5 crash (1,457 s of CPU for the first run, 8.3 minutes on 3 cores). The miss and the crashes stand
in `signoff/pending` (keys crossing:*): the DCO's lowest frequency is 2.960 GHz at ss with bcs
passives (dco_fmin <= 2.93); div2_cml stops dividing between 3.3 and 3.4 GHz there (the div
bench's 3.6 GHz run; the DCO's top is 3.325 GHz there); the pfd bench can't run at a corner it
has no constants for (its stand-in with the locked corner's constants meets every pfd row at all
four). The div bench found no operating point at ss and -40 C until it got a 1 TOhm shunt.

### Jitter, jitter transfer and phase noise

ngspice has no periodic noise analysis and its devices are silent in transient, so these figures
are estimates: the sources' densities come from simulated sensitivities and device noise at each
corner (schematic), and the loop model (model view) runs them through the Verilated logic's own
bang-bang decisions and sigma-delta modulator. The `model` bench makes them (the noise run of
`build/model/pll_model`, below), in the clean-clone CI run of commit 9ae4356; the tracking gear's
gains are the registers' reset values (GAIN_TRK Kp 9/64, Ki 1/512; RUN_TRK 384).

| figure (model) | limit | tt | slow | fast |
|---|---|---|---|---|
| jtf_bandwidth: the jitter transfer's -3 dB, MHz | 1.5..6 | 3.93 | 2.77 | 5.57 |
| jtf_peaking: its largest gain, dB | <= 1 | 0.47 | 0.74 | 0.33 |
| jitter: integrated 10 kHz to 50 MHz at the /1 output, ps rms | <= 1.5 at tt (1.2 stretch) | 0.371 | 0.301 | 0.494 |
| vbn_lock (project row, N12): LOCK drops in 50 us of tracking with VBN's noise | 0 | 0 | 0 | 0 |
| the phase error's standard deviation in that run, ps | - | 0.21 | 0.17 | 0.39 |
| with every source: LOCK drops in 13 ms; the detector's error, ps rms; its largest, ps; the longest run of one decision | - | 0; 0.47; 8.1; 182 | 0; 0.55; 3.8; 40 | 0; 0.54; 10.4; 218 |

Jitter by source at tt, ps rms over 10 kHz to 50 MHz (each source's own spectrum times its
measured transfer to the output; quantisation is the rest of the total): VBN from the bias's
devices 0.185, VBN from IREF's stated noise 0.145, the DCO's pair 0.087, tail 0.110, bank switches
0.021, coil 0.043, the reference 0.054, refbuf 0.037, the dividers 0.086, the detector 0.009,
quantisation (bang-bang and modulator) 0.221; in all 0.371.

![phase noise by source](docs/img/phase_noise.png)

(Made by `python3 docs/plots.py phase-noise CSV LABEL` from the table `build/model/pll_model
tests/cases/model/tt.params CSV` writes, on the parameters of `make model-cases` of commit
6605787, before the coarse bank's recovery keys: its title's 0.372 ps; the CI run of commit
9ae4356, with the same noise keys, gives 0.371 ps and the same sources within 0.002 ps. Not
redrawn: matplotlib is not on this machine.)

What you must give the IP for these figures:

| input | what the figures assume |
|---|---|
| IREF, 20 uA into the IREF pin | noise at most 1.5 pA/rtHz white with a 1/f corner at 10 kHz (about the mirror diode's own channel noise at 20 uA); it contributes 0.145 ps of the 0.371 at tt |
| REFIN, 100 MHz | a low-noise crystal oscillator: L(f) = -80, -110, -135, -150, -157, -160 dBc/Hz at 10 Hz, 100 Hz, 1 kHz, 10 kHz, 100 kHz and 1 MHz, -160 beyond (0.16 ps rms over 10 kHz to 50 MHz at 100 MHz) |

The bias (ip/bias_mirror.sp, docs/notes/bias-quiet-vbn.md): the mirror unit is sg13_lv_nmos
w=16u l=4u (the diode, the DCO tail's 125 units and div2_cml's 2 x 10), with a 170-unit MOS
capacitor and a 0.38 kOhm filter resistor, about 190 pF on VBN and a 0.96 / 1.35 / 0.76 us time
constant; its gate area is about 20,200 um2 (capacitor 10,880, mirror units 9,344). VBN carries
6.36 / 7.55 / 5.33 uV rms (1 kHz to 100 MHz), against 29.0 / 33.0 / 25.7 uV before.

## The logic

`pll_ctrl` (rtl/, one module a file; rtl/README.md) runs on REFB and starts the PLL itself. After
reset, with CTRL.EN at 1 (its reset value), it:

1. waits SETTLE reference cycles for the bias (at least five of VBN's time constants, which the
   `dco` bench prints as bias_settle_cycles at every corner: design review L7);
2. searches the band: binary over CB[6:0] with the fine code at mid-scale, counting CNT (750 MHz,
   CNTEN high) over 256 reference cycles a trial against 1920 (R9); 19.0 us, 21.8 us when band 0
   needs its own trial;
3. restarts the divider: RSTB released on a REFB edge, retimed to CK2 in pll_analog (FB's first
   rise 8 CK2 periods later: 0.9 to 1.6 ns after REF on the measured blocks, R4);
4. acquires in the acquisition gear; at the first LOCK_CNT good cycles (decisions toggling
   within the gear's run limit, the integral off its clamps) it learns the band step's width
   before LOCK may rise: it steps to the neighbour band towards the nearer end of the band,
   acquires there, takes WIDTH as the difference of the two settled integrals and steps back
   (design review N18; where the neighbour can't hold the target, WIDTH keeps its value). Then
   it shifts down to settling and tracking each time the lock detector counts LOCK_CNT good
   cycles; LOCK rises at the first of these;
5. walks the band by one when the integral sits at a clamp for WALK cycles, moving the integral by
   the transition width (second review, case 1) so that the DCO's frequency is kept, and relocks
   in place from the acquisition gear: the state stays run and the divider runs on, so the
   phase removed so far is kept (LOCK drops); searches again after WALK.max walks;
6. while tracking, steps the band by one when drift takes the integral to 27 or 5 codes and the
   step lands inside [6, 26] codes, with loss of lock held off for HOLDOFF cycles: the first
   16 x GAIN_STEP[15:12] of them in the step gear (Kp 3, Ki 1/8), which absorbs a width a few
   codes off and the coarse bank's recovery, the rest in the settling gear; it learns the
   transition's width from where the integral settles (R6);
7. drops LOCK on a run of one sign longer than the gear allows, or in tracking on the third run
   in a row longer than RUN_TRK / 4 (a loop slipping cycles), and relocks from the current band
   (a walk before the relock's first LOCK_CNT good cycles restarts the divider, so the phase the
   slip left is dropped);
8. raises CAL_FAIL, holds the codes at the nearest end and gives no LOCK where no band reaches
   the target.

Where this departs from the architecture (its "Blocks" section, band walk, drift and lock): a
walk made after a loss of lock, before the relock qualifies, goes through a divider restart (the
architecture keeps the divider running at every walk; after a slip the phase is already lost,
and slewing it out against a clamp on the new band made the walks run away:
docs/notes/logic-relock-after-slip.md); a drift step's hold-off starts in a step gear of its own
before the settling gear; and where the neighbour band can't hold the target at the first
qualification (the slow law's mid-band target), the width is not learned before LOCK and the
first drift step runs on WIDTH's reset value, carried by the step gear (docs/notes/logic-width-learn.md).

Pins of `pll_ctrl`:

| pin | dir | what |
|---|---|---|
| clk | in | REFB, 100 MHz |
| rst_n | in | reset, active low, asynchronous assert, released on REFB through two flops |
| cnt | in | CNT from its kit buffer (the search counter's clock) |
| late_q, early_q | in | the detector's decisions from their capture flip-flops on REFB |
| we, addr[3:0], wdata[15:0] | in | register write, taken at REFB's rise |
| rdata[15:0] | out | the register at addr |
| cb[6:0], ft[31:0] | out | coarse code and fine thermometer (a bit at 1 adds capacitance), flop outputs |
| cnten, rstb | out | search counter enable; divider release (low holds the /15 in preset) |
| lock, cal_fail, gear[1:0] | out | LOCK, CAL_FAIL, the gear in use (0 acquisition, 1 settling, 2 tracking, 3 a drift step's first cycles) |

Registers (a write takes effect at the REFB rise with WE = 1; a read shows the register at ADDR
at once; fine codes in 5.11, 0x8000 = 16.0 codes; a reference cycle is 10 ns):

| addr | name | access | bits (reset) | what it does |
|---|---|---|---|---|
| 0x0 | CTRL | R/W | [0] EN (1), [1] MANUAL (0), [2] SEARCH_DIS (0), [3] RESTART_DIS (0), [4] GEAR_OVR (0), [6:5] GEAR (0) | EN 1: calibrate and run; 0: idle (codes follow MAN_CB and MAN_FT, divider held unless RESTART_DIS, LOCK and CAL_FAIL cleared). MANUAL: start from MAN_CB and MAN_FT without a search. SEARCH_DIS: never search (start from MAN_CB at 16.0 codes; a failed walk gives CAL_FAIL). RESTART_DIS: never hold or restart the divider. GEAR_OVR: run in GEAR (0 acquisition, 1 settling, 2 tracking, 3 step), and no width learn before LOCK |
| 0x1 | MAN_CB | R/W | [6:0] (64) | coarse band when idle, at a manual start, and with SEARCH_DIS |
| 0x2 | MAN_FT | R/W | [15:0] (0x8000) | integral when idle and at a manual start, fine codes 5.11 |
| 0x3 | SETTLE | R/W | [15:0] (768) | bias-settle wait after EN, reference cycles (0: none); five of VBN's time constants need 481 / 675 / 383 cycles at tt / slow / fast (row bias_settle) |
| 0x4 | GAIN_ACQ | R/W | [7:0] Kp (192), [11:8] Ki shift (4) | acquisition: Kp in 1/64 code a decision (3 codes; the plan had 2, the loop model's cold start needs 3: docs/notes/model-acquisition-gain.md), Ki = 2^-shift code (1/16) |
| 0x5 | GAIN_SET | R/W | [7:0] Kp (32), [11:8] Ki shift (7) | settling: Kp 1/2, Ki 1/128 |
| 0x6 | GAIN_TRK | R/W | [7:0] Kp (9), [11:8] Ki shift (9) | tracking: Kp 9/64, Ki 1/512, set from the model's noise run (docs/notes/model-noise-gains.md) |
| 0x7 | LOCK_CNT | R/W | [15:0] (256) | good cycles in a row to declare lock and shift one gear down |
| 0x8 | RUN_LIM | R/W | [7:0] acquisition (16), [15:8] settling (48) | longest run of one sign in that gear: longer is a bad cycle, and loss of lock once locked (each limit ~16 ps of phase) |
| 0x9 | RUN_TRK | R/W | [15:0] (384) | the same in tracking: 1.5 times the longest run of one sign the noise run gives in lock (259 cycles) |
| 0xA | WALK | R/W | [7:0] pin cycles (64), [15:8] max walks (4) | cycles at a clamp before a walk; walks before a new search |
| 0xB | HOLDOFF | R/W | [15:0] (512) | cycles of hold-off after a drift step (the step gear, then settling), loss of lock held off |
| 0xC | WIDTH | R/W | [15:0] (0x6C00, 13.5 codes) | fine codes one band step is worth (5.11): a write sets it, a read gives the learned value (learned before LOCK and at each drift step) |
| 0xD | GAIN_STEP | R/W | [7:0] Kp (192), [11:8] Ki shift (3), [15:12] cycles / 16 (4) | the step gear at the start of a drift step's hold-off: Kp 3, Ki 1/8 for 64 cycles (docs/notes/logic-width-learn.md); 0 cycles: the settling gear throughout |
| 0xE | STATUS | R | [0] LOCK, [1] CAL_FAIL, [3:2] GEAR, [10:4] BAND, [15:11] STATE | STATE: 0 idle, 1 bias settle, 2 search, 3 restart, 4 run, 5 CAL_FAIL |
| 0xF | FINE | R | [15:0] | the integral, fine codes 5.11 |

Checks of the logic (`make test` runs all of them; figures from the clean-clone CI run of commit
9ae4356, which runs the commands named):

| check | command | result |
|---|---|---|
| module benches (Icarus 13, self-checking) | `make rtl-test` | 6 benches, 6568 checks passed, 0 failed, no listed miss; 17.6 s of CPU in all (pll_lf 4.9, band_search 4.7, sequencer 3.5, lock_detect 3.3, gear_shift 1.1, registers 0.1) |
| reset test (row logic_reset) | `make logic-reset`, and the `logic` bench in `signoff run` | unknown_outputs = 0 (263 unknown output bits before reset) |
| logic bench around the loop model (rows logic_bench, logic_cases; model/logic_bench.cpp, 25 cases in its header) | `make model`, then the `logic` bench: `signoff sim signoff/pll.toml logic` | on the measured laws of the 127-cell bank (tests/cases/model, `make model-cases` of commit 14b3cb7's tree; `signoff sim signoff/pll.toml logic --corner tt`): 25 cases, 0 failures, 15 failed checks in the 7 listed cases (tests/cases/model/misses); 8.0 s of CPU |
| the model's own tests | `make model-test` | 56 passed, 0 failed, 1 listed miss (noise_double: tests/cases/model/test_misses) |
| lint | `make rtl-lint` (Verilator 5.046, -Wall) | clean, no waivers |
| synthesis | `make rtl-synth` (Yosys 0.69, read_slang, mapped on sg13g2 typ) | 3980 cells (4572 generic), 58,691 um2 of cell area, no latch, no unmapped cell |

## The loop model

`model/` is an event-driven C++ model of the whole loop around the Verilated `pll_ctrl`
(`make model`; Verilator 5 builds the RTL as a C++ library, g++ -O2, no -march=native). Every
decision, count and code is the RTL's own; the analog side is the corner's block measurements
(model/params.h), and `model/loop.h` gives each block's equation:

- DCO: f = 1/sqrt(a0 + sum of the coarse bits' weights + n_FT x ft) + kvbn x kick x exp(-t/tau),
  the codes acting a measured lag after the REFB edge that changes them; the phase is the exact
  integral of f, and each edge (FB, CK2, CNT) is where the phase reaches its count.
- Divider: RSTB, raised at a REFB edge, is retimed by the first CK2 rise after the measured
  delay; FB rises div_release_ck2 CK2 periods later and every div_ratio DCO cycles after.
- Count path: a CNT rise every cnt_ratio DCO cycles while CNTEN (after its measured delay).
- Detector: at FB's rise it reads REF at FB less the flip point of its last decision (the
  measured flip points after LATE and after EARLY), decides after a time logarithmic in the
  distance to REF's edge (the measured 0.125 ps and 5 ps decision times), and the capture
  flip-flops take it at REFB's rise (their setup); the logic takes it one edge later.

Read against the transistor loop's own waveform (the `loop` bench at tt in the CI run of commit
a91d070, schematic): its pre-run at band 67, FT 12 runs the DCO at 2996.94 MHz with VBN 1.76 mV
above V(IREF), where the model's law (VBN at rest) gives 3002.52 MHz; VBN's offset times the
measured gain (-2.55 MHz/mV) is -4.49 MHz, which leaves the two 1.1 MHz apart (0.4 of a band,
5.6 fine codes: the loop deck's other loads on the tank, div15 behind div2 and the kit drivers).
The loop's in-loop flip points (2.90 and 2.79 ps) agree with the model bench's (2.92 and 2.87 ps)
within 0.08 ps, and REFB's lag and the latency of 1.5 cycles are the same in both.

Noise enters only in the noise run (below); every other run of the model is noiseless. Not in
the model yet: the first ~5 ns of a band change (the plates turning: a phase step of -0.012 /
-0.050 / -0.027 cycles at tt / slow / fast for the MSB's step), and the law's curvature away from the bands it is measured at (at CB 127 the law
is about half a band high: docs/notes/model-dco-law.md; 3.0 GHz lies in bands 58 to 71 at the
three corners, where it is within ~0.5 MHz).

How the model bench (`benches/model.py`, bench `model`, every leaf block) measures each
parameter at the corner it runs at, in its own ngspice runs through the corner's models
(schematic); the values are those of `make model-cases` (tests/cases/model, generated):

| parameter | run | how | tt / slow / fast |
|---|---|---|---|
| DCO law a0, coarse bits' weights, fine unit | dco level with its real loads at CB 0 FT 0, CB 63 FT 8, CB 64 FT 8 (16 fine units stepped mid-run); .ac shares of bits 0 to 5 | each run's frequency corrected to VBN at V(IREF); bit 6 from CB 64 against CB 0, bits 0 to 5 share CB 63 in their small-signal proportions | band step 63 to 64: 2.67 / 3.36 / 2.19 MHz; fine unit 204 / 182 / 235 kHz at band 64 |
| VBN gain, start-up kick, time constant (L7) | the same level with IREF 1 % higher; from the DC point as at power-up; .ac of VBN from IREF | frequency over VBN; VBN less its DC value once the swing is up; 1/(2 pi f_3dB) | -2.86 / -1.00 / -4.28 MHz/mV; +2.1 / +7.1 / +0.8 mV; 0.96 / 1.35 / 0.76 us |
| fine code lag | the 16-unit step through the kit inverters | where an instant frequency step would give the measured phase after it | -486 / -252 / -654 ps (the bank's switching kicks the phase forward) |
| the coarse bank's recovery after a band step (N15) | dco_cbrec: the same level at CB 64 FT 8, each coarse bit through its kit buffer, stepped to CB 63 (64 units off, 63 on); dco_cbrec_hold: CB 63 held in the same deck; 40 ns each at tmax 8 ps (46 ns at 6 ps before, docs/notes/model-bench-cpu.md) | the step run's frequency less the held run's: A (its mean 6 to 12 ns after the edge) over the units turned off, tau = area / A (the tail past the run from VM's sag: docs/notes/dco-cbank-recovery.md); the model adds n_off A exp(-t / tau) at each applied CB change | A -0.96 / -3.09 / -0.20 MHz (-4.7 / -17.0 / -0.8 fine codes) for the 64 units; tau 42.6 / 30.0 / 59.1 ns (the 127-cell bank, `make model-cases` of commit 14b3cb7's tree; the merged bank's 187 / 98 / 164 ns) |
| divider and count path | div2_cml, div15_tspc, the RSTB retiming flip-flop, CNT's buffer, refbuf and the capture flip-flops on a tank-like sine; RSTB and CNTEN from kit flip-flops on REFB; a second run with seven releases for the retiming flip-flop's setup | cycles counted; delays from crossings | ratio 30, CNT 4 DCO cycles, first FB 8 CK2 periods after the retiming; RSTB delay 328 / 494 / 260 ps; FB delay 211 / 294 / 160 ps |
| detector | benches/pfd.py's prime run and sessions, nominal sample | flip points after LATE and after EARLY, decision times 0.125 and 5 ps past them | flip 2.91 and 2.86 / -1.03 and -1.09 / 1.42 and 1.50 ps |
| outbuf's EN step (second review, case 2) | outbuf on the tank's sine, EN 1 then 0 | input capacitance change turned into the DCO's frequency step | +578 / -1218 / +498 Hz |
| VBN's noise (N12) | `noise_vbn`: .noise (Sparse) of bias_mirror with dco_core on its coil and div2_cml at their DC point; .ac from IREF | VBN's PSD from the bias's devices, 1 kHz to 100 MHz; IREF's stated 1.5 pA/rtHz (1/f corner 10 kHz) through the IREF-to-VBN transfer | VBN 6.36 / 7.55 / 5.33 uV rms; times the pushing 18.2 / 7.5 / 22.8 kHz rms, IREF's 11.1 / 4.5 / 14.5 kHz |
| DCO's tank-side noise | `noise_dco`: one transient of the dco level with 24 charge kicks (differential, common mode, tail node) over the cycle's phases, and .noise at 12 points of the cycle | ISF times each device's noise at the cycle's bias (Hajimiri and Lee), as S_f = W + F/f by source | L at 1 MHz (tt): pair -117.9, tail -115.9, banks -130.5, coil -124.1, total -113.3 dBc/Hz |
| timing at the detector | `noise_timing`: the pfd circuit's transient to FB's eighth edge, .noise at each stage's switching point, charge runs for the paths | each node's noise over its edge's window, over C times its slope, carried to the detector | white rms at the detector: refbuf 95 / 166 / 60 fs, dividers 225 / 397 / 160 fs, StrongARM 25 / 44 / 16 fs |

The bench then runs `build/model/pll_model` on them:

- **cold start** from reset with the registers' reset values (bias settle, search, restart,
  acquisition, gears) until LOCK in the tracking gear with FB - REF within 20 ps for 10 us,
  for 17 places of 3.0 GHz across one band (both edges) x 8 release phases over a reference
  period; lock_us is the worst, printed with that case's phase at release and acquisition time;
- **outbuf's EN step** applied 5 us after lock (the middle place): LOCK must not drop (project
  row en_step_lock);
- **the noise run** in the tracking gear (below): jtf_bw_mhz, jtf_peak_db, jitter_ps,
  vbn_lock_drops, vbn_phase_std_ps and the phase-noise table by source.

| figure (model, on the corner's measured blocks) | tt | slow | fast |
|---|---|---|---|
| cold_lock: model.lock_us, worst of 136 cold starts (row: <= 60 us) | 40.5 | 46.3 | 40.5 |
| mean of the 136, us | 38.1 | 42.0 | 37.1 |
| the worst case: FB - REF at FB's first edge after the restart, ps; acquisition (that edge to lock), us | 1520; 13.7 | 1547; 19.5 | 1289; 13.6 |
| en_step_lock: LOCK drops after the EN step (row: 0); largest FB - REF after it, ps | 0; 3.4 | 0; 1.4 | 0; 1.9 |

(The clean-clone CI run of commit a91d070; model view, on the blocks' schematics. The bench took
111 / 103 / 110 s of CPU at tt / slow / fast, the model's own run 1.2 to 1.4 s of it.)

### The noise run

After the EN step, `pll_model` runs the noise run (`model/noise_run.h`, `model/noise.h`) on the
noise keys of the parameter file, which are required like the others:

| key | source | enters the loop as |
|---|---|---|
| nz_vbn_f_hz, nz_vbn_v2_hz, nz_iref_v2_hz | VBN's PSD from the bias's devices and from IREF's stated noise | DCO frequency noise, the PSD times dco_kvbn_hz_v^2 |
| nz_dco_{pair,tail,banks,coil}_{w_hz2_hz,f_hz3} | the tank-side devices, S_f = W + F / f | DCO frequency noise |
| nz_xo_f_hz, nz_xo_dbc_hz | the stated 100 MHz reference, L(f) | REF's edge at the detector, S_t = 2 L / (2 pi 100 MHz)^2 |
| nz_refbuf_{w_s2_hz,f_s3} | refbuf | REF's edge |
| nz_div_{w_s2_hz,f_s3} | div2_cml and div15_tspc's output stage | FB's edge |
| nz_pfd_{w_s2_hz,f_s3} | the detector's input-referred noise as time | the comparison |

Each source is its own Gaussian sequence, one value a reference cycle, shaped from white noise
in the frequency domain (log-log between the table's points, its flicker continued down to the
sequence's lowest frequency; 2^21 values, fixed seeds); a DCO source holds its frequency for the
cycle and the phase stays the exact integral. The loop cold-starts at the middle place without
noise, the noise is switched on in the tracking gear, and after 4,096 cycles:

- **run A** (every source, 2.6 ms): the output's phase against an ideal 3.0 GHz clock at each
  REF edge; its PSD (Welch, Hann, segments of 655 us), L(f) at the /1 output and **jitter_ps**,
  integrated from 10 kHz to 50 MHz; the detector's error (noise_err_rms_ps), and over runs A and
  B its largest (noise_err_max_ps), the longest run of one decision (noise_run_max) and LOCK's
  drops (noise_lock_drops);
- **run B** (every source and 43 tones on REF's phase, 10.5 ms): the jitter transfer at each
  tone (the output's DFT over the stimulus's), smoothed over three neighbouring tones, gives
  **jtf_bw_mhz** (-3 dB) and **jtf_peak_db** (the largest). Each tone is sized for 33 dB over run
  A's output noise in its bin, but no larger than keeps the tones at the detector (through
  1 - JTF, the DCO's transfer measured in run A) below 0.3 of run A's detector error in all, so
  the detector's gain stays set by the loop's own noise; both detector errors are printed. If
  LOCK drops in run A or B the transfer is not the tracking gear's and the two figures are not
  printed;
- **by source**: each source's share of run A's PSD is its own PSD (its sequence's, Welch) times
  the squared transfer from its entry point: the DCO's (the cross-spectrum of the DCO sources'
  open-loop phase with the output over its auto-spectrum) or the jitter transfer (REF's, FB's and
  the comparison's); the rest of the total is quantisation (bang-bang decisions and the
  modulator). The table goes beside the parameter file (`model_phase_noise.csv` beside
  `model.params`) or to pll_model's second argument, the integrated shares to the log;
  `python3 docs/plots.py phase-noise CSV LABEL` draws docs/img/phase_noise.png from it;
- **run C** (VBN's two sources alone, 50 us from the switch-on): **vbn_lock_drops** (project
  row, N12) and vbn_phase_std_ps, the detector's error's standard deviation.

The noise run prints noise_cpu_s (6 to 10 s a corner; the model's whole run, cold start and EN
step included, 7.5 to 11 s). When every source is zero it runs nothing
and prints no jitter: a noiseless run's jitter is no random jitter. Every noise figure is an
estimate from the keys' simulated densities with the loop's quantisation (model).

The keys come from the model bench's own runs at the same corner (`benches/noise_vbn.py`,
`noise_dco.py`, `noise_timing.py`, side by side with its other measurements; the generated case
files tests/cases/model/CORNER.params hold them too). `make model-noise-gains` sweeps the tracking
gear's gains against the noise run (docs/notes/model-noise-gains.md).

The model's own tests (`make model-test`, model/model_tests.cpp on tests/cases/model/known.params,
round numbers with known answers) check FB's phase ramp at fixed codes against the law (0.1 %),
a frequency step of known size, the divider's release rule to 1 fs, each captured decision
against the phase and the flip point, the closed loop's slew against the gain register's Kp,
the search's band, and that a parameter file with a key missing, garbled, repeated, unknown, off
by a unit prefix or with bits not binary is refused; and the noise path: a noise key missing,
garbled, repeated, unknown, a negative density, an unsorted frequency list or lists of unequal
length refused; white timing noise on FB's edge giving its known rms at the detector (2 %);
white DCO frequency noise giving the known integrated jitter of its accumulated phase (10 kHz
and 1 MHz to 50 MHz; 10 % and 3 %); a frequency tone giving its known spur (-46.02 dBc, 0.05 dB);
and in the closed loop, REF's white timing noise doubled where it dominates (inside the
bandwidth) raising the output PSD there by 3 dB and its share by sqrt 2, and the jitter
transfer's tones reading 0 dB inside the bandwidth and under -10 dB from 30 MHz: 48 checks. A
factor of 2 in the DCO's gain, a swapped detector sign or a REFB edge moved by half a period each
fail several of them.

### The logic's bench around the model

`model/logic_bench.cpp` (bench `logic`, after the reset test) closes the loops around the
model on the three measured laws and checks known answers. Its 25 cases: registers (reset
values, write and read-back, GAIN_STEP at 0xD, STATUS every cycle), cold start at tt, slow and
fast, a target on both band edges, a target in the middle of a 4-code overlap (R8), a target past
either end (CAL_FAIL, no LOCK), and on each of the three laws: loss of lock by a frequency step
and relock (in place, and by a walk first, R6), a temperature ramp across three bands and back
with LOCK held (R6; each drift step prints its largest phase error and LOCK, and must keep both
LOCK and the phase within 20 ps), the same ramp with 3.0 GHz moved to band 64's middle, so that
two of its drift steps cross the coarse bank's MSB (its largest recovery, N15), a frequency ramp
in tracking with LOCK held (R2); then reset in
the middle of the search, decisions taken at the capture edge (R7: the integral and FT follow the
captured decisions with the gain registers' PI steps every cycle), LOCK on those decisions, the
search across the range (R9) and the search with the start-up settling against without it (L7).
A case that fails stays in as a listed miss (tests/cases/model/misses, and signoff/pending):

- overlap_min: a target in the middle of a 4-code overlap is never locked: the restart's slew
  pins the integral at the clamp, the walk lands 14.5 codes off (WIDTH 13.5 against this law's
  band step of 28) and the bands alternate; three attempts in docs/notes/logic-overlap-min.md.
  The drawn banks' least overlap over every carry read is 10.8 codes (banks bench, extracted, at
  the crossing ss_lv_cold);
- decision_edge_lock: LOCK rises on decisions taken at the capture edge, which toggle as a
  locked loop's do;
- temp_ramp_msb_slow: the two drift steps across the MSB at slow reach 32.0 and 22.9 ps with
  LOCK held (on the merged bank's law 23.1 and 42.8): the bank's recovery (17.0 fine codes for
  ~30 ns) outruns the step gear; three attempts in docs/notes/logic-msb-drift-step.md;
- lol_relock_tt, lol_relock_slow, lol_relock_fast, freq_ramp_tt: on the 127-cell bank's laws
  3.0 GHz sits high in its band at tt and fast (codes 21.7 and 19.9), so the +4-code step and the
  +6-code ramp end within 3.3 codes of the integral's clamp at 29 and the pin rule walks where
  the cases want a relock in place; at slow the step past the fine range is 22.5 codes and walks
  both ways before a search (docs/notes/logic-relock-high-placement.md; not mended yet).

settle_l7 (the search with the start-up settling against without it) was a listed miss on the
merged bank's laws and passes on the 127-cell bank's.

Its fault, `logic_ki_half` (tests/faults/lf_ki_half.patch: the integral's step halved), fails the
bench; the circuit fault `bias_filter_former_r` (tests/faults/bias_filter_former_r.patch:
bias_mirror keeps its former 132 kOhm filter resistor, VBN's time constant ~24 us) fails cold_lock
(lock_us 45.9 / 74.2 / 53.4 us at tt / slow / fast in the fault's reruns of the CI run of commit
9ae4356: it fails at slow; before the width learn, 66.5 / 92.7 / 47.1 us by hand on a patched
copy).

## Set-up and use

You need the sign-off command `signoff` (the project's sign-off tool, installed on the machine),
ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, g++ (C++17), Python 3, for the
banks' layout KLayout's Python module with gdstk (`$PYTHON_EXE`, or `python3`), Magic and Netgen (for signoff's
LVS and extraction), Debian's libgdsii-dev and the Boost headers (the layout checker), and the IHP
SG13G2 kit under `$PDK_ROOT`, which you set in your environment: only .ci/run names the kit's folder (its default, see
signoff/pending), and the make targets that use the kit, the benches and tools/ngrun stop when it is unset. Only a last
line `SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`.

On a fresh machine two commands do all set-up and work:

    make          # builds the logic for d_cosim and the model, runs the typical closed loop on
                  # transistors and the model against it, prints their figures
    make test     # what CI runs: builds everything, runs the logic tests, prints signoff/pending,
                  # runs signoff on every configuration, then prints elapsed, CPU and each bench's CPU time

`make` ends with `signoff sim`'s own status (design review L5): it runs the typical closed loop on
transistors as CI does (the specification's two-run form at tt) and exits 0 when the loop bench's
rows at tt hold (lock_typical and lock: the loop locks and holds within 20 ps; power;
model_agreement; start_drift) and 1 when one misses or the run fails. It takes about 10 minutes
of wall and 1,100 to 1,200 s of CPU. `make loop-whole` runs the whole transistor loop at tt (about 22 to
32 minutes). The gate is `make test`.

Other targets:

| target | what it does |
|---|---|
| `make behav` | the behavioural closed loop (plan-gain oscillator, ideal divider and detector, the RTL in d_cosim) |
| `make loop-whole` | the whole transistor loop at tt (`LOOP_CORNERS=tt,slow,fast` for more), where CI runs the specification's two-run form |
| `make crossings`, `make crossings-doc` | each block's shortest bench at the four crossings of the specification's ranges (char/crossings/), and docs/crossings.md from its results |
| `make model-compare-sweep` | the model against itself from 121 starts with its flip points moved (docs/notes/model-compare.md) |
| `make rtl-lint`, `make rtl-test`, `make rtl-synth` | Verilator lint, the logic's module benches, synthesis (rtl/README.md) |
| `make logic-reset` | the `logic` bench by hand: the reset test of the whole logic (row logic_reset), then the logic bench around the model (builds the model) |
| `make cosim` | the d_cosim model of the whole logic (pll_ctrl) |
| `make model`, `make model-test` | the loop model, the logic bench's and the model bench's programs; the model's own tests |
| `make model-cases` | the model bench at tt, slow and fast, its parameters kept as tests/cases/model/CORNER.params (the logic bench's laws) |
| `make model-gains` | cold start against the acquisition gear's gains on those laws (docs/notes/model-acquisition-gain.md) |
| `make model-noise-gains` | the noise run against the tracking gear's gains at tt, slow and fast (`NOISE_CASES=DIR`, `NOISE_VBN_SCALE=X`, `NOISE_RUN_TRK=N`; docs/notes/model-noise-gains.md) |
| `make char` | the device tables the circuits are sized from (char/README.md) |
| `make layout`, `make layout-check`, `make layout-plot` | the banks drawn under the coil (build/layout/), the layout checker on them, docs/img/banks_layout.png |
| `make checker`, `make checker-test` | the layout checker (build/checker/coilcheck FILE.gds [TOPCELL]) and its cases (tests/cases/layout/) |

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
| `benches/` | ngspice decks of the blocks (`dco`, `buf`, `div`, `bias`) and the command benches (`pfd.py`, `loop.py`, `loop_behav.py`, `model.py`, `logic.py`) with their shared module |
| `rtl/`, `cosim/` | the logic, one module a file under `pll_ctrl`; its d_cosim wrapper and harness |
| `layout/` | the banks' layout script (`banks.py`), its picture (`plot.py`) and the layout checker (`checker/`) |
| `model/` | the C++ loop model around the Verilated logic, the model bench's and the logic bench's programs, the model's tests |
| `char/` | the device tables the circuits are sized from, with their generator |
| `signoff/` | the configurations, the locked limits (a copy of the lock) and the pending list |
| `doc/design_review.rst` | every review finding with its fix, test and state |
| `docs/notes/` | one note a design failure (cause and fix); `docs/img/`: plots |
| `tests/cases/` | test inputs written here (`tests/fixtures/`: files from elsewhere); `tests/faults/`: the deliberate test bugs of the [[fault]] entries |
| `tools/` | the by-hand runners and CI's time report |
