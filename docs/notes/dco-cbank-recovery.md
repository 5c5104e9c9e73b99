# dco-cbank: the DCO's recovery after a band step, measured and put into the model (N15)

**Symptom.** After CB 64 -> 63 the DCO sits 0.5 to 2.8 MHz (2 to 15 fine codes) under its law and
comes back over some 300 ns (table below); design review N15 had about two fine codes for 70 to
100 ns (docs/notes/dco-cbank-offbias.md, "Left open"). The loop model applied band steps cleanly,
so its drift steps and walks were cleaner than the circuit's.

**Cause.** Units turning off pull their bottom plates from 0 V to VM through their transmission
gates and draw that charge from VM's decoupling; units turning on sag VM too. VM comes back with a
time constant of 71 to 76 ns (its divider and decoupling). The off units' plates sit at VM and their
capacitance follows it, so the DCO sits low until VM is back. Over the recovery the deviation
follows VM's sag x (the held run's VM less the step run's) as dev = a x + b x^2: fitted from 12 to
300 ns after the step it leaves 18 to 39 kHz rms at the three corners (the runs of 300 ns below).

**What the model bench measures** (benches/model.py, tasks dco_cbrec and dco_cbrec_hold). The dco
level with its real loads from the usual preset, CB 64 FT 8, each coarse bit through its kit buffer
(sg13g2_buf_1, as in pll_analog), the buffers' inputs stepped to CB 63 at 6 ns (bit 6 off: 64 units
off; bits 0 to 5 on: 63 units on), 46 ns at tmax 6 ps; and the same deck with CB 63 held. The
settled value is the held run's own frequency at each instant: the two runs share the slow drift of
a held code (at tt +0.17 MHz over the first 120 ns, VM 0.608 V falling to 0.602 V). A is the
deviation's mean over its 2 ns windows centred 6 to 12 ns after the driver's edge; the area is its
integral from 6 ns to the run's end plus the tail past it from VM (a and b fitted from 12 ns on, x
past the end from its exponential fitted from 16 ns on); tau = area / A, so the model's phase
excursion is the circuit's. A single exponential does not fit: least squares on the tt run of
300 ns gives tau 2 us or more, 916 ns, 288 ns, 176 ns and 144 ns for windows ending 50, 94, 130, 194
and 294 ns after the edge.

**What the deviation looks like** (tt, the pair of 300 ns below; MHz, 1 ns windows for the first
three, 2 ns after; ns after the driver's input edge):

| ns | 0-1 | 1-2 | 2-3 | 6 | 16 | 36 | 56 | 96 | 146 | 196 | 246 | 290 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| MHz | -48 | +28 | +15 | -0.63 | -1.27 | -1.37 | -1.29 | -1.00 | -0.61 | -0.35 | -0.19 | -0.11 |
| VM (V) | | | | 0.426 | 0.439 | 0.476 | 0.505 | 0.544 | 0.571 | 0.585 | 0.592 | 0.595 |

The first ~5 ns (the plates turning) are not modelled: against a clean step at the edge they hold
-0.012 / -0.050 / -0.027 cycles at tt / slow / fast, a sixteenth of the area at tt, a sixth at slow
and a third at fast.

**Runs of 46 ns, and what that trades.** The first runs ended 136 ns after the step with the last
40 ns's decay carried on past the end: 245 to 297 s of CPU a corner for the pair. Against pairs of
300 ns (the bench's decks, run by hand at each corner's supply, 260 to 330 s of CPU a run) that
tail came out 5 to 8 % large, and shorter runs made it worse (+33 % at 100 ns at tt), because
the deviation decays slower than VM for the first ~150 ns. With the tail from VM, runs of 46 ns
give the area 5.5 / 6.5 / 6.1 % under the 300 ns pairs' (tt / slow / fast: -0.1902 / -0.2728 /
-0.0869 cycles against -0.2013 / -0.2890 / -0.0925), and tau as much (186.7 / 97.6 / 163.8 ns
against 197.6 / 103.4 / 174.4). A tmax of 12 ps would have nearly halved the CPU, but at tt its 2 ns
windows scatter by ~0.1 MHz rms (6 kHz at 6 ps) and A came out 4 % small; the step stays 6 ps.

Results (model bench, schematic; `make model-cases`, i.e. `signoff sim signoff/pll.toml model
--corner CORNER` at each corner):

| figure | tt | slow | fast |
|---|---|---|---|
| A, 64-unit step (MHz) | -1.019 | -2.795 | -0.531 |
| A in fine codes (at band 64) | -4.99 | -15.33 | -2.26 |
| dco_cbrec_hz_unit (kHz a unit off) | -15.91 | -43.67 | -8.29 |
| area (cycles), in the run / in all | -0.041 / -0.190 | -0.075 / -0.273 | -0.020 / -0.087 |
| dco_cbrec_tau_s (ns) | 186.7 | 97.6 | 163.8 |
| the first 5 ns, not modelled (cycles) | -0.012 | -0.050 | -0.027 |
| VM before / lowest (V) | 0.6085 / 0.4224 | 0.5781 / 0.3878 | 0.6382 / 0.4745 |
| VM's sag below the held run (mV) | 185.8 | 190.4 | 163.4 |
| VM's time constant (ns) | 75.7 | 75.0 | 71.1 |
| a (MHz/mV), b (MHz/mV^2) | -0.0206, 7.7e-5 | -0.0233, 5.8e-5 | -0.0119, 5.4e-5 |
| CPU, dco_cbrec + dco_cbrec_hold (s) | 114.4 | 107.1 | 112.9 |
| the bench's CPU / wall (s) | 384.7 / 132 | 365.3 / 135 | 328.1 / 113 |

CPU on the machine of these runs, on which dco_step took 23.2 / 22.4 / 22.5 s (16.9 s at tt on
the idle machine of the former case files): the pair costs about five dco_step runs.

**Units turning on, units already off** (tt, the bench's decks by hand, runs of 56 ns, the bench's
fit on their first 46 ns; each step run against its own held run). CB 63 -> 127 (64 units on, none
off after) sags VM by 171 mV and moves the DCO by less than 5 kHz from 16 ns on: VM moves it only
through the units that are off. CB 64 -> 0 (64 units off, none on, all 127 off after) sags VM by 91
mV, half as much, but A is -2.91 MHz and the area -0.554 cycles, 2.9 times 64 -> 63's, with -0.114
cycles in its first 5 ns. So the deviation grows with the units off after the step and with the sag,
which grows with the units switched either way. The model scales the term by the units turned off
(2^k for each bit going 1 -> 0), which is right for 64 -> 63 by construction (63 -> 64, 63 off and
64 on, its mirror, is not measured) and under the circuit for a step that leaves many units off: 64
-> 0 by 2.9 times; a carry that does so, such as 32 -> 31 (32 off, 96 off after), is not measured.

**Fix in the model.** model/loop.cpp adds n_off * dco_cbrec_hz_unit * exp(-(t - t_a) /
dco_cbrec_tau_s) to the DCO at each applied CB change t_a (both branches of the code lag), and
its exact integral to the phase; the terms share tau, so they are kept merged in one.

**Check.** `build/model/logic_bench tests/cases/model` on the case files above: failures 0,
listed_misses 5, cases 22 (4.5 s of CPU). Each drift step's largest phase error and LOCK (model),
against the same files with dco_cbrec_hz_unit = 0:

| law | drift steps down | up | without the recovery |
|---|---|---|---|
| tt (65 to 63) | 6.3, 10.1 ps | 11.0, 6.9 ps | 7.6, 8.5 / 7.5, 6.2 ps |
| slow (71 to 68) | 11.0, 4.9, 5.2 ps | 4.9, 4.4, 4.9 ps | 12.0, 5.1, 5.7 / 4.6, 4.7, 4.8 ps |
| fast (56 to 53) | 5.6, 6.7, 6.3 ps | 6.8, 6.8 ps | 7.4, 6.8, 6.1 / 6.5, 6.4 ps |

LOCK held at every step; freq_ramp's largest phase error 3.7 / 1.7 / 2.4 ps. Only tt's steps
cross the MSB (64 -> 63, 63 -> 64: 10.1 and 11.0 ps); slow's and fast's turn at most 8 units off.
With A scaled at tt (a what-if on copies of tt.params) those two steps take 14.8 / 15.9 ps at
1.25 times, 21.3 / 22.9 ps at 1.5 and 82.9 / 79.0 ps at 2.5 times, and at 3 times LOCK drops
(375 ps). The loop model (`build/model/pll_model tests/cases/model/CORNER.params OUT.csv`): lock_us
45.808 / 52.894 / 43.747 (44.684 / 52.257 / 43.772 without the recovery), no_lock_cases,
en_lock_drops, vbn_lock_drops and noise_lock_drops 0, jitter_ps 0.371 / 0.302 / 0.494.

settle_l7 now fails and is a listed miss (tests/cases/model/misses): at place +0.20 the search
picks band 65 without the start-up kick and 66 with it. A count resolves 1.56 MHz, 0.59 of tt's
band step; bands 65 and 66 sit +0.97 and -1.68 MHz from 3.0 GHz, so their counts differ by one
or tie as the DCO's phase at each window falls, and the recovery moves that phase: a twentieth
of the measured A already splits the two runs, and with none both pick 66. This is the count's
tie of docs/notes/logic-bench-count-tie.md, which set the case's places 0.2 of a band step off the
middle on a hand-set law; on the measured tt law +0.2 sits at a tie again.

**Left open.**
- The bank. At slow, A per unit is 2.7 times tt's, and the logic bench's cases temp_ramp_msb
  (added after this check: 3.0 GHz at band 64's middle, drift steps across the MSB) show a slow
  MSB step at 23.1 and 42.8 ps, LOCK held, against 20 ps (a listed miss). A stiffer VM (4 x the
  decoupling, 2 x the divider current) was tried and reverted: the area fell by a third, but the
  first 10 ns, the plates' own settling through their gates, grew (docs/notes/logic-msb-drift-step.md).
- The first 5 ns: a phase step the model leaves out, up to -0.050 cycles (17 ps) at slow for
  64 -> 63 and -0.114 cycles at tt for 64 -> 0.
- The scaling for steps that leave many units off (a second key on the units off after the step
  and the units switched either way).
- The band search waits 10 reference cycles (100 ns) after each trial band before its count
  (rtl/band_search.sv, BAND_WAIT, "recovers in ~70-100 ns"); at 100 ns the deviation is still
  ~0.75 of its peak at tt.

## On the 127-cell bank
With the bank written as its drawn cells and a stiff VM (2 x 7.1 kOhm, 1 pF of cap_cmim; design
review N22, N29), `make model-cases` measured A -0.96 / -3.09 / -0.20 MHz and tau 42.6 / 30.0 /
59.1 ns at tt / slow / fast, against 187 / 98 / 164 ns here; VM sags 133 to 151 mV after the step
and recovers with 16 to 19 ns (docs/notes/dco-cbank-cells-start-drift.md).
