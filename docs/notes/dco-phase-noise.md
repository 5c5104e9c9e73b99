# DCO phase noise by source: method, first figures, and the slips on the way

benches/noise_dco.py is a noise source module of the model bench (task `noise_dco`). It gives
the keys nz_dco_{pair,tail,banks,coil}_w_hz2_hz and _f_hz3 (S_f = W + F/f, one-sided, Hz^2/Hz).
Schematic view (the leaf blocks' schematics with estimated wire loads).

## Method
1. **ISF transient.** The dco level with its real loads (pllsim.dco_level, CB 64 FT 16), preset
   as the model bench's dco runs, trap, tmax T/200 (200 steps a cycle), 14.8 to 15.7 ns. Twenty
   small charge kicks (10 differential into TP and out of TN, 20 fC; 10 into the tail node,
   40 fC; 20 ps trapezoids) spaced 1.691 cycles apart, so each kind's phase steps by 0.382 of a
   cycle (golden ratio) and the kicks cover the cycle. Then one kick of each kind four times
   larger: the linearity check.
   Every rising and falling zero crossing of TP - TN is fitted (least squares) with half a
   period a crossing, a cubic drift (VBN settling), the start's decaying transient, and after
   each kick a step D_k (one unknown a kick: its lasting phase shift) plus the amplitude's
   decaying transient (one time constant, scanned: 0.50 ns at tt), whose size a unit charge is a
   Fourier series of the kick's phase (harmonics 0 to 2, one for each kind). Crossings within
   100 ps after a kick's end are left out. Each kick's phase is read from the waveform (its
   centre after the last rising crossing). dphi/dq of each kind is then fitted with a Fourier
   series (harmonics 0-3 tank, 0-4 tail).
2. **.noise at 12 points of the cycle** (the last clean cycle of the same run; Sparse, KLU off):
   TP, TN and the tail node forced to their voltages at that phase, VBN to its mean (VBN's own
   noise is the bias module's). The short-circuit noise currents into the forcing sources are
   read, per device, as (i_TP - i_TN)/2 (the tank port) and i_tail, 10 kHz to 30 GHz; at the
   first point also their sum, which gives the sign of each device's correlation between the
   ports.
3. **Combining.** For each device, g(phi) = h_d(phi) sqrt(S_d(phi)) + h_t(phi) sign sqrt(S_t(phi)),
   h the ISF in rad/C. Harmonic n of g, with the PSDs taken at n f0 (n = 0 at 100 MHz), for
   n = 0..5: S_f,white = (|G_0|^2 + 2 sum |G_n|^2) / (2 pi)^2 (both sidebands); with white
   sources this is Gamma_eff,rms^2 i_n0^2 / (2 pi q_max)^2. Flicker: the flicker part of the PSD
   (at 10 kHz less the 100 MHz floor) through g's DC coefficient, F = f |mean g|^2 / (2 pi)^2
   (the same from 100 kHz within 0.1 %). Conventions: one-sided PSDs throughout;
   S_phi = S_f / f^2 (one-sided), L = S_phi / 2. This is Hajimiri and Lee's
   L = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 dw^2) with i_n^2/df one-sided; their form with
   sum c_n^2 / 8 is 3 dB lower and is not used. q_max cancels in L (L depends on dphi/dq only);
   it is given for the normalised Gamma: q_max = C V0, C = 1 / (w0^2 L_coil).
   Groups, read from the netlist: pair (dco_core's MOS on TP or TN), tail (dco_core's other
   devices and the tail filter's capacitor resistance), banks (dco_cbank and dco_fbank), coil;
   the loads (div2_cml, outbuf) are logged, not keyed.

## Figures (schematic), tt
Command: the module's task and derive on a signoff header and leaf netlist of this tree
(`signoff sim` of a bench that only netlists, then `noise_dco.TASKS["noise_dco"](env)`).

| source | W (Hz^2/Hz) | F (Hz^3) | L 100 kHz | L 1 MHz | L 10 MHz (dBc/Hz) |
|---|---|---|---|---|---|
| pair | 14.8 | 1.61e7 | -80.6 | -108.1 | -130.9 |
| tail | 3.21 | 2.41e6 | -88.6 | -115.5 | -137.6 |
| banks | 0.123 | 0 | -112.1 | -132.1 | -152.1 |
| coil | 0.660 | 0 | -104.8 | -124.8 | -144.8 |
| total | | | -79.9 | -107.3 | -129.9 |

Checks at tt: Gamma_rms of the tank kick 1.11 (a sinusoid's is 0.707); the coil alone through the
ISF -124.8 dBc/Hz at 1 MHz against -128.7 for kT/(Rp C^2 V0^2 dw^2) with a sinusoidal ISF
(Rp 426.5 ohm, Q 11.1, C 1.377 pF, V0 0.986 V): the 3.9 dB is Gamma_rms^2 / 0.5. The tail
kick's DC sensitivity times the tail's gm (24.9 mS) gives -2.23 GHz/V against the model bench's
pushing -2.55 GHz/V (ratio 0.87; VBN also biases div2_cml, whose input capacitance moves with it).
Large kicks (x4) against the fit: 1.017 (tank), 1.002 (tail). Isolated kicks at one phase, each
against a run without kicks: the tank kick's shift per charge is 530 / 542 / 573 fs at 5 / 20 /
80 fC (2 % from 5 to 20 fC), the tail kick's 700 / 694 / 711 fs at 10 / 40 / 160 fC.

## Slips
- **Overlapping kicks fitted with a free transient each were underdetermined.** With kicks 1.3
  cycles apart and a step and a transient size for every kick, many crossings were fitted
  exactly (residual 0) and the tank ISF came out asymmetric (DC 13 % of its rms; a symmetric
  tank gives h(phi + pi) = -h(phi)). Fix: the transient's size is a smooth function of the
  kick's phase (Fourier, harmonics 0-2, a kind), the crossings within 100 ps after a kick are
  left out, and the kicks are 1.691 cycles apart: residual 5.8 fs, tank DC 2 % of rms.
- **A golden-ratio spacing of 1.618 cycles put each kind's kicks at four phases only** (each kind
  steps 3.236 cycles, 0.236 of a cycle: near a quarter). 1.691 cycles steps 0.382.
- **ngspice's .noise gives per-device vectors only with pts_per_summary** (`noise ... 1`); they
  are densities (V/sqrt(Hz)), squared here. After each `noise` the current plot is the
  integrated one: `setplot previous` before `write`.
- **The coil copy for its impedance had no DC path** (the coil's pi model floats): the operating
  point fell to source stepping and a transient op. A 1 Tohm resistor to ground fixes it.

## Slow and fast (same command)

| corner | pair W / F | tail W / F | banks W | coil W | total L 100 kHz / 1 MHz / 10 MHz |
|---|---|---|---|---|---|
| slow | 10.5 / 9.33e6 | 2.13 / 1.06e6 | 0.145 | 0.675 | -82.3 / -109.2 / -131.4 |
| fast | 17.1 / 2.04e7 | 3.85 / 3.32e6 | 0.110 | 0.636 | -78.9 / -106.4 / -129.2 |

Pushing from the tail ISF against the model bench's: -1.22 / -1.32 GHz/V (0.92) at slow,
-3.19 / -3.53 GHz/V (0.90) at fast. The coil through the ISF against the sinusoidal estimate:
-124.7 / -127.2 (slow), -125.0 / -129.9 (fast), dBc/Hz at 1 MHz. Large kicks against the fit:
1.000 and 1.018 (slow), 1.043 and 0.964 (fast), tank and tail.

## CPU and what is left
CPU a corner, ISF transient + .noise: 37.2 + 9.5 s (tt), 35.0 + 13.9 s (slow), 35.0 + 22.4 s
(fast), against 60 s. The transient is ~15.7 ns of the dco level's ~160 PSP devices at 200 steps
a cycle; twenty kicks read one by one need ~34 cycles.
Not checked: the common-mode kick of the tank (single-ended injection of the pair and banks is
taken as half a differential kick; its common-mode half is left out), how much of the pair's W
comes from its high harmonics (its gate noise and gate resistance rise with frequency; n f0 up
to 5 f0 are used), and a finer time step for the ISF. The architecture's -123 dBc/Hz at 1 MHz
(Leeson, Q 8, 1.7 mW) is the tank's loss alone; with the pair and the tail the DCO is ~16 dB
above it at 1 MHz.
