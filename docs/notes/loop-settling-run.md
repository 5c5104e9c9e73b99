# The settling run of the two-run form, and the DCO's drift that it needs (benches/settle.py)

Where a corner's whole transistor loop takes over 30 minutes, the specification lets two runs
serve in its place; this note is about the first, the settling run (design review R10, N8). The
loop bench's two-run form calls it (benches/loop.py, two_run; `make loop-two-run`), with no
drift (docs/notes/loop-held-drift.md).

## What the deck is

`settle.settle_run(env, name, law, band, fine, f_start_hz, drift_hz_s, start_err_s, cycles,
fb_rise_s, gear=0, f_at_s=0.0, ref_delay_ns=8.0, drift_tau_s=None, tmax_ps=40, gap_ps=12)`
writes one deck and returns `pllsim.Waves`. `pllsim.read_cycles`, `phase_errors`, `settle`,
`flip_points` and `latencies` read that waveform as they read the loop deck's.

On transistors, as in `pll_analog` and the loop deck:
- refbuf, bbpd_sa and the two capture flip-flops (sg13g2_dfrbp_1 on REFB);
- the bank drivers: sg13g2_buf_1 for each CB bit and sg13g2_inv_1 for each FT unit. Each drives a
  capacitor in place of its bank input: 7.4 fF for each coarse unit cell (2^k cells for bit k)
  and 3.2 fF for a fine unit;
- the logic's clock buffer on REFB (sg13g2_buf_4 with 20 fF beyond it) and `pll_analog`'s
  estimated wire loads.

The whole logic (pll_ctrl) runs in d_cosim, with the loop deck's wake writes, preset codes,
release and LOCK_CNT_RUN. The reference is the same PWL through 50 ohm. There is no IREF, since
nothing here is biased from it. CNT is held low (search disabled), and the logic's RSTB and CNTEN
drive nothing.

One behavioural stand-in replaces dco, div2_cml, div15_tspc, bias_mirror and outbuf:
- **Frequency** (node `xa.fdco`, 1 V = 1 GHz). The corner's dco fit, 1/f^2 = a0 + a_cb CB +
  a_ft FT, reads its codes from the drivers' outputs: CB buffers are active high, and a low FT
  inverter output adds a unit. To this it adds an offset, chosen so that the held start codes
  (band, round(MAN_FT)) give `f_start_hz` at time `f_at_s`, and the drift. The drift is either a
  ramp `drift_hz_s (t - f_at_s)` or, with `drift_tau_s`, `drift_hz_s tau (1 - exp(-(t -
  f_at_s)/tau))`.
- **Phase as time** (node `xa.ph`, 1 V = 1 ps of advance on a 3.0 GHz clock). The node
  integrates f/F0 - 1 on 1 pF. It starts at 0 through `.ic`, and a 1e15 ohm leak gives it a DC
  path.
- **FB** is the /30 of that phase. It rises where time + ph crosses a multiple of 10 ns, with
  raised-cosine edges, and stays high 7 of 15 CK2 periods. It reaches the detector through 255
  ohm and 12 fF, which stand for div15_tspc's last inverter: the PMOS's on-resistance and both
  drain junctions, from `char/sg13_lv_switch_tt.csv`. The raised cosine matches the transistor
  FB's shape at tt: its 20-80 % rise is 0.694 of its 10-90 % rise, and the transistor FB's is
  18.7 / 27.0. The source's edge is set so that FB's 10-90 % rise at the pin equals `fb_rise_s`;
  the idle run measures it there at 27.60 ps for 27.58 at tt, and 37.23 ps for 37.1 at slow.
- **Placing FB.** A short idle run of the same deck (logic never enabled, about 33 ns) measures
  REF's and FB's crossings at the detector. FB's phase is then moved so that FB - REF is
  `start_err_s` at cycle 0, the first decision after the release. At tt that was 18.03 ps for
  17.99 (the idle run's error 34.83 ps).

What the caller measures at the corner, on transistors:

| input | from |
|---|---|
| law | `pllsim.dco_fit` |
| f_start_hz, f_at_s | a held-code run of the whole loop at the exact start codes (N14); the law supplies only code steps |
| drift_hz_s, drift_tau_s | the same run; it must be long enough to see the drift settle (below) |
| fb_rise_s | `settle.fb_rise()` on that run's FB at the detector's pin |

## What it leaves out

- Everything the DCO does besides the law and the offset. A code step acts at the speed of its
  driver's edge. The coarse bank's 70 to 100 ns recovery after a band step (N15) is absent; the
  manual start holds the band, so none occurs here.
- VBN and the bias, and the DCO's pushing. The stand-in gets only the drift it is given.
- The dividers' start, RSTB's retiming on CK2, and the CNT buffer. FB runs from t = 0, and its
  delay from the tank is folded into the placement.
- Kickback on FB beyond the 255 ohm and 12 fF. FB's edge does not depend on the frequency or on
  the detector's state.
- outbuf and its loads, and all noise.

## Steps

With the loop deck's `xtrtol=7`, ngspice's truncation error does not shorten the step on an edge:
at a 20 ps ceiling FB's edge got two points. Runs of 14 cycles at tt against 2.5 ps steps
(`f_start` 3000.0029 MHz, ramp; cycle-by-cycle FB - REF):

| steps | CPU, 14 cycles and idle run | largest phase difference from 2.5 ps steps |
|---|---|---|
| 2.5 ps | 222 s | - |
| 20 ps | 24 s for 6 cycles | 0.35 ps (cycles 0 to 4) |
| 5 ps | 110 s | 0.02 ps |
| 7 ps | 81 s | 0.04 ps |
| 10 ps | 55 s | 0.16 ps |
| 10 ps, xtrtol=1 | 71 s | 0.05 ps |
| 20 ps, xtrtol=1 | 41 s | 0.27 ps |
| windows: 12 ps breakpoint gap, 40 ps ceiling outside | 44 s | 0.02 ps |
| windows: 16 ps gap, 40 ps ceiling | 38 s | 0.08 ps |

xtrtol below 1 stopped the run at its first step ("timestep too small" on a preset source).

The deck therefore places a breakpoint every 12 ps over -0.1 to +1.2 ns around each REF source
edge, which is 1 to 5 ps steps, and allows 40 ps steps elsewhere. The window covers REF through
refbuf, FB, and the StrongARM's decision. `w.fb_coarse` counts FB edges that fall outside it
(0 in every run below). The halving check was made over the full 52-cycle run at tt: a 6 ps gap
and 20 ps ceiling against 12 and 40. Every decision was the same, and the phases after the
release differed by at most 0.02 ps. The halved run took 216 s of CPU against 117 s.

## The check at tt, against the whole loop

The whole loop is the tt `loop` bench run of the last clean-clone CI run: its command.log, deck,
loop_cycles.csv and waveform, read again here with the pllsim readers. Common to every settling
run:
- the law a0 = 9.793451e-20, a_cb = 2.003307e-22, a_ft = 1.479102e-23 s^2;
- band 65 and the integral preset 11.016 (FT 11), start 17.99 ps, 52 cycles, acquisition gear;
- REF's source delay 9.5685 ns and the release at 22.351 ns, as in the whole loop;
- FB's rise 27.58 ps, read from the whole loop's waveform.

The runs differ in the start frequency and the drift:
- **A (as briefed).** f_start comes from the loop bench's pre-run line (3000.2026 MHz at FT 10
  over 20 to 45 ns), less the law's FT 10 to 11 step: 3000.0029 MHz at 32.5 ns. The drift is the
  ramp of the third pre-run, -2063.9 kHz/us.
- **B.** f_start comes from the third pre-run, a held-code run of the same deck (3000.1662 MHz at
  FT 10), less the same step: 2999.9665 MHz at 32.5 ns. The drift is the same ramp.
- **B-tau.** As B, but the drift settles with 60 ns at the pre-run's slope.
- **O.** The frequency is the whole loop's own. Its in-loop DCO frequency, measured in each
  reference cycle from TP - TN with the codes held, and referred to FT 11 by the law, fits
  f = 2999.8563 MHz + 221.7 kHz exp(-t/60 ns) (rms 13.6 kHz, 51 cycles). That gives 2999.9853
  MHz at 32.5 ns, with a slope of -2149.6 kHz/us there, and the stand-in takes tau = 60 ns. The
  two-run form cannot have this run, since it uses the run that the form replaces. It checks
  everything else: the detector, the capture, the logic, FB and the placement.

| figure | whole loop | O | A | B | B-tau |
|---|---|---|---|---|---|
| decisions equal to the whole loop's (of 51) | - | 51 | 39 (first differs at 14) | 33 (at 11) | 45 (at 28) |
| fine counts equal after REFB (of 51) | - | 51 | 26 | 21 | 37 |
| largest phase difference, cycles 0 to 10, ps | - | 0.08 | 0.64 | 1.85 | 0.62 |
| largest phase difference, cycles 0 to 50, ps | - | 0.45 | 9.97 | 9.84 | 2.63 |
| settle_cycles | 7 | 7 | not steady | 6 | 7 |
| envelope (pllsim.settle), ps | -4.46..11.23 | -4.11..11.49 | -1.62..13.87 | 0.88..12.32 | -4.66..11.04 |
| phase after settling: min..max, ps | -0.87..9.87 | -0.82..9.88 | - | 1.45..12.20 | -0.68..10.28 |
| its mean, rms, ps | 3.48, 2.66 | 3.64, 2.65 | - | 6.14, 2.42 | 3.72, 2.71 |
| limit cycle's period (LATE to EARLY), cycles | 8.5 | 8.5 | - | - | 8.75 |
| flip point after LATE, ps (bracket; LATE/EARLY decisions) | 2.95 (2.77..3.13; 25/5) | 3.11 (2.96..3.26; 25/5) | 3.07 (2.95..3.19; 39/3) | 3.14 (2.82..3.46; 42/2) | 3.05 (2.67..3.43; 25/5) |
| flip point after EARLY, ps | 3.15 (2.82..3.48; 5/15) | 3.30 (3.04..3.56; 5/15) | 3.40 (2.77..4.04; 3/5) | 3.56 (2.59..4.53; 2/4) | 3.38 (3.06..3.70; 5/15) |
| hysteresis, mean, ps | 0.20, 3.05 | 0.20, 3.21 | 0.34, 3.24 | 0.42, 3.35 | 0.33, 3.21 |
| latency, reference cycles (reversals answered, missed) | 1.502 (10, 0) | 1.502 (10, 0) | 1.502 (6, 0) | 1.502 (4, 0) | 1.502 (9, 1) |
| longest decision, ps; stalled | 438; 0 | 465; 0 | 436; 0 | 398; 0 | 471; 0 |
| CPU, idle run and 52 cycles, s (wall) | - | 157 (158) | 117 (117) | 116 (116) | 139 (139) |

Phase after release, ps, and captured decision (whole loop, O, A):

| cycle | whole | O | A | cycle | whole | O | A |
|---|---|---|---|---|---|---|---|
| 0 | 17.99 L | 18.03 L | 18.03 L | 26 | 5.80 L | 5.85 L | 9.61 L |
| 1 | 18.09 L | 18.09 L | 18.03 L | 27 | 3.89 L | 4.00 L | 9.08 L |
| 2 | 18.24 L | 18.22 L | 18.11 L | 28 | 2.04 E | 2.15 E | 8.29 L |
| 3 | 17.07 L | 17.08 L | 16.93 L | 29 | -0.11 E | -0.04 E | 7.56 L |
| 4 | 14.99 L | 14.98 L | 14.81 L | 30 | 0.02 E | 0.08 E | 6.90 L |
| 5 | 13.29 L | 13.26 L | 13.11 L | 31 | 2.13 E | 2.23 E | 6.29 L |
| 6 | 11.57 L | 11.57 L | 11.47 L | 32 | 4.25 L | 4.36 L | 5.76 L |
| 7 | 9.87 L | 9.88 L | 9.88 L | 33 | 6.42 L | 6.51 L | 5.31 L |
| 8 | 7.88 L | 7.92 L | 8.05 L | 34 | 6.55 L | 6.67 L | 4.59 L |
| 9 | 5.92 L | 5.94 L | 6.26 L | 35 | 4.65 L | 4.81 L | 3.94 L |
| 10 | 3.92 L | 4.00 L | 4.56 L | 36 | 2.77 E | 2.96 E | 3.70 L |
| 11 | 1.99 E | 2.08 E | 2.93 E | 37 | 0.94 E | 1.13 E | 3.19 L |
| 12 | 0.11 E | 0.16 E | 1.38 E | 38 | 0.73 E | 0.92 E | 2.74 E |
| 13 | 0.18 E | 0.23 E | 1.85 E | 39 | 2.82 E | 3.04 E | 2.37 E |
| 14 | 2.25 E | 2.33 E | 4.40 L | 40 | 4.97 L | 5.18 L | 4.04 L |
| 15 | 4.34 L | 4.42 L | 7.05 L | 41 | 7.11 L | 7.34 L | 7.81 L |
| 16 | 6.49 L | 6.54 L | 7.77 L | 42 | 7.24 L | 7.50 L | 9.64 L |
| 17 | 6.61 L | 6.67 L | 6.54 L | 43 | 5.35 L | 5.63 L | 9.54 L |
| 18 | 5.03 L | 5.12 L | 5.38 L | 44 | 3.44 L | 3.79 L | 9.51 L |
| 19 | 3.13 L | 3.26 L | 3.97 L | 45 | 1.58 E | 1.95 E | 9.55 L |
| 20 | 0.97 E | 1.08 E | 2.95 E | 46 | -0.26 E | 0.09 E | 9.32 L |
| 21 | -0.87 E | -0.82 E | 2.01 E | 47 | -0.47 E | -0.12 E | 9.50 L |
| 22 | -0.74 E | -0.70 E | 2.77 E | 48 | 1.62 E | 2.03 E | 9.74 L |
| 23 | 1.37 E | 1.44 E | 5.94 L | 49 | 3.71 L | 4.16 L | 9.72 L |
| 24 | 3.48 L | 3.56 L | 9.21 L | 50 | 5.86 L | 6.30 L | 9.77 L |
| 25 | 5.65 L | 5.69 L | 10.22 L | | | | |

The fine count after REFB is the same in O as in the whole loop at every cycle: 11, 11, then 7
or 8 on the slew, and 13/14 against 7/8 in the limit cycle. In A it ends at 6 and 7.

## What the check found

**Given the right frequency, the stand-in is the whole loop (O).** Every decision and every fine
count is the same over 51 cycles. The phases agree within 0.08 ps through cycle 10 and within
0.45 ps at cycle 50, drifting apart by about 0.01 ps a cycle, which is about 3 kHz. The in-loop
flip points come 0.16 ps later and keep the same hysteresis (0.20 ps). The latency and the
limit cycle's period are equal.

**The DCO's drift at fixed codes is a settling, not a ramp.** In the whole loop the frequency at
FT 11 falls from -13 kHz at 30 ns to about -140 kHz at 150 ns and then stays (time constant
60 ns). Fine codes 7 to 14 in the limit cycle obey the law's code step to about 1 %. The third
pre-run measured -2063.9 kHz/us over 20 to 45 ns, which is this settling's first slope; five
5 ns windows cannot tell it from a ramp. Carried as a ramp over 522 ns, it is -1077 kHz (5.4
codes) where the whole loop moved about -130 kHz. The acquisition gear's integral follows at most
1/16 code a cycle, and the ramp asks 0.10 codes a cycle (2063.9 kHz/us over 10 ns at 199.4
kHz a code), so in A the fine count walks down, and
the phase is held late, in runs of LATE of 10 to 15 cycles from cycle 23 on. The same ramp at
slow drove the fine count to the bank's end (below). With the settling put in (B-tau) and only
the pre-run's own figures, the run settles like the whole loop: settle_cycles 7, limit cycle
-0.68 to 10.28 ps against -0.87 to 9.87, the same period within a quarter cycle, and flip points
within 0.23 ps.

For the two-run form, the held-code run that gives f_start must therefore run long enough to
fit f = f_inf + A exp(-t/tau). In the whole loop the drift was over by about 150 ns, and the
loop bench's pre-runs stop at 45 ns. settle_run then takes that tau as
`drift_tau_s` and the slope at `f_at_s` as `drift_hz_s`.

**The start frequency is known to about 20 kHz.** The two held-code figures from the same deck
bracket the whole loop's in-loop 2999.985 MHz (at 32.5 ns, FT 11) by +18 kHz (A's, from the
interpolated pre-runs) and -19 kHz (B's, the third pre-run). That is 0.06 ps a cycle of slew,
which shows in B-tau's first cycles (0.62 ps by cycle 10).

## Slow, for its CPU

Header from `signoff sim signoff/pll.toml buf --corner slow` (ss, 1.14 V, 125 C, res, cap and
hbt wcs); cells as for tt. Runs made with scratch scripts, not kept:
- **Dco fit** (pllsim's six runs, three side by side): a0 = 9.368061e-20, a_cb = 2.421877e-22,
  a_ft = 1.339898e-23, which predicts band 71 and fine 17.552 (LSB 3.265 MHz, 180.9 kHz a fine
  code). 135 s of CPU, 68 s of wall.
- **Held-code pre-run of the whole loop** (`pllsim.loop_run`, logic idle, VBN at its DC point,
  45 ns, band 71, FT 18): 2997.4817 MHz over 20 to 45 ns, 2.44 MHz (13.5 fine codes) below the
  fit's 2999.919 at the same codes (at tt the pre-run's DCO sat 0.1 MHz above its fit). Drift
  -1938.2 kHz/us, FB's rise 37.1 ps. 90 s of CPU. The preset corrected by it is 4.081 (FT 4),
  and by the law's code steps f_start is 3000.0172 MHz at 32.5 ns.
- **Settling run**, 18 ps, 52 cycles, refbuf's delay 364.5 ps:
  - with the ramp: 116.5 s of CPU (116.7 s wall). The fine count reaches 0, the bank's end, by
    cycle 28, and the phase then stays late (4.0 to 8.1 ps, every decision LATE);
  - with the drift settling at 60 ns (tt's constant, assumed here): settled in 10 cycles. The
    limit cycle runs -3.3 to +2.6 ps with a period of 8 cycles, the fine count 0/1 against 6/7.
    Flip points -0.33 ps after LATE and -0.52 after EARLY, latency 1.502 to 1.505 cycles, the
    longest decision 532 ps. 107.3 s of CPU.

The 13.5-code gap between the fit and the loop deck at slow puts the start preset near the fine
bank's end. The loop bench would keep band 71 there (its rule moves the band outside 4 to 28
codes).

## CPU

A settling run of 52 cycles with its idle run takes 107 to 157 s of CPU at tt and slow on this
shared 8-core machine (load 4 to 7). Wall time equals CPU, since the run is one ngspice thread.
The same run at 5 ps steps would take about 325 s (from the 14-cycle runs). The ledger's 1,500 s
for the two-run form at slow and fast holds, per corner:
- the dco fit, 135 s at slow;
- a held-code run long enough for the drift, about 150 ns of the whole loop. The 45 ns pre-run
  took 90 s at slow, so about 300 s;
- the settling run, about 120 s;
- the ten transistor cycles, not built here.

The bank inputs' capacitances come from a scratch deck at tt. It drove one coarse unit's switch
set (`dco_cbank_unit_sw`, n = 1, plates 2 fF to VM = 0.6 V; the merged bank's subcircuit: the
127-cell bank's dco_cbank_unit and dco_cbank_bias with n = 1 hold the same devices a unit) and one fine unit (`dco_fbank_unit`,
TP and TN at 0.749 V) with 50 ps steps from 0 to 1.2 V. The charge in each step gave 8.84 fC
(7.4 fF) for the coarse unit and 3.82 fC (3.2 fF) for the fine unit.
