* bias_mirror: the project's bias unit, a plain NMOS mirror from a 20 uA input, VBN filtered by MOS capacitance
* Ports: IREF (20 uA in, into the diode), VBN (filtered gate bias out), VDD (unused; kept for
*        the plan's port order), VSS.
* A block draws N x 20 uA from VBN with the diode's unit (w=16u l=4u ng=4) and the kit's m = N
* (dco_core tail m = 125 -> 2.5 mA; div2_cml tails m = 10 each). R carries no DC current, so
* VBN = V(IREF). VBN's time constant is (R + 1/gm of the diode) x C_VBN; at a given time
* constant VBN's noise is about kT / C_VBN, so C_VBN is as large as the bias-settle wait allows
* (~190 pF: XMC and the 146 units' gates) and R small (design review N12). Figures and the
* reasons: docs/notes/bias-quiet-vbn.md.

.subckt bias_mirror IREF VBN VDD VSS
XMD IREF IREF VSS VSS sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ 1.25 uA/um at L = 4: gm/ID ~10.5, vgs ~0.36, gm/gds 49 (char/sg13_lv_tt.csv); 64 um2 of gate: 1/16 the flicker of the 4/1 unit
XRF IREF VBN VSS rppd w=1u l=1.2u  $ ~0.38 kOhm; 1/gm of the diode (~4.7 kOhm) is the rest of the filter's resistance
XMC VSS VBN VSS VSS sg13_lv_nmos w=16u l=4u ng=4 m=170 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ MOS capacitor, ~0.65 pF a unit at VBN (10 fF/um2, 11,000 um2): tau ~0.96 us at tt, 1.35 us at slow (bias_settle <= 768); a cap apart from the tail adds no tail charge to VBN's kick
.ends bias_mirror
