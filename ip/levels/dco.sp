* dco: the LC DCO level, coil + dco_core + dco_cbank + dco_fbank + the estimated wire loads
* between them. Not a sign-off cell: decks .include this file AFTER the leaf files (ip/coil.sp,
* ip/dco_core.sp, ip/dco_cbank.sp, ip/dco_fbank.sp); it includes nothing itself.
* Ports: TP TN (tank, 3.0 GHz differential), VBN (bias_mirror), CB0..CB6 (coarse, binary, 1 adds C),
*        FT0..FT31 (fine, thermometer, 1 adds C), VDD, VSS.
* Floorplan (coil.sp): leads folded outside-in; the core sits at the bottom centre inside the coil,
*   next to where the two leads come in along the innermost turn; the coarse bank in a double
*   row under the innermost turn; the fine bank in one row beside the core; the output taps to
*   div2_cml and outbuf leave between the two leads.
.subckt dco TP TN VBN CB0 CB1 CB2 CB3 CB4 CB5 CB6
+ FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15
+ FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 VDD VSS
XL TP TN VSS coil
XC TP TN VBN VDD VSS dco_core
XCB TP TN CB0 CB1 CB2 CB3 CB4 CB5 CB6 VDD VSS dco_cbank
XFB TP TN FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15
+ FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 VDD VSS dco_fbank
* wiring between the blocks (estimated; lost once the banks are drawn and extracted)
Cw_tp_core TP VSS 5f   $ estimated wire load: 40 um of TopMetal1, 3 um wide, lead to the core drains
Cw_tn_core TN VSS 5f   $ estimated wire load: 40 um of TopMetal1, 3 um wide, lead to the core drains
Cw_tp_tap TP VSS 8f    $ estimated wire load: 100 um of Metal5, 1 um wide, tap to div2_cml and outbuf
Cw_tn_tap TN VSS 8f    $ estimated wire load: 100 um of Metal5, 1 um wide, tap to div2_cml and outbuf
Cw_tptn TP TN 3f       $ estimated wire load: the two leads side by side, 40 um at 3 um spacing (coupling)
.ends dco
