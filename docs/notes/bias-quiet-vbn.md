# bias_mirror: a quiet VBN (design review N12)

## Symptom

The DCO moves about -2.5 MHz for each mV of VBN at tt (the model bench's dco_kvbn_hz_v). The
former bias_mirror (a w=4u l=1u diode, a 132 kOhm rppd and 2 pF of cap_cmim, with ~4 pF of the
tail's gate on VBN) left 29 uV rms on VBN from 1 kHz to 100 MHz. That is 74 kHz rms of frequency
noise at tt, against the tracking gear's 25 kHz proportional step. Injected into the loop model,
it threw the tracking gear out of lock. Under a 2 MHz loop it alone gives 1.9 ps of jitter, over
the 1.5 ps row.

## Cause

- The filter's resistor was most of its resistance. At a given time constant, VBN's white noise
  is about kT / C_VBN, whatever R is, and 6 pF leaves ~26 uV.
- The diode's flicker (4 um2 of gate) is copied onto the tail, 125 times its own flicker power.
  At 1 kHz it reaches 238 nV/rtHz.

## What limits the fix

- **Time constant.** The time constant is tau = (R + 1/gm_D) C_VBN. The bias-settle wait holds it
  to 1.536 us at slow: 768 cycles = ceil(5 tau / 10 ns), row bias_settle. So C_VBN can be at most
  about tau x gm_D (~200 pF), and VBN's white noise cannot fall below about kT / (tau gm_D).
- **Corner spread.** With 1/gm_D as most of the resistance, tau at slow is 1.4 times tau at tt.
  gm/ID falls at 125 C and the DCO tail sits in triode at its DC point (0.135 V). The tt
  value therefore comes out near 0.96 us.
- **Flicker against the start-up kick.** Every tail unit must be the diode's unit. So a larger
  diode, which has less flicker, means a larger tail: 125 times the diode's gate.
  - When the DCO starts, or its amplitude steps, the tail's drain moves. The channel charge
    of its gate then moves onto VBN (the start-up kick, design review L7).
  - With the tail alone as the capacitor (no extra MOS capacitor), a w=24u l=6u unit gives
    ~190 pF. The first build of this fix used that unit (schematic, model bench, slow).
  - In that build, VBN and the tail node settled over ~8 ns after every start and code
    step. The dco_step run drifted -88 MHz/us, against -19 MHz/us before.
  - That drift spoiled the slow corner's DCO law: fine unit 160 kHz for 172, band step
    3.54 MHz for 3.25. On that law, one of the model's 136 cold starts never locked
    (lock_us 150 us at slow).
  - A MOS capacitor apart from the tail adds capacitance but no charge to the kick.
  - With the w=16u l=4u unit and the MOS capacitor, the slow dco_step drifts -12 MHz/us.

## Fix

bias_mirror (ip/bias_mirror.sp), with dco_core's tail and div2_cml's two tails on the same unit:

| device | was | is | why |
|---|---|---|---|
| mirror unit (XMD; XMT m=125; XMTM, XMTS m=10) | w=4u l=1u ng=2 | w=16u l=4u ng=4 | Same W/L, so the same gm/ID (~10.5), vgs ~0.36 V and Vdsat ~0.1 V (char/sg13_lv_tt.csv, L = 4 rows). 16 times the gate area means 1/16 of the diode's flicker power. gm/gds is 49, not 32. |
| XRF | rppd w=0.5u l=25u b=9, ~132 kOhm | rppd w=1u l=1.2u, ~0.38 kOhm | The diode's 1/gm (~4.7 kOhm) is most of the filter's resistance. |
| XMC | (two 1 pF cap_cmim) | MOS capacitor, sg13_lv_nmos w=16u l=4u ng=4 m=170, gate on VBN, the rest on VSS | About 0.65 pF a unit at VBN (10 fF/um2), ~110 pF in all. It sets tau to 0.96 us at tt and 1.35 us at slow. |

Capacitance on VBN, from tau / (R + 1/gm_D) at the DC point: 191 / 201 / 188 pF at tt / slow /
fast. Areas:

| part | gate area | note |
|---|---|---|
| MOS capacitor | 10,880 um2 | |
| the 146 mirror units | 9,344 um2 | tail 8,000; divider tails 1,280; diode 64 |
| removed: cap_cmim | 1,331 um2 | |
| former units, for comparison | 584 um2 | |

The DCO tail's drain now carries 2,000 um of width:
- about 1.2 pF of gate-drain overlap and 380 um2 of junction, against 0.3 pF and 95 um2 before;
- the tail node's DC point and oscillating mean moved by 5 mV or less (0.268 to 0.287 V at tt,
  0.203 to 0.225 V at slow, from the model bench's dco_low and dco_mid).

The divider's tail node sits 2 to 5 mV lower at its DC point (0.098 V at tt). The divider still
counts: ratio 30 and CNT 4 at every corner in the model bench's divider run. The pfd bench ran at
tt with 0 samples (flip points 2.86 / 2.91 ps).

## Before and after (schematic)

The dco bench: `signoff sim signoff/pll.toml dco --corner C`. Before = commit bf61194. Each cell
gives tt / slow / fast.

| figure | before | after |
|---|---|---|
| fmin_ghz | 2.846 / 2.834 / 2.845 | 2.841 / 2.830 / 2.845 |
| fmax_ghz | 3.197 / 3.253 / 3.133 | 3.190 / 3.263 / 3.136 |
| overlap_codes | 17.9 / 13.0 / 22.2 | 17.9 / 13.2 / 22.4 |
| bank_stress_v | 1.240 / 1.186 / 1.303 | 1.239 / 1.185 / 1.290 |
| junction_fwd_v | 0.038 / 0.032 / 0.043 | 0.029 / 0.026 / 0.030 |
| startup_gain | 5.60 / 4.13 / 6.32 | 5.14 / 3.75 / 6.25 |
| swing_v | 0.990 / 0.956 / 1.002 | 0.979 / 0.962 / 0.963 |
| itail_ma | 2.41 / 2.28 / 2.58 | 2.48 / 2.39 / 2.54 |
| vbn_tau_us | 1.004 / 1.264 / 0.838 | 0.962 / 1.350 / 0.764 |
| bias_settle_cycles | 502 / 632 / 419 | 481 / 675 / 383 |

The bias bench: `tools/ngrun C benches/bias.sp RUNDIR`. The m = 125 tail is on VBN, with its drain
held at 0.3 V, then 0.6 V.

| figure | before | after |
|---|---|---|
| vbn_v | 0.419 / 0.444 / 0.389 | 0.371 / 0.388 / 0.348 |
| tail_ma_vd0p3 | 2.377 / 2.371 / 2.393 | 2.446 / 2.444 / 2.455 |
| tail_ma_vd0p6 | 2.658 / 2.614 / 2.711 | 2.639 / 2.606 / 2.680 |
| range around 2.5 mA | -5.2 .. +8.4 % | -2.2 .. +7.2 % |

The model bench: `signoff sim signoff/pll.toml model --corner C`. Before = the README's CI run of
commit a91d070 and this run's tt and slow, which agree with it. The kick is VBN above its DC value
(see "The model bench's kick" below).

| figure | before | after |
|---|---|---|
| dco_kvbn_hz_v (MHz/mV) | -2.55 / -1.32 / -3.53 | -2.86 / -1.00 / -4.28 |
| dco_kick_v (mV) | +6.9 / +11.9 / +4.8 | +2.1 / +7.1 / +0.8 |
| dco_tau_vbn_s (us) | 1.00 / 1.26 / 0.84 | 0.96 / 1.35 / 0.76 |
| dco_code_lag_s (ps) | -424 / -452 / -441 | -486 / -252 / -654 |
| cold_lock, lock_us (us) | 40.5 / 46.3 / 40.5 | 39.5 / 46.5 / 38.1 |
| en_step_lock drops | 0 / 0 / 0 | 0 / 0 / 0 |

The pushing rose by 12 % at tt and by 21 % at fast. The likely reason, not checked separately: the L = 4 tail is a
stiffer current source, so a VBN step moves the oscillating tail current more fully than the
L = 1 tail's did.

## VBN's noise (schematic)

The run: benches/noise_vbn.py's task and derive, on the model bench's run folder of the same
corner.
- Run `signoff sim signoff/pll.toml model --corner C` first.
- Then call the task on `pllsim.Env(rundir, header.spice, cells.spice, C, vdd)` and pass
  derive that run's dco_kvbn_hz_v.
- Before = the same task on the netlist of commit bf61194, with that commit's kvbn.
- The task takes 0.2 to 0.45 s of CPU a corner.

| figure | before (tt / slow / fast) | after (tt / slow / fast) |
|---|---|---|
| density at 1 kHz, nV/rtHz | 243 / 301 / 200 | 62.7 / 77.8 / 51.6 |
| density at 10 kHz | 88.6 / 109 / 73.2 | 21.2 / 26.5 / 17.4 |
| density at 100 kHz | 44.7 / 50.7 / 38.8 | 8.66 / 10.1 / 7.29 |
| density at 1 MHz | 7.49 / 7.32 / 7.40 | 1.37 / 1.35 / 1.32 |
| VBN rms, 1 kHz..100 MHz, uV | 29.0 / 33.0 / 25.7 | 6.36 / 7.55 / 5.33 |
| frequency noise, \|kvbn\| x rms, kHz | 74.0 / 43.5 / 90.6 | 18.2 / 7.5 / 22.8 |
| the same to 2 MHz, kHz | 72.0 / 42.5 / 87.9 | 16.9 / 6.9 / 21.6 |
| jitter estimate, 2 MHz loop, ps | 1.93 / 1.14 / 2.36 | 0.45 / 0.19 / 0.58 |

The jitter estimate uses S_phi = S_f / f^2 in rad^2/Hz, high-passed as (f / fL)^2 below
fL = 2 MHz, and sigma_t = sigma_phi / (2 pi f0) at f0 = 3 GHz.

After, at tt, by device:

| device | rms | detail |
|---|---|---|
| the diode | 5.87 uV | flicker 4.44, channel 3.42, induced gate noise 1.73 |
| div2_cml | 1.40 uV | its loads at high frequency, through its tails' overlap |
| filter resistor | 1.27 uV | |
| DCO tail | 1.08 uV | |
| MOS capacitor | 1.04 uV | |

The diode's flicker and channel noise are what is left, and the tail's size bounds the first.

**IREF's stated input noise.** The datasheet allows 1.5 pA/rtHz white with a 1/f corner at
10 kHz at the IREF pin.
- That is about this diode's own channel noise at 20 uA, so a reference whose output stage is
  one such long device meets it.
- Through the measured IREF-to-VBN transfer it adds 3.9 uV rms at tt: 11.1 kHz, 0.29 ps.
- At slow it adds 4.5 kHz, 0.12 ps; at fast 14.5 kHz, 0.38 ps.

## The model bench's kick

The model bench measured the kick as VBN - V(IREF) and corrected its DCO law the same way. That
holds while the filter resistor carries the kick.

Now the diode's 1/gm is most of the resistance, so the kick moves the diode's node too. In the
first build (the w=24u l=6u unit), VBN - V(IREF) read 0.49 mV at tt where VBN rose 4.7 mV.

benches/model.py now reads VBN against its DC value, the run's first point, where no current flows
in the filter. On the former bias the two readings agree within 5 %: +6.64 against +6.32 mV at
the end of dco_cold at tt.

## The circuit fault

**bias_filter_r20, dropped.** The former fault made the resistor 20 times too long; on the quiet
bias that is tau 2.1 / 2.7 / 1.7 us.
- The model's cold start no longer catches it. By hand on a patched copy at tt, lock_us is
  39.6 us, since the kick is small and gone before the search.
- The dco bench's bias_settle row would catch it at every corner.

**bias_filter_former_r.patch, a slip of the same block that the cold start catches.** The former
132 kOhm resistor is left in: tau 24 / 29 / 21 us. By hand on a patched copy, lock_us is 66.5 /
92.7 / 47.1 us. signoff/pll.toml's circuit fault is now this patch (aimed at cold_lock); the
former patch file is removed.

## The loop bench's pre-runs

The loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`) first ended with no figure:
start error 188 ps instead of 50.
- Its pre-runs A and B start VBN 1.8 mV apart. On the new bias, B's div2_cml left its start one
  DCO cycle later than A's: 29 DCO cycles before the first FB, against 28.
- Interpolated between them, the preset's FB edge came out 170 ps early.
- benches/loop.py now takes B's FB edges back by its extra DCO cycles before it interpolates.
- With that, the third pre-run's FB lands 0.22 ps from the interpolation. The loop locks:
  lock_typical 9.87 ps (12.46 before), power 7.96 mW (7.91 before), LOCK 1 at the hold window's
  end (schematic, tt).

## Left open

- **Frequency noise and jitter over their targets.** VBN's frequency noise is 18.2 kHz rms at tt
  against a target of ~15, and 22.8 kHz at fast against ~20. Its jitter estimate at tt is 0.45 ps
  against ~0.4. The model's noise run judges them: with the tracking gear's gains and run limit
  set from it (docs/notes/model-noise-gains.md) LOCK holds at every corner (vbn_lock_drops 0,
  and no drop with every source), and VBN's share of the jitter is 0.185 ps at tt (0.145 ps more
  from IREF's stated noise) in 0.372 ps (model, the CI run of commit f6a658e).
- **The loop deck's drift at fixed codes.** On this bias the tt loop deck's DCO drifts -2.06
  MHz/us at fixed codes with the preset VBN (-0.35 before): VBN and the diode's node settle
  together with the filter's 0.96 us, and the deck presets VBN alone. lock_typical is met (9.87
  ps), but the model's agreement with the loop will need the whole bias network's state preset.
  - A w=20u l=5u unit with 75 capacitor units gives 5 % less VBN noise at tt. But it nearly triples
    the slow corner's start-up drift (-33 MHz/us against -12) and leaves bias_settle 740 cycles of 768.
  - Further reductions lie outside the mirror: less pushing in the DCO, or a longer bias-settle
    wait (SETTLE and row bias_settle).
- **The logic bench on the new laws.** `make model-cases` on this bias gives laws on which the
  logic bench's case lol_relock fails one check: after the step past the fine range, the walk
  takes two bands (65 to 67) where one is expected. On the committed laws the same case walks
  three times and ends in the right band. The committed tests/cases/model files are left as
  they were.
- **VBN's kick at slow.** The kick after a cold start is +7.1 mV at slow. It decays with 1.35 us,
  inside the bias-settle wait.
