* dco_fbank: 32-unit thermometer fine bank of the DCO (MOS capacitors), under the coil
* Ports: TP TN, FT0..FT31 (each unit's source/drain drive from its sg13g2_inv_1 in pll_analog:
*        FTk low adds unit k, so the logic's FT[k] = 1 adds it), VDD, VSS.
* A unit is two sg13_lv_nmos MOS capacitors, gate on TP (TN), source and drain on FTk, bulk VSS.
* FTk at 0 V inverts the channel under the tank's ~0.74 V common mode (large C); FTk at VDD
* depletes it (small C). Each unit only adds: monotonic. Overlap and junction C are fixed tank C.
* The plain PSP device, not the varicap (it stops a transient above 50 C) nor the RF variant
* (~0.12 fF more extrinsic C a device and twice the loop's run time: docs/notes/dco-fbank-step.md,
* docs/notes/loop-runtime.md). W = 0.7 um, L = 0.155 um: the drawn unit, extracted, runs on the
* kit's post-layout model (pre_layout=0), which switches a third less charge than the schematic's
* default at L = 0.13 um; L = 0.155 um restores the step there (0.219 / 0.186 / 0.262 fF a unit at
* tt / slow / fast) and the overlap of adjacent bands (docs/notes/dco-fbank-post-layout-step.md).
* The schematic's devices take the same post-layout model (pre_layout=0), so that the loop's
* benches, which simulate this schematic, see the drawn unit's step.
* Under the coil: two units a 7 x 7 um cell (layout/banks.py, fb_pair), each MOS capacitor under
* its rake finger, the fine bank in the south sector by the feeds.
.subckt dco_fbank TP TN FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15
+ FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 VDD VSS
XF0 TP TN FT0 VDD VSS dco_fbank_unit
XF1 TP TN FT1 VDD VSS dco_fbank_unit
XF2 TP TN FT2 VDD VSS dco_fbank_unit
XF3 TP TN FT3 VDD VSS dco_fbank_unit
XF4 TP TN FT4 VDD VSS dco_fbank_unit
XF5 TP TN FT5 VDD VSS dco_fbank_unit
XF6 TP TN FT6 VDD VSS dco_fbank_unit
XF7 TP TN FT7 VDD VSS dco_fbank_unit
XF8 TP TN FT8 VDD VSS dco_fbank_unit
XF9 TP TN FT9 VDD VSS dco_fbank_unit
XF10 TP TN FT10 VDD VSS dco_fbank_unit
XF11 TP TN FT11 VDD VSS dco_fbank_unit
XF12 TP TN FT12 VDD VSS dco_fbank_unit
XF13 TP TN FT13 VDD VSS dco_fbank_unit
XF14 TP TN FT14 VDD VSS dco_fbank_unit
XF15 TP TN FT15 VDD VSS dco_fbank_unit
XF16 TP TN FT16 VDD VSS dco_fbank_unit
XF17 TP TN FT17 VDD VSS dco_fbank_unit
XF18 TP TN FT18 VDD VSS dco_fbank_unit
XF19 TP TN FT19 VDD VSS dco_fbank_unit
XF20 TP TN FT20 VDD VSS dco_fbank_unit
XF21 TP TN FT21 VDD VSS dco_fbank_unit
XF22 TP TN FT22 VDD VSS dco_fbank_unit
XF23 TP TN FT23 VDD VSS dco_fbank_unit
XF24 TP TN FT24 VDD VSS dco_fbank_unit
XF25 TP TN FT25 VDD VSS dco_fbank_unit
XF26 TP TN FT26 VDD VSS dco_fbank_unit
XF27 TP TN FT27 VDD VSS dco_fbank_unit
XF28 TP TN FT28 VDD VSS dco_fbank_unit
XF29 TP TN FT29 VDD VSS dco_fbank_unit
XF30 TP TN FT30 VDD VSS dco_fbank_unit
XF31 TP TN FT31 VDD VSS dco_fbank_unit
* spine from the innermost turn to the fine-bank row (32 units at a 4 um pitch, ~130 um)
.ends dco_fbank

* fine unit, ~3 x 4 um: two MOS capacitors on the unit's drive node FT (its kit-cell driver's output)
.subckt dco_fbank_unit TP TN FT VDD VSS
XCP FT TP FT VSS sg13_lv_nmos w=0.7u l=0.155u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u pre_layout=0   $ W 0.7 um; L 0.155 um: 0.219 fF a unit at tt on the post-layout model the drawn unit runs on (0.137 fF at L 0.13), docs/notes/dco-fbank-post-layout-step.md
XCN FT TN FT VSS sg13_lv_nmos w=0.7u l=0.155u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u pre_layout=0   $ as XCP, TN side
.ends dco_fbank_unit
