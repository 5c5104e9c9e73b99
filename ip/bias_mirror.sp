* bias_mirror: the project's fixed bias unit, a plain NMOS mirror from a 20 uA input.
* Ports: IREF (20 uA in, from outside, into the diode), VBN (filtered gate bias out), VDD, VSS.
* VDD: no device uses it in this cut; it stays for the plan's port order.
* Unit (COMMON.md): the diode is sg13_lv_nmos w=4u l=1u ng=2 at 20 uA. A block draws N x 20 uA
* from VBN with the same w/l and m = N (dco_core tail m=125 -> 2.5 mA).
*
* Figures (schematic, benches/bias.sp via tools/ngrun, IREF = ideal 20 uA from VDD as
* the outside world, the m=125 tail unit on VBN with its drain held at 0.3 V / 0.6 V):
*   corner              run                         VBN      tail@0.3V  tail@0.6V  -3 dB    P(ref)
*   tt   (27 C, 1.20 V)   run bias3_tt    0.419 V  2.377 mA   2.658 mA   209 kHz  0.024 mW
*   slow (125 C, 1.14 V)  run bias3_slow  0.444 V  2.371 mA   2.614 mA   184 kHz  0.023 mW
*   fast (-40 C, 1.26 V)  run bias3_fast  0.389 V  2.393 mA   2.711 mA   235 kHz  0.025 mW
*   Tail range 2.37..2.71 mA = -5.2%..+8.4% of 2.5 mA (plan: +-20%, >= 2 mA at slow): met.
*   The spread comes from the tail's Vds against the diode's (gds), not from the corner. The
*   reference is ideal here, so the reference's own spread over corners is not in these figures.
* Tail current noise (schematic .noise, tt, tail drain at 0.45 V, design run char/noise1;
* the version without the filter has R replaced by a noiseless 1 ohm):
*   offset               1 kHz  10 kHz  100 kHz  1 MHz  10 MHz  100 MHz
*   with filter, nA/rtHz 6.2    2.3     1.21     0.24   0.030   0.017
*   no filter,   nA/rtHz 6.1    1.9     0.64     0.27   0.104   0.020
*   Below ~500 kHz, R's own 4kTR makes the noise higher than with no filter (1.9x at 100 kHz). That
*   is inside the loop bandwidth, which suppresses it. Above 1 MHz the filter cuts the diode's
*   noise (3.5x at 10 MHz); at 100 MHz what is left is the tail's own noise.
*
* Diode: L = 1 um. At 5 uA/um (20 uA / 4 um) the unit sits near gm/ID = 10 at L = 1.0
*   (char/sg13_lv_tt.csv: 5.4 uA/um at gm/ID 10, vgs 0.405). That gives:
*   - VBN ~0.4 V (bench: 0.39-0.44 V), so a tail drain at 0.3 V still copies within 5% (bench);
*   - little flicker noise in the copied current (4 um2 a unit, 500 um2 in the m=125 tail);
*   - gm/gds = 32 at L = 1.0 (char/sg13_lv_tt.csv), i.e. gds/ID ~0.3 /V (model: ~6% for a
*     drain 0.2 V off VBN); the bench gives -5% at 0.3 V and +6..8% at 0.6 V.
*   Junctions are the kit's ng=2 layout (shared middle drain): as=2u*0.68u, ad=2u*0.38u.
* Filter: R from the diode node IREF to VBN, then cap_cmim from VBN to VSS. No DC current flows in
*   R (VBN only drives gates), so VBN = V(IREF) at DC. The filter removes the diode's noise and
*   any reference-current noise above its corner. With the m=125 DCO tail on VBN (its Cgg is
*   ~7.7 fF/um x 500 um = 3.9 pF, char/sg13_lv_tt.csv L=1.0) plus the 2 pF here, the corner is
*   1/(2 pi 132k 5.9p) ~ 200 kHz (model; bench: 184-235 kHz). That is well inside the 1.5-6 MHz loop bandwidth, where the loop
*   suppresses what is left, including R's own 4kTR (47 nV/rtHz at 132 kOhm). R's noise also
*   falls off above the corner (model: ~1 nV/rtHz at 10 MHz).
*   R = 132 kOhm of rppd (260 ohm/sq): w = 0.5 um, 10 segments of 25 um (b = 9 bends) -> ~0.5k sq,
*   ~25 x 7 um. A larger R would need more area and give more 4kTR inside the loop bandwidth.
*   C = 2 pF of cap_cmim (1.5 fF/um2): 2 x 25.8 x 25.8 um. It keeps the corner below ~600 kHz
*   even with no load on VBN (model: 1/(2 pi 132k 2p)), and holds VBN against tail-drain kickback through Cgd.
* Power: 20 uA x 1.2 V = 0.024 mW from the reference branch (budget 0.1 mW).

.subckt bias_mirror IREF VBN VDD VSS
* diode: the bias unit itself (w=4u l=1u ng=2), gate = drain = IREF, source/bulk = VSS
XMD IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* filter resistor: rppd 0.5 um wide, 10 x 25 um segments (b=9), ~132 kOhm -> ~200 kHz with the tail load
XRF IREF VBN VSS rppd w=0.5u l=25u b=9
* filter capacitor: 2 x cap_cmim 25.8 x 25.8 um = 2 x 1.0 pF
XCF1 VBN VSS cap_cmim w=25.8u l=25.8u
XCF2 VBN VSS cap_cmim w=25.8u l=25.8u
.ends bias_mirror
