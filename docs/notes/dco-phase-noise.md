# DCO phase noise by source: method, figures, and the slips on the way

benches/noise_dco.py is a noise source module of the model bench (task `noise_dco`). It gives
nz_dco_{pair,tail,banks,coil}_w_hz2_hz and _f_hz3: each source's frequency noise
S_f = W + F/f (one-sided, Hz^2/Hz). Schematic view (the leaf blocks' schematics with estimated
wire loads).

## Method
1. **ISF transient.** The dco level with its real loads (pllsim.dco_level, CB 64 FT 16), preset
   as the model bench's dco runs, trap, tmax T/200, 15.8 ns. 24 small charge kicks in turn of
   three kinds, 1.461 cycles apart (so each kind's phase steps by 0.382 of a cycle and its eight
   kicks spread over the cycle): differential (20 fC into TP and out of TN), common mode (40 fC,
   half into each of TP and TN) and into the tail node (40 fC), each a 20 ps trapezoid. Then one
   differential and one tail kick four times larger: the linearity check.
   Every rising and falling zero crossing of TP - TN is fitted (least squares): half a period a
   crossing, a rising/falling offset, a cubic drift (VBN settling), the start's decaying
   transient, and after each kick a step D_k (one unknown a kick: its lasting time shift) plus
   the amplitude's decaying transient (one time constant, scanned: 0.47 to 0.51 ns), whose size
   a unit charge is a Fourier series (harmonics 0 to 2) of the kick's phase, one for each kind.
   Crossings within 100 ps after a kick's end are left out. A kick's phase is its centre after
   the last rising crossing. dphi/dq of each kind is then fitted by a Fourier series: harmonics
   0, 1, 3 for the differential kick (a symmetric tank's ISF is odd; the DC term is the check),
   0, 2, 4 for the common-mode and tail kicks (period pi).
2. **.noise at 12 points of the cycle** (the last clean cycle of the same run; Sparse, KLU off,
   `noopiter`): TP, TN and the tail node forced to their voltages at that phase, VBN to its mean
   (VBN's own noise is the bias module's). The short-circuit noise current of every device into
   the forcing sources is read on three ports, 10 kHz to 30 GHz: (i_TP - i_TN)/2 (the
   differential kick's), i_TP + i_TN (the common-mode kick's) and i_tail. At the first point (the
   zero crossing, where every pair device conducts) also the sums of two ports, which give the
   sign of each device's injection on each port.
3. **Combining.** For each device g(phi) = sum over ports of h_x(phi) sign_x sqrt(S_x(phi)), h the
   fitted ISFs (rad/C). Harmonic n of g, with the PSDs at n f0 (n = 0: at 100 MHz), n = 0..5:
   S_f,white = (|G_0|^2 + 2 sum |G_n|^2) / (2 pi)^2 (both sidebands); for white sources this is
   Gamma_eff,rms^2 i_n0^2 / (2 pi q_max)^2. Flicker: the PSD at 10 kHz less the 100 MHz floor,
   through g's DC coefficient: F = f |mean g|^2 / (2 pi)^2 (the same from 100 kHz within 0.1 %).
   Conventions: one-sided PSDs throughout; S_phi = S_f / f^2 (one-sided), L = S_phi / 2. This is
   Hajimiri and Lee's L = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 dw^2) with i_n^2/df one-sided;
   their form with sum c_n^2 / 8 is 3 dB lower and is not used. q_max cancels in L (only dphi/dq
   enters); it is given for the normalised Gamma: q_max = C V0, C = 1 / (w0^2 L_coil), L_coil from
   an .ac of a copy of the coil at f0 in the .noise deck.
   Groups, read from the leaf netlist: pair (dco_core's MOS with a drain or source on TP or TN),
   tail (dco_core's other devices and its tail filter's capacitor resistance), banks (dco_cbank,
   dco_fbank), coil; the loads (div2_cml, outbuf) are logged, not keyed.

## Figures (schematic)
Command: the module's task and derive on the signoff header and leaf netlist of this tree at
each corner (`signoff sim` of a configuration whose model bench only netlists, then
`noise_dco.TASKS["noise_dco"](env)` and `noise_dco.derive(env, res, vals)` with vals from
tests/cases/model/CORNER.params).

L in dBc/Hz at 100 kHz / 1 MHz / 10 MHz; W in Hz^2/Hz, F in Hz^3.

| source | tt W, F | tt L | slow L | fast L |
|---|---|---|---|---|
| pair | 2.61, 4.90e5 | -94.3 / -118.1 / -138.8 | -93.3 / -117.4 / -138.2 | -95.2 / -119.5 / -140.3 |
| tail | 3.35, 2.53e6 | -88.4 / -115.3 / -137.4 | -91.8 / -117.8 / -139.4 | -87.4 / -114.5 / -136.9 |
| banks | 0.176, 0 | -110.6 / -130.6 / -150.6 | -110.6 / -130.6 / -150.6 | -110.5 / -130.5 / -150.5 |
| coil | 0.688, 0 | -104.6 / -124.6 / -144.6 | -104.5 / -124.5 / -144.5 | -105.0 / -125.0 / -145.0 |
| total | | -87.3 / -113.1 / -134.5 | -89.3 / -114.1 / -135.0 | -86.6 / -113.0 / -134.7 |

Slow: pair 3.00, 6.26e5; tail 2.20, 1.09e6; banks 0.176; coil 0.712. Fast: pair 1.82, 4.19e5;
tail 3.80, 3.28e6; banks 0.177; coil 0.631.

The tail dominates near 1 MHz and below: its white noise reaches the frequency mostly through
the DC of the tail ISF (73 to 82 % of its W), i.e. as pushing, and its flicker sets the
100 kHz figure. The tail device is 1 um long already; what would lower it is less pushing or a tail
filter that also works at low frequency.

## Cross-checks
- Leeson, the coil's loss alone with a sinusoidal ISF, kT / (Rp C^2 V0^2 dw^2) at 1 MHz: -128.7
  / -127.3 / -129.9 dBc/Hz (tt / slow / fast; Rp 426.5 / 430.1 / 420.7 ohm from the coil's .ac,
  and the same within 0.5 ohm from its noise into the tank by Nyquist; Q 11.0-11.1; C 1.36-1.40
  pF; V0 0.96-0.99 V) against the coil through the measured ISF: -124.6 / -124.5 / -125.0. The
  3 to 5 dB is Gamma_rms^2 / 0.5: the tank kick's Gamma_rms is 1.19 / 1.07 / 1.19, not a
  sinusoid's 0.707. The architecture's -123 dBc/Hz at 1 MHz (Q 8 loaded, 1.7 mW) is the tank's
  loss alone; the DCO is 10 dB above it with the pair and the tail.
- The tail ISF's DC times the tail's gm (VBN 1 mV up, tail node held: 24.9 / 17.6 / 31.7 mS):
  -2.28 / -1.23 / -3.17 GHz/V against the model bench's pushing -2.55 / -1.32 / -3.53 GHz/V
  (ratio 0.89 / 0.93 / 0.90). Within 15 %; VBN also biases div2_cml, whose input capacitance
  moves with it, which the tail kick does not see.
- Linearity: the large kicks against the fit: 1.045 and 1.014 (tt), 1.016 and 0.992 (slow),
  0.996 and 1.005 (fast), differential and tail. Isolated kicks, each against a run without
  kicks (tt, one phase): the differential kick's shift per charge 530 / 542 / 573 fs at 5 / 20 /
  80 fC, the tail kick's 700 / 694 / 711 fs at 10 / 40 / 160 fC.
- The overlapping-kick fit against isolated kicks (tt): differential +4 %, tail 0 %, common mode
  -11 % and -4 % (two phases).
- Symmetry: the differential ISF's DC is 2 to 4 % of its rms.

## CPU
ISF transient + .noise, a corner: 43.3 + 12.0 s (tt), 38.0 + 17.0 s (slow), 36.8 + 10.9 s
(fast), against 60 s. The same runs vary by ~20 % with the machine's load (the first tt .noise
took 9.5 s, a fast one 22 s before `noopiter`). The transient is the dco level's ~160 PSP
devices at 200 steps a cycle, ~2.7 s of CPU a simulated ns.

## Slips
- **The differential kick alone overstated the pair by 10 dB.** With only differential and tail
  kicks, a device injecting into TP alone was taken as half a differential kick: the pair gave
  W 14.8 Hz^2/Hz and F 1.6e7 Hz^3 at tt (-108.1 dBc/Hz at 1 MHz), a third of it through the
  ISF's DC. A common-mode kick (20 fC into each side) moved the phase as much as a differential
  one (0.46 and 0.91 ps at two phases). The PMOS of the pair is in deep triode at the swing's
  top (~4 ohm, TP above VDD), so a charge into TP there is absorbed at once: a single-ended kick
  (half differential plus common mode) sees almost nothing, the differential one does (it also
  takes charge from TN). Fix: the common mode is a kick kind and a port of its own; the pair's
  W fell to 2.6 and F to 4.9e5 at tt.
- **Overlapping kicks fitted with a free transient each were underdetermined.** With kicks 1.3
  cycles apart and a step and a transient size for every kick, many crossings were fitted
  exactly (residual 0) and the differential ISF came out asymmetric (DC 13 % of its rms). Fix:
  the transient's size is a smooth function of the kick's phase (Fourier, a kind), crossings
  within 100 ps after a kick are left out; residual 4 to 8 fs, DC 2 to 4 % of rms.
- **A spacing of 1.618 cycles put each kind's kicks at four phases only** (with two kinds each
  stepped 3.236 cycles, 0.236 of a cycle: near a quarter). The spacing is chosen so that each
  kind steps 0.382 of a cycle.
- **ngspice's .noise gives per-device vectors only with pts_per_summary** (`noise ... 1`); they
  are densities (V/sqrt(Hz)), squared here. After each `noise` the current plot is the
  integrated one: `setplot previous` before `write`.
- **The coil copy for its impedance had no DC path** (the coil's pi model floats): the operating
  point fell to source stepping and a transient op. A 1 Tohm resistor to ground fixes it.
- **Every operating point of the .noise run goes through gmin stepping** (Sparse, KLU off);
  `noopiter` skips the failing direct attempt (about 20 % less CPU).

## Not checked
The sign of each device's injection on each port is read at one point (the zero crossing) and
at 100 MHz, and kept over the cycle and frequency (exact for a device's channel noise between
forced nodes; approximate for the banks, coupled through capacitors). Harmonics above 5 f0 are
left out (the banks' and pair's shares fall to under 5 % by the fifth). A finer time step for
the ISF was not tried.
