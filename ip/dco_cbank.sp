* dco_cbank: 7-bit binary coarse bank of the DCO, 127 unit cells under the coil, plus fixed
* cells. Written as the cells that are drawn (layout/banks.py): each unit an instance, each
* net wired as the layout wires it, so that LVS matches it and every bench pays what the extracted
* bank will.
* Ports: TP TN (tank), CB0..CB6 (bits from kit-cell drivers; CB = 1 CONNECTS the unit, adding C
*        and lowering f), VDD, VSS.
* Unit cell (dco_cbank_unit, <= 7 x 7 um): two cap_cmim, one a side, and one NMOS switch between
*   their bottom plates A and B, its gate on the bit's CB line. One PSP device a unit.
* Bit k is 2^k units on one pair of plate lines Ak, Bk (thin Metal2, a tree through the bit's
*   units), with the bit's bias once at the group's end (dco_cbank_bias, each device the kit's
*   m = 2^k of the unit size, so every unit sees the same bias current as the merged bank gave it):
*   on (CB = 1): a pull-down holds A (and B through the switches) at VSS; off (CB = 0): a
*   transmission gate a plate line holds Ak and Bk at mid-supply VM, so the plates' swing
*   (~0.3 V a side) stays inside the rails and no terminal pair sees much more than VDD (design
*   review L2). The units of a bit see the same voltages, as the merged schematic assumed.
* As drawn, each bit's plate lines load its units' plates as a unit of bit 6 is loaded, within 1 %
*   for bits 2 to 6, so the extracted bank is binary as this one is; bits 0 and 1 (one and two
*   units) carry their block and trunk alone and switch about 13 and 5 % less a unit there
*   (layout/banks.py; docs/notes/banks-carry-overlap.md).
* VM: one divider of two rhigh (~7 kOhm each, 85 uA, 0.1 mW) and 1 pF of cap_cmim (linear): VM alone
*   returns with 3.5 ns; with the plates on their transmission gates the bank settles with 15 to
*   19 ns, which the plates' off Q bounds (design review N21, N27, N29).
* Floorplan (layout/banks.py; coil.sp: inner diameter 223 um): rows of 7 x 7 um cells at a 10 um
*   pitch in the four axis sectors of the octagon, where the coil's current runs along x or y; the
*   TP and TN feeds are rakes whose fingers run radially over each column from spines under the
*   innermost turn, with no closed loop (Zhang-Kinget, section III). Each bit's bias sits in the hub
*   inside the rows, where its plate lines end; the VM divider and its 20 capacitor cells there too.
.subckt dco_cbank TP TN CB0 CB1 CB2 CB3 CB4 CB5 CB6 VDD VSS
* bit 0: 1 unit
XS0 A0 B0 CB0 VM VDD VSS dco_cbank_bias n=1
XU0 TP TN A0 B0 CB0 VSS dco_cbank_unit
* bit 1: 2 units
XS1 A1 B1 CB1 VM VDD VSS dco_cbank_bias n=2
XU1 TP TN A1 B1 CB1 VSS dco_cbank_units_x2
* bit 2: 4 units
XS2 A2 B2 CB2 VM VDD VSS dco_cbank_bias n=4
XU2 TP TN A2 B2 CB2 VSS dco_cbank_units_x4
* bit 3: 8 units
XS3 A3 B3 CB3 VM VDD VSS dco_cbank_bias n=8
XU3 TP TN A3 B3 CB3 VSS dco_cbank_units_x8
* bit 4: 16 units
XS4 A4 B4 CB4 VM VDD VSS dco_cbank_bias n=16
XU4 TP TN A4 B4 CB4 VSS dco_cbank_units_x16
* bit 5: 32 units
XS5 A5 B5 CB5 VM VDD VSS dco_cbank_bias n=32
XU5 TP TN A5 B5 CB5 VSS dco_cbank_units_x32
* bit 6: 64 units
XS6 A6 B6 CB6 VM VDD VSS dco_cbank_bias n=64
XU6 TP TN A6 B6 CB6 VSS dco_cbank_units_x64
* mid-supply VM for the off plates (shared)
XRVH VDD VM VSS rhigh w=1u l=5u b=0   $ ~7.1 kOhm: VDD/2 from a matched pair, 85 uA, 0.1 mW
XRVL VM VSS VSS rhigh w=1u l=5u b=0   $ ~7.1 kOhm: the divider's lower half
XCVM VM VSS dco_cbank_vmcap        $ 1.0 pF, linear: 3.5 kOhm x 1 pF = 3.5 ns, VM stiff against the plates' charge
* fixed tank capacitance (R3: what the MOS devices and wiring do not give): cells of one
* cap_cmim across TP-TN, plates alternating cell by cell so TP and TN see the same bottom-plate
* parasitic; same 7 x 7 um rule and rake as the switched units.
XFIX TP TN VSS dco_cbank_fix
* innermost-turn connection: TP and TN spines of the rake (the units' own fingers are in the unit)
.ends dco_cbank

* unit cell, <= 7 x 7 um of metal: two cap_cmim (one a side) and the switch between their bottom plates
.subckt dco_cbank_unit TP TN A B CB VSS
XCA TP A cap_cmim w=1.9u l=3.29u      $ 9.8 fF a side (1.5 fF/um2 * 6.25 um2 + 0.04 fF/um * 10.4 um); 1.9 um wide so two plates and their Metal5 fit 7 um
XCB TN B cap_cmim w=1.9u l=3.29u      $ as XCA
XSW A CB B VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u   $ Ron ~250 Ohm (631 Ohm um, char/sg13_lv_switch_tt.csv): unit Q >= 30 at 4.9 fF
.ends dco_cbank_unit

* one bit's bias at its group's end, n = 2^k units' worth (the kit's m: n devices in parallel).
* Off: each plate line's transmission gate (NMOS gate CBN, PMOS gate CB) to VM. Its NMOS and PMOS
*   carry about equal current at VM = VDD/2, so what one rectifies over the swing the other returns
*   and the plates' mean stays at VM. Its conductance must sit far below w C_A for the off Q, and
*   its gate length is what the plate sees as capacitance: L is the trade between off Q and off C
*   (docs/notes/dco-cbank-offbias.md).
.subckt dco_cbank_bias A B CB VM VDD VSS n=1
XPD A CB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ on: holds A (and B through the switches) at VSS; minimum a unit
XNA A CBN VM VSS sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ off: ~0.3 MOhm a unit at Vgs = VDD/2 (char/sg13_lv_tt.csv)
XPA A CB VM VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ off: matches XNA's current (PMOS ~6x weaker a square at Vsg = VDD/2)
XNB B CBN VM VSS sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ as XNA
XPB B CB VM VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ as XPA
XIN CBN CB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ CB inverter: drives the gates' ~8 fF a unit
XIP CBN CB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m={n}   $ as XIN
.ends dco_cbank_bias

* bit groups: 2^k unit cells on one pair of plate lines and one CB line
.subckt dco_cbank_units_x2 TP TN A B CB VSS
XH0 TP TN A B CB VSS dco_cbank_unit
XH1 TP TN A B CB VSS dco_cbank_unit
.ends dco_cbank_units_x2
.subckt dco_cbank_units_x4 TP TN A B CB VSS
XH0 TP TN A B CB VSS dco_cbank_units_x2
XH1 TP TN A B CB VSS dco_cbank_units_x2
.ends dco_cbank_units_x4
.subckt dco_cbank_units_x8 TP TN A B CB VSS
XH0 TP TN A B CB VSS dco_cbank_units_x4
XH1 TP TN A B CB VSS dco_cbank_units_x4
.ends dco_cbank_units_x8
.subckt dco_cbank_units_x16 TP TN A B CB VSS
XH0 TP TN A B CB VSS dco_cbank_units_x8
XH1 TP TN A B CB VSS dco_cbank_units_x8
.ends dco_cbank_units_x16
.subckt dco_cbank_units_x32 TP TN A B CB VSS
XH0 TP TN A B CB VSS dco_cbank_units_x16
XH1 TP TN A B CB VSS dco_cbank_units_x16
.ends dco_cbank_units_x32
.subckt dco_cbank_units_x64 TP TN A B CB VSS
XH0 TP TN A B CB VSS dco_cbank_units_x32
XH1 TP TN A B CB VSS dco_cbank_units_x32
.ends dco_cbank_units_x64


.subckt dco_cbank_fix TP TN VSS
* 9 cells x 16.6 fF (1.9 x 5.6 um: 16.0 fF area + 0.60 fF perimeter) = 0.149 pF diff, each under one
* rake finger with its bottom plate reaching the other finger; 5 with the top on TP, 4 on TN. The
* count and size centre the range between where slow and fast put it (fast binds fmax; tt and fast
* fmin); 1.9 x 5.6 um is the largest plate that is no run of the rake (5.6 < 3 x 1.9).
XF0 TP TN cap_cmim w=1.9u l=5.6u   $ 16.6 fF: range centred between slow and fast
XF1 TN TP cap_cmim w=1.9u l=5.6u   $ as XF0
XF2 TP TN cap_cmim w=1.9u l=5.6u   $ as XF0
XF3 TN TP cap_cmim w=1.9u l=5.6u   $ as XF0
XF4 TP TN cap_cmim w=1.9u l=5.6u   $ as XF0
XF5 TN TP cap_cmim w=1.9u l=5.6u   $ as XF0
XF6 TP TN cap_cmim w=1.9u l=5.6u   $ as XF0
XF7 TN TP cap_cmim w=1.9u l=5.6u   $ as XF0
XF8 TP TN cap_cmim w=1.9u l=5.6u   $ as XF0
.ends dco_cbank_fix

* VM's capacitor: 20 cells of 5.8 x 5.8 um (each 7 x 7 um of Metal5 under the coil), 1.03 pF
.subckt dco_cbank_vmcap VM VSS
XC0 VM VSS cap_cmim w=5.8u l=5.8u    $ 51.4 fF: 50.5 fF area + 0.93 fF perimeter
XC1 VM VSS cap_cmim w=5.8u l=5.8u    $ as XC0
XC2 VM VSS cap_cmim w=5.8u l=5.8u    $ as XC0
XC3 VM VSS cap_cmim w=5.8u l=5.8u    $ as XC0
XC4 VM VSS cap_cmim w=5.8u l=5.8u    $ as XC0
XC5 VM VSS cap_cmim w=5.8u l=5.8u    $ as XC0
XC6 VM VSS cap_cmim w=5.8u l=5.8u    $ as XC0
XC7 VM VSS cap_cmim w=5.8u l=5.8u    $ as XC0
XC8 VM VSS cap_cmim w=5.8u l=5.8u    $ as XC0
XC9 VM VSS cap_cmim w=5.8u l=5.8u    $ as XC0
XC10 VM VSS cap_cmim w=5.8u l=5.8u   $ as XC0
XC11 VM VSS cap_cmim w=5.8u l=5.8u   $ as XC0
XC12 VM VSS cap_cmim w=5.8u l=5.8u   $ as XC0
XC13 VM VSS cap_cmim w=5.8u l=5.8u   $ as XC0
XC14 VM VSS cap_cmim w=5.8u l=5.8u   $ as XC0
XC15 VM VSS cap_cmim w=5.8u l=5.8u   $ as XC0
XC16 VM VSS cap_cmim w=5.8u l=5.8u   $ as XC0
XC17 VM VSS cap_cmim w=5.8u l=5.8u   $ as XC0
XC18 VM VSS cap_cmim w=5.8u l=5.8u   $ as XC0
XC19 VM VSS cap_cmim w=5.8u l=5.8u   $ as XC0
.ends dco_cbank_vmcap
