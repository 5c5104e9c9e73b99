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

## Measurement notes

- Duty: mean high time at VDD/2 over 40 (/1), 20 (/2), 12 (/4) whole cycles after 4 ns, from
  interpolated crossings.
- cin: fundamental of the current into TP (and TN) over 10 source periods from 10 ns,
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
- Bench runtime with the DCO: ~3-4 min a corner (two transients, 28 ns + 15 ns).
