# pfd: how mismatch is applied, and what one sample does

How: the sign-off tool (signoff/spice.py, `models(..., mismatch)`) loads, for a sample with a
seed, the kit's `_mismatch` sections of every corner library (cornerMOSlv.lib mos_tt_mismatch,
cornerMOShv mos_tt_mismatch, cornerRES res_typ_mismatch, cornerCAP cap_typ_mismatch, cornerHBT
hbt_typ_mismatch; dio stays) and writes `.option seed=N`. Those sections include
sg13g2_moslv_mod_mismatch.lib, whose sg13_lv_nmos/pmos wrappers draw per instance
w, l (agauss, 4 nm / 2 nm), delvto (3.9 mV*um nmos, 2.2 mV*um pmos over sqrt(m*W*L)) and factuo,
gated by the instance parameter mm_ok (default 1 = on). The deck itself draws nothing (no
setseed/mc_source: sign-off refuses them) and moves its skew with `alter` of sources, which keeps
the sample.

Check (schematic, tt, final deck): a copy of tools/ngrun with those
sections and MM_SEED as the seed.
- nominal models: offset_ps = 2.71 (design run pfd/tt12; 2.63 in tt11 with the older
  10-step bracket)
- mismatch seed 1: 4.22, seed 2: 4.25, seed 3: 4.41 (runs mm11_tt_s1, _s2, _s3, 10-step
  bracket); decision_ps 250 / 281 / 260 against 260 nominal, so the draw changes the devices.
Reading: the offset moves by ~+1.6 ps in every sample with a spread of only ~0.1 ps between
them: most of the change is a shift common to the `_mismatch` model sections against the plain
ones, not random. The row's statistic (mean +- 3 sigma over 30 samples) includes that shift.
Only three samples at tt were run here; slow and fast were not run with mismatch.
