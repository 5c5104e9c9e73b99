# The fine unit's step fell by a third once extracted: the post-layout model

**Symptom.** With the banks drawn and `signoff/banks.toml` given their layout, the banks bench
(benches/banks.sp, `signoff run signoff/banks.toml`) read c_fine_unit_ff 0.137 / 0.115 / 0.166 fF at
tt / slow / fast on the extraction against 0.208 / 0.176 / 0.251 on the schematic, and
banks.overlap_codes at the CB 63/64 pair fell to 5.4 / -3.4 / 12.2 codes (limit: at least 4).

**Cause.** Not the drawing. The extracted netlist gives each sg13_lv device `pre_layout=0`, the
kit's post-layout model: in the kit's sg13g2_moslv_parm.lib it makes `dlq` 20 nm more negative and
the overlap length `lov` 9 nm shorter, which together take 34 % of a minimum-length MOS
capacitor's switched charge. The schematic runs the default `pre_layout=1`. Measured on one unit
(a deck driving TP and TN with the tank's 0.742 V common mode and 0.98 V differential peak at
3.0 GHz, FT from an sg13g2_inv_1, C = Im(I/V)/w): the schematic unit 0.2076 fF at tt; with the
extracted junction areas and wiring couplings, still 0.2076 / 0.2075 fF; with `pre_layout=0`
alone, 0.1371 fF; the whole extracted dco_fbank with `pre_layout=0` changed to 1, 0.2075 fF.
The couplings the extraction adds (FT to TP/TN ~0.2 fF, FT to FT 3 to 5 fF) are fixed loads on
nodes the inverters hold and do not move the step.

**Fix.** The unit's MOS capacitors lengthened from 0.13 to 0.155 um (W 0.7 um kept), in
ip/dco_fbank.sp and the layout's device: on the post-layout model the step is 0.219 / 0.186 /
0.262 fF a unit (the whole extracted bank at tt / slow / fast), at about 0.013 fF more fixed C a
unit. Widening to 1.06 um gives the same step but 50 % more off-state capacitance. The
schematic's two devices take `pre_layout=0` as well: at L 0.155 um on the default model the
schematic's fine step rose to 291 / 268 / 334 kHz (dco bench, tt / slow / fast, against 200 /
181 / 232 before), which the loop's benches, still on the schematic, would have taken as a 45 %
higher tracking gain; on the drawn unit's model the schematic and the extraction agree.

The coarse bank's switches and the kit inverters in the extracted netlists run on the post-layout
model too: the band steps the banks bench reads on the extraction include it.
