# The crossings: each block's shortest bench beyond the locked corners

Generated: do not edit. `make crossings` ran every bench below (mk/crossings.mk: `python3 char/crossings/crossings.py run build/crossings`, at most 3 runs at once), and `make crossings-doc` wrote this file from its results (`python3 char/crossings/crossings.py table build/crossings --doc docs/crossings.md`). You regenerate it the same way: `make crossings` (CROSS_JOBS=N runs at once, at most 3), then `make crossings-doc`; `make crossings` fails while any run below misses or crashes, after writing the table.

It ran on commit 4c3e551 of 2026-12-24, 3 runs at once, ngspice-45, signoff 1.6c; every figure is schematic.

Each run is `signoff sim char/crossings/crossings.toml BENCH --corner C --samples 0 -j 1`: the tool gives the deck or script the crossing's kit sections, .temp and .param vdd, and the cells of ip/. No run is a sign-off, and none of this is in signoff/.

## The crossings

| crossing | transistors | supply | temperature | resistors, capacitors, bipolars |
|---|---|---|---|---|
| ss_lv_cold | ss | 1.14 V | -40 C | wcs / wcs / wcs |
| ff_lv_hot | ff | 1.14 V | 125 C | bcs / bcs / bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs / bcs / bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs / wcs / wcs |

The locked corners (signoff/pll.limits.toml): tt; slow = ss, 1.14 V, 125 C, wcs; fast = ff, 1.26 V, -40 C, bcs. ss_lv_cold and ff_lv_hot are the issue's own supply and temperature, with the passives of the locked corner of the same process (wcs with ss, bcs with ff): ss_lv_cold differs from slow in temperature alone, ff_lv_hot from fast in supply and temperature. ss_bcs takes the slow corner's 1.14 V and 125 C, where the transistors are weakest (least start-up gain and swing), with the smallest capacitors (the DCO's lowest frequency rises toward dco_fmin); ff_wcs takes the fast corner's 1.26 V and -40 C, the highest supply on the strongest transistors (most stress on the coarse bank's switches), with the largest capacitors (the highest frequency falls toward dco_fmax).

## Runs

pass: every row and budget below holds; miss: a figure outside its row or budget, or a figure not printed; crash: the run stopped (exit status not 0) or printed no figure. CPU is the kernel's count for the tool and its ngspice runs.

| bench | ss_lv_cold | ff_lv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| dco | pass, 189 s CPU, 218 s wall | pass, 175 s CPU, 204 s wall | miss, 178 s CPU, 205 s wall | pass, 173 s CPU, 173 s wall |
| buf | pass, 33 s CPU, 33 s wall | pass, 32 s CPU, 32 s wall | pass, 30 s CPU, 30 s wall | pass, 33 s CPU, 32 s wall |
| pfd_locked | pass, 38 s CPU, 38 s wall | pass, 46 s CPU, 46 s wall | pass, 26 s CPU, 25 s wall | pass, 28 s CPU, 28 s wall |
| div | pass, 73 s CPU, 72 s wall | pass, 78 s CPU, 77 s wall | crash, 82 s CPU, 82 s wall | pass, 96 s CPU, 96 s wall |
| pfd | crash, 1 s CPU, 1 s wall | crash, 1 s CPU, 1 s wall | crash, 1 s CPU, 1 s wall | crash, 1 s CPU, 1 s wall |
| bias | pass, 1 s CPU, 1 s wall | pass, 1 s CPU, 1 s wall | pass, 1 s CPU, 1 s wall | pass, 1 s CPU, 1 s wall |

In all: 24 runs, 18 pass, 1 miss, 5 crash; 1317 s of CPU (21.9 min), 499 s wall (8.3 min) for the whole run.

The benches: dco (benches/dco.sp), buf (benches/buf.sp), div (benches/div.sp), bias (benches/bias.sp), pfd (benches/pfd.py, the nominal models: no [[spec]] row of this configuration asks for mismatch samples) and pfd_locked (char/crossings/pfd_locked.py: benches/pfd.py with SIGNOFF_CORNER set to the locked corner of the same process, ss -> slow, ff -> fast, since the bench keys its tank swing, capture setup time, FB's first edge and bisection centre by the corner's name; the models, supply and temperature stay the crossing's, the setup time and the swing are the locked corner's).

## Figures

row: a [[spec]] row of signoff/pll.limits.toml or signoff/pll.toml (their mismatch statistics left out: one nominal run); plan: a budget of the architecture's block table or the bench's own check, not a row. A miss is in bold.

### dco

| figure | check | limit | ss_lv_cold | ff_lv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| fmin_ghz | dco_fmin | <= 2.93 GHz | 2.8271 | 2.8588 | **2.9596** | 2.7361 |
| fmax_ghz | dco_fmax | >= 3.07 GHz | 3.2612 | 3.1508 | 3.3247 | 3.0878 |
| overlap_codes | band_overlap | >= 4 codes | 10.498 | 21.79 | 17.484 | 19.305 |
| bank_stress_v | bank_stress | <= 1.32 V | 1.2197 | 1.1675 | 1.1798 | 1.2915 |
| junction_fwd_v | junction_fwd | <= 0.3 V | 0.042162 | 0.027528 | 0.022985 | 0.031517 |
| bias_settle_cycles | bias_settle | <= 768 cycles | 443 | 603 | 669 | 389 |
| startup_gain | dco_startup_gain | >= 2.5 | 3.1169 | 4.7138 | 4.2031 | 5.7256 |
| itail_ma | plan | >= 2 mA | 2.3124 | 2.5512 | 2.3769 | 2.5447 |
| swing_v | plan | >= 0.6 V | 1.0249 | 0.86053 | 0.98061 | 0.94432 |
| lsb_mhz | shown | - | 3.3831 | 2.2488 | 2.8311 | 2.7216 |
| fine_khz | shown | - | 164.5 | 227.4 | 199.4 | 217.5 |
| vbn_tau_us | shown | - | 0.88578 | 1.2048 | 1.3369 | 0.77635 |

### buf

| figure | check | limit | ss_lv_cold | ff_lv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| duty1_pct | duty_cycle | 45 to 55 % | 50.854 | 48.852 | 51.233 | 49.115 |
| cin_step_af | cin_step | <= 15 aF | 2.5895 | 1.7484 | 3.0118 | 0.41557 |
| duty2_pct | shown | - | 53.485 | 49.623 | 52.037 | 50.354 |
| duty4_pct | shown | - | 48.614 | 48.419 | 48.128 | 48.982 |
| power_buf_mw | shown | - | 2.45 | 2.7019 | 2.504 | 3.1762 |
| edge1_ps | shown | - | 45.852 | 35.941 | 52.166 | 27.248 |

### pfd_locked

| figure | check | limit | ss_lv_cold | ff_lv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| offset_ps | pfd_offset | -15 to 15 ps | 7.8476 | -4.9589 | -1.0974 | 1.444 |
| hysteresis_ps | pfd_hysteresis | -1 to 1 ps | -0.0631 | 0.0773 | 0.0643 | 0.0841 |
| decision_margin_ps | pfd_decision | >= 0 ps | 3976.7 | 4496.7 | 4160 | 4610.4 |
| flip_after_early_ps | shown | - | 7.816 | -4.9202 | -1.0653 | 1.486 |
| flip_after_late_ps | shown | - | 7.8791 | -4.9975 | -1.1295 | 1.4019 |
| decision_max_ps | shown | - | 807.4 | 426.6 | 635.4 | 306.4 |
| capture_window_ps | shown | - | 4784.1 | 4923.3 | 4795.4 | 4916.8 |
| power_pfd_mw | shown | - | 0.03528 | 0.04029 | 0.03583 | 0.04713 |

### div

| figure | check | limit | ss_lv_cold | ff_lv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| ck2_ok | plan | = 1 | 1 | 1 | 1 (failed run) | 1 |
| fb_ok | plan | = 1 | 1 | 1 | 1 (failed run) | 1 |
| fmin_ok | plan | = 1 | 1 | 1 | 1 (failed run) | 1 |
| fmax_ok | plan | = 1 | 1 | 1 | **no figure** | 1 |
| cnt_ok | plan | = 1 | 1 | 1 | 1 (failed run) | 1 |
| cnt_static | plan | = 1 | 1 | 1 | 1 (failed run) | 1 |
| fb_delay_ps | shown | - | 296.3 | 193.8 | 295.6 (failed run) | 156.2 |
| ck2_duty_pct | shown | - | 48.555 | 50.368 | 49.914 (failed run) | 49.474 |
| power_div2_mw | shown | - | 0.71574 | 0.93118 | 0.73084 (failed run) | 1.0244 |
| power_div15_mw | shown | - | 0.095955 | 0.10592 | 0.097279 (failed run) | 0.12415 |

### pfd

| figure | check | limit | ss_lv_cold | ff_lv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| offset_ps | pfd_offset | -15 to 15 ps | **no figure** | **no figure** | **no figure** | **no figure** |
| hysteresis_ps | pfd_hysteresis | -1 to 1 ps | **no figure** | **no figure** | **no figure** | **no figure** |
| decision_margin_ps | pfd_decision | >= 0 ps | **no figure** | **no figure** | **no figure** | **no figure** |
| flip_after_early_ps | shown | - | - | - | - | - |
| flip_after_late_ps | shown | - | - | - | - | - |
| decision_max_ps | shown | - | - | - | - | - |
| capture_window_ps | shown | - | - | - | - | - |
| power_pfd_mw | shown | - | - | - | - | - |

### bias

| figure | check | limit | ss_lv_cold | ff_lv_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| tail_ma_vd0p3 | plan | 2 to 3 mA | 2.4025 | 2.4791 | 2.4441 | 2.4554 |
| tail_ma_vd0p6 | plan | 2 to 3 mA | 2.6219 | 2.6421 | 2.6062 | 2.6795 |
| vbn_v | shown | - | 0.4214 | 0.31185 | 0.3876 | 0.34761 |
| filter_hz | shown | - | 2.25e+05 | 1.43e+05 | 1.46e+05 | 2.2e+05 |
| pbias_mw | shown | - | 0.0228 | 0.0228 | 0.0228 | 0.0252 |

## Misses and crashes

- ss_lv_cold, pfd: crash (exit 1, 1 s CPU): the command of bench pfd exited with 1: KeyError: 'ss_lv_cold'; see build/crossings/runs/ss_lv_cold/pfd/spec/pfd/ss_lv_cold/command.log
- ff_lv_hot, pfd: crash (exit 1, 1 s CPU): the command of bench pfd exited with 1: KeyError: 'ff_lv_hot'; see build/crossings/runs/ff_lv_hot/pfd/spec/pfd/ff_lv_hot/command.log
- ss_bcs, dco: fmin_ghz 2.9596 GHz against <= 2.93 GHz (row dco_fmin)
- ss_bcs, div: crash (exit 1, 82 s CPU): the measure trst, tfb, tfb3, tc1, tc31 found nothing, and other figures rest on it; see build/crossings/runs/ss_bcs/div/spec/div/ss_bcs/run.log
  - printed before it stopped: ck2_ok = 1, fb_ok = 1, fb_edge_ps = 27.04, first_fb_ck2 = 8, fb_delay_ps = 295.6, ck2_duty_pct = 49.914, power_div2_mw = 0.73084, power_div15_mw = 0.097279, power_div15_lock_mw = 0.06006, cnt_ok = 1, cnt_static = 1, cin_ff = 13.673, fmin_ok = 1; of the checks, fmax_ok not printed
- ss_bcs, pfd: crash (exit 1, 1 s CPU): the command of bench pfd exited with 1: KeyError: 'ss_bcs'; see build/crossings/runs/ss_bcs/pfd/spec/pfd/ss_bcs/command.log
- ff_wcs, pfd: crash (exit 1, 1 s CPU): the command of bench pfd exited with 1: KeyError: 'ff_wcs'; see build/crossings/runs/ff_wcs/pfd/spec/pfd/ff_wcs/command.log

Their causes, each in a note:

- docs/notes/crossings-dco-fmin-ss-bcs.md: dco: the lowest frequency is 2.960 GHz at ss_bcs, over dco_fmin's 2.93
- docs/notes/crossings-div-fmax-ss-bcs.md: div2_cml: no /2 above 3.3 GHz at ss_bcs (the div bench's 3.6 GHz run)
- docs/notes/crossings-div-op-ss-cold.md: div bench: no operating point at ss_lv_cold
- docs/notes/crossings-pfd-corner-names.md: pfd bench: it stops at any corner other than tt, slow, fast
