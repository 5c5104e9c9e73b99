* dco_core: complementary cross-coupled negative-resistance core of the LC DCO.
* Ports: TP TN (tank), VBN (bias from bias_mirror: gate of its sg13_lv_nmos w=16u l=4u ng=4 diode
*        at IREF = 20 uA), VDD, VSS.
* Plan (architecture, "Blocks, ports and budgets", dco_core; design review R5): I_tail 2.5 mA
* (>= 2 mA at slow), swing >= 0.8 V diff peak at tt and >= 0.6 V at slow, start-up gain >= 2.5 at
* slow, 3.0 mW at 1.2 V (budget 3.6 mW). The dco bench simulates the start-up gain (startup_gain).
* Tank at 3 GHz: coil Rp = Q w L = 11 * 37.7 = 415 Ohm diff, lowered by the banks and loads.
* Complementary pair: G_neg = (gmn + gmp)/2; swing ~ (4/pi) I_tail Rp, clipped by the 1.2 V
* supply (tail headroom ~0.15 V).
* Sizes: 1.25 mA a side at a balanced bias, L = 0.13 um (least capacitance per gm), moderate
*   inversion so that Vgsn + Vsgp (~1.0 V) leaves the tail its headroom (docs/notes/dco-core-headroom.md).
*   NMOS 160 um: 7.8 uA/um -> gm/ID ~ 14, Vgs ~ 0.50 V (char/sg13_lv_tt.csv, L = 0.13: 8.1 uA/um
*   at gm/ID 13.7, vgs 0.500) -> gmn ~ 17 mS; PMOS 320 um: 3.9 uA/um -> gm/ID ~ 14, Vsg ~ 0.49 V
*   (same table: 4.3 uA/um at gm/ID 13.9, vsg 0.500) -> gmp ~ 18 mS.
*   The pair's gate and junction capacitance is also tank capacitance that costs no cap_cmim and
*   does not move with the cap corner (R3).
*   PMOS twice the NMOS width so the two halves carry the same current at a mid-rail common
*   mode (symmetric waveform, less 1/f upconversion).
*   Tail: 125 bias units (w=16u l=4u ng=4 each, 20 uA at the mirror's VBN) -> 2.5 mA; L = 4 um for
*   flicker and output resistance, 1.25 uA/um (gm/ID ~10.5, as the 4/1 unit) -> Vdsat ~0.1 V; its
*   8,000 um2 of gate is a third of VBN's filter capacitance (ip/bias_mirror.sp).
*   Tail filter: cap_cmim at the tail node shunts the tail device's noise near 2 f0 and holds the
*   tail node steady over the cycle; 8 cells of 6.4 x 6.4 um (each fits the 7 x 7 um rule if placed
*   under the coil), 8 x 63 fF = 0.5 pF, |Z| = 53 Ohm at 6 GHz against 1/gm of the pair.
.subckt dco_core TP TN VBN VDD VSS
XMN1 TP TN TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=80 as=31p ad=30.4p ps=195u pd=190.4u   $ NMOS pair: gm/ID ~14, 80 fingers of 2 um
XMN2 TN TP TAIL VSS sg13_lv_nmos w=160u l=0.13u ng=80 as=31p ad=30.4p ps=195u pd=190.4u   $ as XMN1
XMP1 TP TN VDD VDD sg13_lv_pmos w=320u l=0.13u ng=160 as=61.4p ad=60.8p ps=385.4u pd=380.8u   $ PMOS pair: 2x the NMOS width, same current at mid-rail, 160 fingers
XMP2 TN TP VDD VDD sg13_lv_pmos w=320u l=0.13u ng=160 as=61.4p ad=60.8p ps=385.4u pd=380.8u   $ as XMP1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=16u l=4u ng=4 m=125 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ tail: 125 bias units (the kit device's own m) -> 2.5 mA
XCT1 TAIL VSS cap_cmim w=6.4u l=6.4u   $ tail filter, 8 x 63 fF = 0.5 pF
XCT2 TAIL VSS cap_cmim w=6.4u l=6.4u
XCT3 TAIL VSS cap_cmim w=6.4u l=6.4u
XCT4 TAIL VSS cap_cmim w=6.4u l=6.4u
XCT5 TAIL VSS cap_cmim w=6.4u l=6.4u
XCT6 TAIL VSS cap_cmim w=6.4u l=6.4u
XCT7 TAIL VSS cap_cmim w=6.4u l=6.4u
XCT8 TAIL VSS cap_cmim w=6.4u l=6.4u
Cw_tail TAIL VSS 10f   $ estimated wire load: 60 um of Metal2 strap under the pair sources
.ends dco_core
