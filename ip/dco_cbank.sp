* dco_cbank: 7-bit binary coarse bank of the DCO, 127 unit cells under the coil, plus fixed cells.
* Ports: TP TN (tank), CB0..CB6 (bits from kit-cell drivers; CB = 1 CONNECTS the unit, adding C
*        and lowering f), VDD, VSS.
* Binary weights are COUNTS of one unit cell: bit k is 2^k unit cells. A unit cell is one
*   capacitor pair (dco_cbank_unit_caps) and one switch with its bias devices (dco_cbank_unit_sw).
*   In simulation the 2^k cells of a bit are merged: every cell of a bit sees the same voltages
*   (same TP/TN, same CB, same devices), so their bottom plates A and B move together and tying
*   them is exact. Bit k is then 2^k capacitor pairs on one pair of plates (dco_cbank_caps_xN,
*   each two of the one below) and one switch set with the kit's device multiplier m = 2^k (the
*   kit's m is m devices in parallel, junctions included). ngspice's m= on an X instance does NOT
*   multiply a subcircuit (an X of a cap_cmim + sg13_lv_nmos cell with m=4 gave 1.0003x one
*   cell's admittance, four instances 4.000x: design run dco/mtest, .ac at 1 GHz), hence the
*   device m. The merge keeps the bank at 28 PSP devices instead of 635, which sets the loop
*   bench's run time (docs/notes/loop-runtime.md).
* Dummies: one ring of 16 edge cells around the array, top plates to VSS, switch gates to VSS,
*   for the layout's etch and density; they carry no tank current and are not instanced here.
* Floorplan (coil.sp: inner diameter 223 um, 41,200 um^2): cells at a 10 um pitch in a double
*   row under and just inside the innermost turn; the TP and TN feeds are rakes whose fingers run
*   radially (perpendicular to the coil current) from a spine under the innermost turn, with no
*   closed loop (Zhang-Kinget, section III, Fig. 8(b)/9(a)).
* Every unit carries its own bias devices, so all 127 are identical and the binary weights hold
*   (a per-bit shared bias gave bits 0-2 only 1.9-2.8 fF a unit against 3.34 fF for bit 6, from
*   the bias resistors' own capacitance: design run dco/bankac/r1; docs/notes/dco-cbank-offbias.md).
*
* Unit (schematic, .ac at 3 GHz, TP/TN at 0.76 V common mode, tt, design run dco/unit4):
*   on 4.94 fF diff, Q 57; off 1.54 fF diff, Q 33 (0.89 uS diff a unit: 127 off units ~8.9 kOhm
*   diff across the tank); LSB 3.40 fF small-signal. The large-signal step in the oscillator is
*   what benches/dco.sp measures (lsb_mhz).
.subckt dco_cbank TP TN CB0 CB1 CB2 CB3 CB4 CB5 CB6 VDD VSS
* bit k: 2^k unit cells, merged (header)
XS0 A0 B0 CB0 VDD VSS dco_cbank_unit_sw n=1
XC0 TP TN A0 B0 VSS dco_cbank_unit_caps
XS1 A1 B1 CB1 VDD VSS dco_cbank_unit_sw n=2
XC1 TP TN A1 B1 VSS dco_cbank_caps_x2
XS2 A2 B2 CB2 VDD VSS dco_cbank_unit_sw n=4
XC2 TP TN A2 B2 VSS dco_cbank_caps_x4
XS3 A3 B3 CB3 VDD VSS dco_cbank_unit_sw n=8
XC3 TP TN A3 B3 VSS dco_cbank_caps_x8
XS4 A4 B4 CB4 VDD VSS dco_cbank_unit_sw n=16
XC4 TP TN A4 B4 VSS dco_cbank_caps_x16
XS5 A5 B5 CB5 VDD VSS dco_cbank_unit_sw n=32
XC5 TP TN A5 B5 VSS dco_cbank_caps_x32
XS6 A6 B6 CB6 VDD VSS dco_cbank_unit_sw n=64
XC6 TP TN A6 B6 VSS dco_cbank_caps_x64
* fixed tank capacitance (R3: what the MOS devices and wiring do not give): cells of one
* cap_cmim across TP-TN, plates alternating cell by cell so TP and TN see the same bottom-plate
* parasitic; same 7 x 7 um rule and rake as the switched units.
XFIX TP TN VSS dco_cbank_fix
* innermost-turn connection: TP and TN spines of the rake (the units' own fingers are in the unit)
Cw_tp_spine TP VSS 20f   $ estimated wire load: 330 um of TopMetal1, 2 um wide, spine under the innermost turn
Cw_tn_spine TN VSS 20f   $ estimated wire load: 330 um of TopMetal1, 2 um wide, spine under the innermost turn
.ends dco_cbank

* unit cell, <= 7 x 7 um of metal: two cap_cmim (one a side, dco_cbank_unit_caps), an NMOS switch
* between their bottom plates A and B, and bias devices for A and B (dco_cbank_unit_sw, n = 1).
* Caps: 2.5 x 2.5 um cap_cmim = 1.5 fF/um2 * 6.25 um2 + 0.04 fF/um * 10 um = 9.8 fF a side;
*   on: 4.9 fF diff in series with Ron; off: each cap in series with node A's ~2 fF to ground
*   (switch junction, pull-up, wiring): off 1.5 fF diff, LSB 3.4 fF.
* Switch: unit Q = 1 / (w Ron C_on) >= 30 at C_on = 4.9 fF diff needs Ron <= 360 Ohm; Ron*W = 631
*   Ohm um at L = 0.13 (char/sg13_lv_switch_tt.csv) -> W = 2.5 um, Ron ~250 Ohm (.ac: Q 57, margin
*   for the rake's resistance). Coff ~ 1.0 fF/um * 2.5 um (same table) lands at A and B, in series
*   with the caps. ng=2 (two 1.25 um fingers, shared middle diffusion on B).
* Bias: on (CB = 1): a minimum NMOS pull-down holds A at 0 V, and B through the switch (Vgs =
*   1.2 V); A and B are a differential virtual ground then, so it costs no Q. Off (CB = 0): a long
*   minimum-width PMOS pull-up (gate CB, on) on each of A and B holds them at VDD (switch Vgs <=
*   -0.6 V over the swing, junctions reverse-biased). The pull-up must look far above
*   1/(w C_A) ~ 30-50 kOhm: L = 4 um gives an off Q of 33 (L = 2 um: 10), and its channel
*   capacitance (~0.3 fF to the CB line) is the price, the same in every unit. It is DC-defined (a
*   triode PMOS, not a rectifier), so the bank settles in R C ~ 4 ns after a code change.
.subckt dco_cbank_unit_caps TP TN A B VSS
XCA TP A cap_cmim w=2.5u l=2.5u       $ 9.8 fF a side -> LSB 3.4 fF diff after the off-state C
XCB TN B cap_cmim w=2.5u l=2.5u
Cw_tp TP VSS 0.35f   $ estimated wire load: 7 um of TopMetal1 rake finger, 1 um wide, to the top plate
Cw_tn TN VSS 0.35f   $ estimated wire load: 7 um of TopMetal1 rake finger, 1 um wide, to the top plate
.ends dco_cbank_unit_caps

* n unit cells' switches and bias devices on merged plates (n = 1: one unit cell's)
.subckt dco_cbank_unit_sw A B CB VDD VSS n=1
XSW A CB B VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u m={n}   $ Ron ~250 Ohm -> Q ~57
XPD A CB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ on-state pull-down, minimum
XPUA A CB VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ off-state pull-up, ~0.4 MOhm
XPUB B CB VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}
Cw_a A VSS {0.3f*n}  $ estimated wire load: Metal5 bottom plate to the switch, via stack + 3 um of Metal2 (a unit)
Cw_b B VSS {0.3f*n}  $ estimated wire load: as Cw_a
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
* 4 cells x 43.0 fF (5.3 x 5.3 um: 42.1 fF area + 0.85 fF perimeter) = 0.17 pF diff; the count and
* size centre the tt range between where slow and fast put it. benches/dco.sp (schematic):
*   fmin/fmax 2.821/3.228 GHz at tt, 2.806/3.285 at slow, 2.822/3.166 at fast (design runs dco/
*   tt6, slow3, fast2); fast is the binding corner, ~0.10 GHz inside 2.93-3.07 GHz at each end. The
*   MOS part of C moves too (-6% at slow, +6% at fast), against cap_cmim's +-10%.
XF0 TP TN cap_cmim w=5.3u l=5.3u
XF1 TN TP cap_cmim w=5.3u l=5.3u
XF2 TP TN cap_cmim w=5.3u l=5.3u
XF3 TN TP cap_cmim w=5.3u l=5.3u
Cw_fix_tp TP VSS 0.4f   $ estimated wire load: 2 bottom-plate halves' Metal5 to substrate + 4 um of TopMetal1 fingers
Cw_fix_tn TN VSS 0.4f   $ estimated wire load: as Cw_fix_tp
.ends dco_cbank_fix
