* dco_cbank: 7-bit binary coarse bank of the DCO, 127 unit cells under the coil, plus fixed cells.
* Ports: TP TN (tank), CB0..CB6 (bits from kit-cell drivers; CB = 1 CONNECTS the unit, adding C
*        and lowering f), VDD, VSS.
* A unit cell is one capacitor pair (dco_cbank_unit_caps) and one NMOS switch between their
*   bottom plates A and B with its own bias devices (dco_cbank_unit_sw). On (CB = 1): A and B held
*   at VSS. Off (CB = 0): A and B held at mid-supply VM through long transmission gates, so the
*   plates' swing (~0.3 V a side) stays inside the rails and no terminal pair of a bank device sees
*   much more than VDD (design review L2). VM comes from one divider shared by the bank, outside
*   the unit cells.
* Binary weights are COUNTS of one unit cell: bit k is 2^k unit cells. In simulation the 2^k cells
*   of a bit are merged: they see the same voltages, so tying their plates is exact. Bit k is 2^k
*   capacitor pairs on one pair of plates (dco_cbank_caps_xN) and one switch set with the kit's
*   device multiplier m = 2^k (the kit's m is m devices in parallel, junctions included; ngspice's
*   m= on an X instance does not multiply a subcircuit). The merge keeps the bank at 57 PSP
*   devices instead of 1,017 (docs/notes/loop-runtime.md).
* Dummies: one ring of 16 edge cells around the array, top plates to VSS, switch gates to VSS,
*   for the layout's etch and density; they carry no tank current and are not instanced here.
* Floorplan (coil.sp: inner diameter 223 um, 41,200 um^2): cells at a 10 um pitch in a double
*   row under and just inside the innermost turn; the TP and TN feeds are rakes whose fingers run
*   radially (perpendicular to the coil current) from a spine under the innermost turn, with no
*   closed loop (Zhang-Kinget, section III, Fig. 8(b)/9(a)). The VM divider and its decoupling
*   sit at the bank's driver edge.
* Every unit carries its own bias devices and CB inverter, so all 127 are identical and the binary
*   weights hold (docs/notes/dco-cbank-offbias.md).
.subckt dco_cbank TP TN CB0 CB1 CB2 CB3 CB4 CB5 CB6 VDD VSS
* bit k: 2^k unit cells, merged (header)
XS0 A0 B0 CB0 VM VDD VSS dco_cbank_unit_sw n=1
XC0 TP TN A0 B0 VSS dco_cbank_unit_caps
XS1 A1 B1 CB1 VM VDD VSS dco_cbank_unit_sw n=2
XC1 TP TN A1 B1 VSS dco_cbank_caps_x2
XS2 A2 B2 CB2 VM VDD VSS dco_cbank_unit_sw n=4
XC2 TP TN A2 B2 VSS dco_cbank_caps_x4
XS3 A3 B3 CB3 VM VDD VSS dco_cbank_unit_sw n=8
XC3 TP TN A3 B3 VSS dco_cbank_caps_x8
XS4 A4 B4 CB4 VM VDD VSS dco_cbank_unit_sw n=16
XC4 TP TN A4 B4 VSS dco_cbank_caps_x16
XS5 A5 B5 CB5 VM VDD VSS dco_cbank_unit_sw n=32
XC5 TP TN A5 B5 VSS dco_cbank_caps_x32
XS6 A6 B6 CB6 VM VDD VSS dco_cbank_unit_sw n=64
XC6 TP TN A6 B6 VSS dco_cbank_caps_x64
* mid-supply VM for the off units' plates (shared, outside the unit cells)
XRVH VDD VM VSS rhigh w=0.5u l=11u b=0   $ ~30 kOhm: VDD/2 from a matched pair, 20 uA
XRVL VM VSS VSS rhigh w=0.5u l=11u b=0   $ ~30 kOhm: the divider's lower half
XCVM VSS VM VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ ~0.9 pF decoupling: VM quiet at 2 f0
* fixed tank capacitance (R3: what the MOS devices and wiring do not give): cells of one
* cap_cmim across TP-TN, plates alternating cell by cell so TP and TN see the same bottom-plate
* parasitic; same 7 x 7 um rule and rake as the switched units.
XFIX TP TN VSS dco_cbank_fix
* innermost-turn connection: TP and TN spines of the rake (the units' own fingers are in the unit)
Cw_tp_spine TP VSS 20f   $ estimated wire load: 330 um of TopMetal1, 2 um wide, spine under the innermost turn
Cw_tn_spine TN VSS 20f   $ estimated wire load: 330 um of TopMetal1, 2 um wide, spine under the innermost turn
Cw_vm VM VSS 15f         $ estimated wire load: VM line, 300 um of Metal2 along the double row
.ends dco_cbank

* unit cell, <= 7 x 7 um of metal: two cap_cmim (one a side, dco_cbank_unit_caps), an NMOS switch
* between their bottom plates A and B, and its bias devices (dco_cbank_unit_sw, n = 1).
.subckt dco_cbank_unit_caps TP TN A B VSS
XCA TP A cap_cmim w=2.5u l=2.5u       $ 9.8 fF a side (1.5 fF/um2 * 6.25 um2 + 0.04 fF/um * 10 um)
XCB TN B cap_cmim w=2.5u l=2.5u       $ as XCA
Cw_tp TP VSS 0.35f   $ estimated wire load: 7 um of TopMetal1 rake finger, 1 um wide, to the top plate
Cw_tn TN VSS 0.35f   $ estimated wire load: 7 um of TopMetal1 rake finger, 1 um wide, to the top plate
.ends dco_cbank_unit_caps

* n unit cells' switches and bias devices on merged plates (n = 1: one unit cell's).
* Off: each plate's transmission gate (NMOS gate CBN, PMOS gate CB) to VM. Its NMOS and PMOS carry
*   about equal current at VM = VDD/2, so what one rectifies over the swing the other returns and the
*   plate's mean stays at VM (a PMOS alone let it sink for tens of ns). Its conductance must sit far
*   below w C_A (C_A ~ 2 fF at the plate) for the off Q, and its gate length is what the plate
*   sees as capacitance: L is the trade between off Q and off C (LSB).
.subckt dco_cbank_unit_sw A B CB VM VDD VSS n=1
XSW A CB B VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u m={n}   $ Ron ~250 Ohm (631 Ohm um, char/sg13_lv_switch_tt.csv): unit Q >= 30 at 4.9 fF
XPD A CB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ on: holds A (and B through XSW) at VSS; minimum
XNA A CBN VM VSS sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ off: ~0.3 MOhm at Vgs = VDD/2 (char/sg13_lv_tt.csv), fits the 7 um cell
XPA A CB VM VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ off: matches XNA's current (PMOS ~6x weaker a square at Vsg = VDD/2)
XNB B CBN VM VSS sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ as XNA
XPB B CB VM VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ as XPA
XIN CBN CB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ CB inverter, minimum: drives two gates of ~8 fF
XIP CBN CB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ as XIN
Cw_a A VSS {0.4f*n}  $ estimated wire load: Metal5 bottom plate to the switch, via stack + 4 um of Metal2 (a unit)
Cw_b B VSS {0.4f*n}  $ estimated wire load: as Cw_a
.ends dco_cbank_unit_sw

.subckt dco_cbank_caps_x2 TP TN A B VSS
XU0 TP TN A B VSS dco_cbank_unit_caps
XU1 TP TN A B VSS dco_cbank_unit_caps
.ends dco_cbank_caps_x2
.subckt dco_cbank_caps_x4 TP TN A B VSS
XU0 TP TN A B VSS dco_cbank_caps_x2
XU1 TP TN A B VSS dco_cbank_caps_x2
.ends dco_cbank_caps_x4
.subckt dco_cbank_caps_x8 TP TN A B VSS
XU0 TP TN A B VSS dco_cbank_caps_x4
XU1 TP TN A B VSS dco_cbank_caps_x4
.ends dco_cbank_caps_x8
.subckt dco_cbank_caps_x16 TP TN A B VSS
XU0 TP TN A B VSS dco_cbank_caps_x8
XU1 TP TN A B VSS dco_cbank_caps_x8
.ends dco_cbank_caps_x16
.subckt dco_cbank_caps_x32 TP TN A B VSS
XU0 TP TN A B VSS dco_cbank_caps_x16
XU1 TP TN A B VSS dco_cbank_caps_x16
.ends dco_cbank_caps_x32
.subckt dco_cbank_caps_x64 TP TN A B VSS
XU0 TP TN A B VSS dco_cbank_caps_x32
XU1 TP TN A B VSS dco_cbank_caps_x32
.ends dco_cbank_caps_x64

.subckt dco_cbank_fix TP TN VSS
* 4 cells x 35.3 fF (4.8 x 4.8 um: 34.6 fF area + 0.77 fF perimeter) = 0.14 pF diff: the count and
* size centre the range between where slow and fast put it (fast binds fmax; tt and fast fmin).
* The off units' mid-supply bias adds ~0.5 fF diff a unit (the transmission gates' channel at the
* plates), which lowered fmax; the fixed part is cut to re-centre (docs/notes/dco-cbank-offbias.md).
XF0 TP TN cap_cmim w=4.8u l=4.8u   $ 35.3 fF: sized with the off units' C in place, range centred between slow and fast
XF1 TN TP cap_cmim w=4.8u l=4.8u   $ as XF0
XF2 TP TN cap_cmim w=4.8u l=4.8u   $ as XF0
XF3 TN TP cap_cmim w=4.8u l=4.8u   $ as XF0
Cw_fix_tp TP VSS 0.4f   $ estimated wire load: 2 bottom-plate halves' Metal5 to substrate + 4 um of TopMetal1 fingers
Cw_fix_tn TN VSS 0.4f   $ estimated wire load: as Cw_fix_tp
.ends dco_cbank_fix
