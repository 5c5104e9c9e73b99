# Dividers, first cut: figures (schematic)

benches/div.sp, fin = 3.0 GHz unless named, source 2 x 0.5 V peak in antiphase around 0.6 V
through 200 ohm a side, bias from bias_mirror (20 uA), FB into bbpd_sa, CNT into sg13g2_buf_1,
RSTB retimed to CK2 by a kit flop. Command: `tools/ngrun CORNER benches/div.sp RUNDIR` at tt,
slow and fast (the div bench is not in CI).

| figure | tt | slow | fast | budget / wanted |
|---|---|---|---|---|
| ck2_ok | 1 | 1 | 1 | 1 |
| fb_ok (FB = f/30) | 1 | 1 | 1 | 1 |
| fmin_ok (2.6 GHz) | 1 | 1 | 1 | 1 |
| fmax_ok (3.6 GHz) | 1 | 1 | 1 | 1 |
| fb_edge_ps (20-80 %, into bbpd_sa CK) | 18.9 | 27.2 | 13.1 | sharp |
| fb_delay_ps (CK2 rise to FB rise, 50 %) | 211 | 293 | 156 | - |
| first_fb_ck2 | 8 | 8 | 8 | 7 or 8 |
| ck2_duty_pct | 49.7 | 50.2 | 50.3 | ~50 |
| power_div2_mw | 0.88 | 0.72 | 1.05 | 1.5 |
| power_div15_mw (CNTEN high) | 0.110 | 0.098 | 0.124 | 0.7 |
| power_div15_lock_mw (CNTEN low) | 0.068 | 0.060 | 0.076 | - |
| cnt_ok / cnt_static | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| cin_ff (TP to ground, a side) | 14.2 | 13.9 | 14.3 | small |

Margins (schematic, CK2 period only; the same deck with its source's frequency or amplitude
edited by hand, runs not kept): div2_cml still /2 at 4.2 GHz at slow and at 2.2 GHz at fast;
div15_tspc /15 with an ideal-edged CK2 at 1.8 GHz slow and 2.2 GHz fast. With the DCO's
slow-corner minimum swing, 0.6 V differential peak (0.3 V a side), div2_cml still divides at
2.6 and 3.6 GHz at slow.
Not done: noise/jitter, mismatch, VDD ripple, a swing sweep below 0.6 V.
