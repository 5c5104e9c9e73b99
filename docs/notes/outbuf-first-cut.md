# outbuf: first cut (transistor schematic) and its bench

Files: ip/outbuf.sp (block), benches/buf.sp (bench). Every figure below is **schematic**
(transistor schematic simulation, ngspice 45, trap, 6.667 ps step = 50 a 3 GHz cycle). The
bench runs in CI (`signoff sim signoff/pll.toml buf --corner CORNER`); its figures of the CI run
stand in the README, "Results". By hand: `tools/ngrun CORNER benches/buf.sp RUNDIR`.

## Figures with the 3.0 GHz stand-in source (before the DCO existed)

Two 3.0 GHz sines in antiphase, 0.5 V peak each around 0.6 V (1.0 V diff peak), each through
50 ohm, instead of the DCO (the rest of the deck as benches/buf.sp; that deck is not kept).

| figure | tt | slow | fast |
|---|---|---|---|
| duty1_pct | 49.36 | 49.93 | 49.24 |
| duty2_pct | 51.50 | 51.88 | 50.36 |
| duty4_pct | 48.85 | 48.10 | 48.94 |
| power_buf_mw | 2.87 | 2.44 | 3.29 |
| edge1_ps (20-80%, slower edge) | 37.7 | 52.1 | 26.9 |
| cin_tp_ff (a side) | 6.07 | 6.12 | 6.08 |
| cin_step_af (a side, EN 1 vs 0) | 1.1 | 2.0 | 0.8 |

The slow and fast runs used the bench's earlier fixed 3 GHz Fourier window for cin (the same
thing for this source).

## Figures with the DCO as source (`tools/ngrun CORNER benches/buf.sp RUNDIR`, first cut)

ip/levels/dco.sp with coil, core, both banks and bias_mirror at mid codes (CB = 64,
FT = 16), tank also loaded by div2_cml. At the time of these runs the DCO ran at 2.75-2.91 GHz at
mid codes, not 3.0 GHz, so power and edges are at that frequency.

| figure | tt | slow | fast |
|---|---|---|---|
| DCO frequency (GHz) | 2.758 | 2.745 | 2.908 |
| duty1_pct | 49.54 | 50.33 | 49.03 |
| duty2_pct | 51.40 | 51.52 | 50.36 |
| duty4_pct | 48.96 | 48.23 | 48.98 |
| power_buf_mw | 2.65 | 2.27 | 3.19 |
| edge1_ps | 37.6 | 52.2 | 27.1 |
| cin_tp_ff | 6.05 | 6.10 | 6.15 |
| cin_step_af | 1.4 | 0.4 | 1.2 |

## Figures with the tank as a source

The DCO level cost the bench ~40 s of CPU a corner on this machine (230 s over the three corners
in the clean-clone CI run of commit d54b46f) for a drive that outbuf sees only at its two input
nodes. The bench now drives outbuf (same loads, EN through the same kit buffer) from a source
of the tank at each corner: each side a 3.0 GHz sine of half the tank's differential peak swing
around its common mode, through 210 ohm, half the coil's parallel resistance at resonance
(Q w L = 10.98 x 2 pi 3.0 GHz x 2.034 nH = 421 ohm). The values come from where the other
benches take them, selected by the corner's supply and checked against its temperature (an
unknown corner prints an error and no figure):

| corner | swing (V, differential peak) | common mode (V) | where from |
|---|---|---|---|
| tt | 0.98 | 0.742 | swing: the dco bench's swing_v (README, "Results"; the pfd bench's tank takes the same figure); common mode: the model bench's measured tank common mode (its preset) |
| slow | 0.96 | 0.685 | the same |
| fast | 0.96 | 0.810 | the same |

The source's open-circuit swing is 0.67 % above these, so that the swing at outbuf's inputs is
the tank's (swing_v was measured with outbuf on the tank; outbuf's input conductance, 27 to 39 uS
a side, drops that much across the 210 ohm). The input-capacitance window moved from 10 ns to
4 ns, as the model bench's outbuf run has it (at tt, before the 0.67 % above, the 10 ns window
gave cin_tp_ff 6.0704 and cin_step_af 1.21, the 4 ns one 6.0704 and 1.17), and the EN = 0 run
from 15 ns to 8 ns; run 1 is 22 ns (12 cycles of /4 at 3.0 GHz after 4 ns).

Both decks run with `signoff sim signoff/pll.toml buf --corner CORNER` (commit 5de4812's deck
for "before"), one corner a run, on the same 8-core machine beside other work, at most two of
these runs at a time; CPU is `/usr/bin/time` user + sys of the whole command. Schematic.

| figure | before tt | after tt | before slow | after slow | before fast | after fast |
|---|---|---|---|---|---|---|
| f1, CLK1 (GHz, info) | 2.991 | 3.000 | 3.012 | 3.000 | 2.971 | 3.000 |
| swing at TP-TN (V, differential peak) | 0.984 | 0.978 | 0.971 | 0.959 | 0.966 | 0.957 |
| duty1_pct | 49.42 | 49.38 | 50.43 | 50.18 | 49.09 | 49.25 |
| duty2_pct | 51.50 | 51.50 | 51.90 | 51.88 | 50.36 | 50.36 |
| duty4_pct | 48.85 | 48.85 | 48.10 | 48.10 | 48.95 | 48.94 |
| power_buf_mw | 2.862 | 2.865 | 2.446 | 2.434 | 3.261 | 3.289 |
| edge1_ps | 37.68 | 37.63 | 52.12 | 52.06 | 27.26 | 27.38 |
| cin_tp_ff | 6.078 | 6.070 | 6.131 | 6.121 | 6.100 | 6.062 |
| cin_step_af | 1.33 | 1.17 | 2.14 | 2.44 | 0.68 | 0.97 |
| CPU (s) | 40.2 | 8.6 | 39.5 | 8.2 | 45.5 | 9.0 |

Over the three corners: 125 s before, 25.7 s after (4.9 times less). The before swing is the
DCO's at its tank nodes, from a copy of the former deck that wrote them out (tools/ngrun).

Why figures moved, from copies of the new deck run with tools/ngrun at each corner (not kept):
- **Replay.** outbuf on the former deck's own tank waveform (each side's measured Fourier series,
  seven harmonics, at the DCO's frequency, no source resistance) gives the former figures to
  within 0.005 points of duty, 0.02 % of power, 0.1 % of edge1_ps and 0.001 fF of cin_tp_ff:
  the former figures came from the tank's waveform at outbuf's inputs alone, not from the DCO's
  pulling or div2_cml.
- **Power** follows the frequency: the DCO ran at 2.971 to 3.012 GHz at mid codes, the source at
  3.0 GHz. A sine at the DCO's frequency and node swing gives 2.858 / 2.442 / 3.259 mW, the
  former figures within 0.2 %.
- **duty1_pct** (-0.04 / -0.25 / +0.16 points) and **cin_tp_ff at fast** (-0.6 %) follow the
  waveform. The tank's sides are not sines: the differential has a 6 to 9 % third harmonic
  (flatter peaks, zero crossings 11 to 21 % faster than the sine of the same swing) and the
  common mode a second harmonic of 10 to 31 mV (2 to 6 % of a side's amplitude), which moves
  both phases' crossings of their thresholds alike and so the duty. A third harmonic added to
  the sine brings cin_tp_ff at fast back (6.101 fF) but not the duty; the replay with its odd
  harmonics alone gives the sine's duty (49.34 / 50.10 / 49.23 %), so the even, common-mode
  harmonics make the difference. The replay at 3.0 GHz gives 49.42 / 50.38 / 49.10 %.
- **cin_step_af** stays below the ~2 aF numerical floor at tt and fast; at slow the sine gives
  2.4 to 2.5 aF and the tank's waveform 2.1 to 2.2 (either against the 15 aF row).
- **The source resistance** moves nothing printed: with none (the model bench's drive) the
  figures are within 0.01 points of duty, 0.1 % of power and cin, and 0.6 % of edge1_ps.

Closer to the loop: the loop holds the DCO at 3.0 GHz with the tank's own waveform. The new
drive has the loop's frequency (power within 0.2 % of the replay at 3.0 GHz, the former 0.3 to
0.9 % off); the former had the tank's waveform (duty within 0.05 points of the replay at 3.0 GHz,
the new 0.04 to 0.20 off; cin_tp_ff within 0.1 %, the new 0.6 % off at fast). Every move is
inside a percent, and duty1_pct keeps at least 4.2 points of its 45..55 % row at every corner.
The model bench's outbuf run drives outbuf with the same sine, so the two benches now see one
drive. Not run: the tank's waveform in the locked loop itself (its band, not mid codes), nor
mismatch samples.

## Measurement notes

- Duty: mean high time at VDD/2 over 40 (/1), 20 (/2), 12 (/4) whole cycles after 4 ns, from
  interpolated crossings.
- cin: fundamental of the current into TP (and TN) over 10 source periods from 4 ns (10 ns with
  the DCO as source),
  C = Im(I1/V1)/w; cin_step_af is the larger of the TP and TN changes between a run with EN = 1
  and one with EN = 0 (a side; the differential equivalent is half). Its numerical floor is
  ~2 aF (EN = 1 in both runs, the second at a 6.1 ps step, gives 1.9 aF), so the
  figures above say "below ~2 aF", i.e. < 0.02 fine code.
- With EN = 0 all three outputs stay below 1 mV (printed as info in each run).
- The operating point converges directly (a .nodeset gives the duty-balance pair a side).

## Known limits of this cut

- /2 and /4 duty are 48-52%: no limit is set for them.
- Input capacitance 6.1 fF a side (~3 fF differential) is fixed tank capacitance; the DCO's
  C_nc budget should carry it.
- Bench runtime with the DCO: ~3-4 min a corner (two transients, 28 ns + 15 ns); with the tank
  as a source (above), ~9 s a corner (22 ns + 8 ns).
