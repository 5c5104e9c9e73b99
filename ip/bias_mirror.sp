* bias_mirror: the project's bias unit, a plain NMOS mirror from a 20 uA input, RC-filtered
* Ports: IREF (20 uA in, into the diode), VBN (filtered gate bias out), VDD (unused; kept for
*        the plan's port order), VSS.
* A block draws N x 20 uA from VBN with the diode's w/l and the kit's m = N (dco_core tail
* m = 125 -> 2.5 mA; div2_cml tails m = 10). The filter R C (IREF -> VBN -> VSS) carries no DC
* current, so VBN = V(IREF); with the DCO tail's ~3.9 pF of gate on VBN its corner is
* 1/(2 pi 132k 5.9p) ~ 200 kHz, inside the 1.5-6 MHz loop bandwidth, which suppresses the
* resistor's own 4kTR (47 nV/rtHz); above it the filter cuts the diode's noise.
* Figures (tail current over corners, filter corner): docs/notes/bias-bench-plots.md.

.subckt bias_mirror IREF VBN VDD VSS
XMD IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ 5 uA/um: gm/ID ~10 at L = 1 (char/sg13_lv_tt.csv), VBN ~0.4 V, gm/gds 32, low flicker
XRF IREF VBN VSS rppd w=0.5u l=25u b=9  $ ~132 kOhm in 10 segments: ~200 kHz with the tail load, ~25 x 7 um
XCF1 VBN VSS cap_cmim w=25.8u l=25.8u  $ 1.0 pF: with XCF2 the corner stays < 600 kHz with no load; holds VBN against tail kickback
XCF2 VBN VSS cap_cmim w=25.8u l=25.8u  $ 1.0 pF, as XCF1
.ends bias_mirror
