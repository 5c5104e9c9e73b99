# model: the bench's CPU, and a circuit fault held at tt

**Symptom.** In the clean-clone CI of commit d54b46f the model bench and its circuit fault's
reruns took 3,048 s of CPU in six runs (three corners, and the fault bias_filter_former_r at
three more), against a line of 1,700 s.

## Where the CPU goes
One run at tt (`signoff sim signoff/pll.toml model --corner tt`, schematic, three worker
processes, the bench's own "# cpu" lines; the kernel's count of the whole command with
`/usr/bin/time` is in the last row). Before = commit 5de4812; after = this change. The machine
was shared, and dco_step, whose deck did not change, read 21.2 s before and 23.9 s after: a
task's CPU moves by 10 to 20 % with the load.

| task | before (s) | after (s) | what changed |
|---|---|---|---|
| dco_cbrec + dco_cbrec_hold | 50.6 + 51.7 | 37.8 + 39.0 | 40 ns, not 46; tmax 8 ps, not 6 |
| dco_low, dco_mid, dco_iref | 13.6, 12.6, 11.8 | 13.0, 13.0, 10.9 | 10.5 ns, not 12 and 11; window from 3 ns |
| dco_step | 21.2 | 23.9 | nothing |
| dco_cold, dco_ac | 7.2, 13.1 | 8.6, 14.8 | nothing |
| divider, outbuf | 15.7, 4.7 | 16.1, 4.8 | nothing |
| pfd (benches/pfd.py) | 21.7 | 22.8 | nothing |
| noise_dco, timing_noise, noise_vbn | 58.7, 16.1, 0.2 | 58.2, 18.1, 0.3 | nothing |
| the C++ model | 9.6 | 8.6 | nothing |
| total, the bench's count | 308.4 | 289.9 | |
| user + sys, /usr/bin/time | 310.9 | 292.2 | |

The noise sources, the pfd sessions and the model take 106 to 112 s of a run, and benches/model.py
does not set their cost.

## The cuts, and what they moved
- **The recovery pair.** On the 127-cell bank VM recovers with ~18 ns, not the merged bank's
  ~75 ns. The runs of 46 ns, cut short after the run, gave the same A at tt and tau 42.59 /
  42.33 / 42.19 / 42.10 ns for runs of 46 / 40 / 38 / 36 ns (VM's exponential fitted from 16,
  12, 10 and 8 ns after the step). The runs are now 40 ns with the fit from 12 ns; the check that
  the runs are long enough is unchanged. The same pair at tmax 8 ps gave A -0.9684 MHz against
  -0.9607 MHz, tau 42.20 ns against 42.33 ns, and a residual of 16.2 kHz rms against 10.0 kHz.
- **The anchors.** The frequency and VBN are read from 3 ns to the end of runs of 10.5 ns. The
  former runs read over the new window moved by +9, -4 and -3 kHz at CB 0, CB 63 and CB 64
  (FT 8). The CB 0 run drifted 37 kHz from one half of its former window to the other. Each half
  of the window must still hold 10 cycles, and a window [3, 8] ns did not. dco_iref is now
  compared with dco_step over the same window (3 to 10.5 ns). dco_step, its deck and its figures
  are as they were, so the loop bench's ModelRuns sees no change.
- **Not taken.** Starting the dco runs from bank_steady's presets would save about 1 ns of each
  anchor's window. bank_steady itself costs about 10 s of CPU (docs/notes/dco-cbank-cells-start-drift.md),
  more than it saves. KLU on the dco level's transient was tried on dco_low's deck: 16.9 s
  against 17.1 s with Sparse, and on dco_cbrec 60 s, so it is not used.

## The figures at tt (schematic)
Before = commit 5de4812, which writes the same model.params as tests/cases/model/tt.params to the
last digit. Runs of the same deck repeat exactly, so there is no run-to-run spread in ngspice.
The model's figures are taken as spread: the C++ model on that file with dco_a0_s2 moved by
+-10 ppm printed lock_us 46.435 / 46.734 us, jtf_bw_mhz 4.093 / 4.088, jtf_peak_db 0.422 /
0.441, jitter_ps 0.360 / 0.372, noise_run_max 182 / 193.

| figure | before | after |
|---|---|---|
| dco_a0_s2 | 9.878206e-20 | 9.878105e-20 (-0.001 %) |
| dco_w0_s2 .. dco_w6_s2 | | +0.007 to +0.008 % each |
| dco_ft_s2 | 1.510082e-23 | 1.510081e-23 |
| dco_kvbn_hz_v | -2.844268e9 | -2.844100e9 (-0.006 %) |
| dco_cbrec_hz_unit | -15.010 kHz | -15.130 kHz (+0.8 %) |
| dco_cbrec_tau_s | 42.59 ns | 42.20 ns (-0.9 %) |
| every other key | | unchanged |
| lock_us | 45.804 | 45.729 |
| jtf_bw_mhz, jtf_peak_db | 4.142, 0.443 | 4.079, 0.451 |
| jitter_ps | 0.366 | 0.363 |
| en_step_hz, en_lock_drops | 578.4, 0 | 578.4, 0 |
| noise_lock_drops, vbn_lock_drops | 0, 0 | 0, 0 |
| noise_run_max | 188 | 190 |

slow and fast were not run after the change.

## The fault at tt alone: tried, not found
A [[fault]] aimed at `spec:ROW` reruns its bench at the row's corners. jitter and jitter_stretch
are the only model rows held at tt alone (at most 1.5 and 1.2 ps). Each fault below was tried as
a patch on a copy, with the model bench run at tt on commit 5de4812 (schematic):

| patch on a copy | jitter_ps | lock_us | caught at tt by jitter? |
|---|---|---|---|
| none | 0.366 | 45.804 | |
| bias_filter_former_r (132 kOhm left in) | 0.259 | 54.015 | no: a larger R filters VBN more |
| XMC's drain and gate swapped (the capacitor off VBN) | 1.199 | 44.125 | no; LOCK dropped once in the noise run, and the jtf rows were not printed |
| the mirror's diode left at its former 4/1 unit | 0.301 | 47.900 | no: VBN 48 mV higher, kvbn -1.50 MHz/mV, not -2.84 |

A screen of the same kind, which ran noise_vbn's .noise on the patched cell and then the model
on tt's other keys, gave 0.456 ps with the capacitor on IREF's side of the filter resistor.
Scaling VBN's whole density in tt's file, jitter_ps was 0.605 at 2 times, 1.339 at 3 and 2.064 at
4 times. A slip in bias_mirror would need to raise VBN's density about 3.5 times over the loop's
band while leaving the mirror's DC point alone, and none of those tried did. So the circuit fault
stays on cold_lock (held at every corner), and it reruns the model bench at all three corners.

`signoff run signoff/pll.toml --only faults` would run the faults alone. It was not run here: it
runs the model bench's corners side by side, and that would break this work's limit of three
processes. So the fault's run folders were not read.

## What is left against the line
At about 290 s a run here, and 1.65 times that in CI on the day of d54b46f, six runs are about
2,900 s. That is over 1,700 s. Two things could close most of the gap:
- A row held at tt that the fault fails, which would make four runs.
- Cuts in the noise sources (noise_dco alone is 56 to 59 s a run) and in the pfd sessions.

In CI with its load bounded (seven bench runs at once, one ngspice process each:
docs/notes/ci-time.md) the six runs took 1,615 s (clean-clone CI of commit 117c3f2) and 1,575 s
(commit 4756ffc), about 265 s a run: inside the line. The 1.65 above was the oversubscribed
machine's count, not the runs' cost.
