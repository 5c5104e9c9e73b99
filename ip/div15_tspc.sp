* div15_tspc: TSPC divide-by-15 (CK2 1.5 GHz -> FB 100 MHz) with synchronous preset, and
* CNT = CK2/2 (750 MHz) from its own gated TSPC toggle stage (R9, R11)
* Ports: CK2 RSTB CNTEN FB CNT VDD VSS
* An 8-flop Johnson counter of 9-transistor TSPC flops (Yuan-Svensson) on CK2, Q1 <= NOR(Q7, Q8)
* AND RSTB: 15 states, FB = Q8 high 7 CK2 cycles and low 8. Fully synchronous, so FB's rising
* edge is launched by one CK2 rising edge through one flop and a 3-inverter buffer. The flop
* inverts (O = not D), so O1 = Q1, O2 = /Q2, ... O8 = /Q8; flop 1 takes NAND3(/O7, O8, RSTB).
* RSTB low: Q1 <= 0 at every CK2 rise; the chain flushes to all zeros within 8 CK2 cycles (also
* from any of the 12 states off the cycle), FB low. Released after CK2 edge #0, Q1 rises on
* edge #1 and FB on edge #8: FB's first rise comes 8 CK2 periods (5.33 ns, about half a
* reference cycle) after release (second review, case 3).
* CNT: a TSPC toggle flop clocked by NAND(CK2, CNTEN), toggling on CK2's falling edge; CNTEN low
* holds its clock high and its node Y low, so CNT is static low (R11).
* L = 0.13 um everywhere for speed; junctions as = ad = w x 0.34 um (kit cell style).
* Figures (FB edge and delay, power, counting range): docs/notes/div-summary.md.

* 9-transistor TSPC positive-edge flop, inverting: O = not D sampled on CK rising edge.
* Glitch control: the Y discharge (MN5, MN6) is made stronger than the output stack (MN9, MN8)
* so an output that must stay high only dips briefly when CK rises (TSPC output glitch).
.subckt div15_tspc_dff D CK O VDD VSS
XMP1 n1 D  VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u   $ stage-1 pull-up, with MP2 ~ MN3 strength
XMP2 X  CK n1  VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u   $ clocked pull-up (p-latch), series with MP1
XMN3 X  D  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ stage-1 pull-down, small to keep D load low
XMP4 Y  CK VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u   $ precharge Y in CK low half (333 ps)
XMN5 Y  X  n2  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ evaluate Y, stronger than output stack (glitch)
XMN6 n2 CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ clocked foot of the evaluate stack
XMP7 O  Y  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ output pull-up: the rising edge that launches FB
XMN9 O  Y  n3  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ output pull-down, weaker than MN5/MN6 (glitch)
XMN8 n3 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ clocked foot of output stack
.ends div15_tspc_dff

* Gated TSPC toggle flop for CNT: same flop with D tied to its own output and a hold device.
* ENB high (CNTEN low): MNF holds Y low, so O = 1 statically through MP7 (CK held high by the
* gating NAND, MP4 off: no conflict), and D = O = 1 keeps X low through MN3: all nodes static.
.subckt div15_tspc_tff CK O ENB VDD VSS
XMP1 n1 O  VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u   $ as div15_tspc_dff
XMP2 X  CK n1  VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u   $ as div15_tspc_dff
XMN3 X  O  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as div15_tspc_dff
XMP4 Y  CK VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u   $ as div15_tspc_dff
XMN5 Y  X  n2  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ as div15_tspc_dff
XMN6 n2 CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ as div15_tspc_dff
XMP7 O  Y  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as div15_tspc_dff
XMN9 O  Y  n3  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as div15_tspc_dff
XMN8 n3 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ as div15_tspc_dff
XMNF Y  ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ hold Y low when disabled; off in operation (adds ~0.5 fF to Y)
.ends div15_tspc_tff

.subckt div15_tspc CK2 RSTB CNTEN FB CNT VDD VSS
* --- Johnson counter, 8 TSPC flops on CK2 ---
XF1 D1 CK2 O1 VDD VSS div15_tspc_dff     $ O1 = Q1
XF2 O1 CK2 O2 VDD VSS div15_tspc_dff     $ O2 = /Q2
XF3 O2 CK2 O3 VDD VSS div15_tspc_dff     $ O3 = Q3
XF4 O3 CK2 O4 VDD VSS div15_tspc_dff     $ O4 = /Q4
XF5 O4 CK2 O5 VDD VSS div15_tspc_dff     $ O5 = Q5
XF6 O5 CK2 O6 VDD VSS div15_tspc_dff     $ O6 = /Q6
XF7 O6 CK2 O7 VDD VSS div15_tspc_dff     $ O7 = Q7
XF8 O7 CK2 O8 VDD VSS div15_tspc_dff     $ O8 = /Q8 (FB = Q8)
* feedback: D1 = NAND3(/O7, O8, RSTB) -> O1 = not D1 = /Q7 . /Q8 . RSTB = next Q1
XMPI7 O7B O7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ /O7 = /Q7, small: one gate load
XMNI7 O7B O7 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ /O7
XMPA D1 O7B  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ NAND3 pull-ups, one on at a time
XMPB D1 O8   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ NAND3
XMPC D1 RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ NAND3
XMNA D1 O7B  na  VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ NAND3 stack of 3: 0.9 um each ~ 0.3 um inverter
XMNB na O8   nb  VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ NAND3
XMNC nb RSTB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ NAND3, RSTB at the foot (static in operation)
* FB buffer: FB = not O8, three inverters tapering x1, x3.5, x12, so flop 8 sees one small gate
* and FB drives the detector's clock input (10-20 fF) with a sharp edge.
XMPF1 f1 O8 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ x1: its trip point sits far above O8's TSPC glitch dip
XMNF1 f1 O8 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ x1
XMPF2 f2 f1 VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2 as=0.51p ad=0.51p ps=4.36u pd=2.18u    $ x3.5
XMNF2 f2 f1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=1.68u    $ x3.5
XMPF3 FB f2 VDD VDD sg13_lv_pmos w=8.0u l=0.13u ng=4 as=1.02p ad=1.36p ps=7.36u pd=9.36u    $ x12: ~0.4 kohm into 20 fF + own drain -> ~30 ps 20-80% rise
XMNF3 FB f2 VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=2 as=0.85p ad=0.425p ps=5.36u pd=2.68u   $ x12
* --- CNT: CK2/2, gated (R9, R11) ---
XMPE ENB CNTEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ ENB = /CNTEN, static
XMNE ENB CNTEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ENB
XMPG1 CKG CK2   VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ NAND2(CK2,CNTEN): drives one flop's clocks (~3 fF)
XMPG2 CKG CNTEN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ CNTEN low -> CKG held high
XMNG1 CKG CK2   ng1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ series pair 2x of a 0.6 um inverter
XMNG2 ng1 CNTEN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ CNTEN at the foot
XT1 CKG OT ENB VDD VSS div15_tspc_tff    $ toggles on CKG rising = CK2 falling
XMPC1 CNT OT VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ CNT = /OT, drives sg13g2_buf_1 (~2 fF) + wire
XMNC1 CNT OT VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ CNT
Cw_ck2 CK2 VSS 4f    $ estimated wire load: 30 um of Metal2 along the 9 flops' clock pins
Cw_fb  FB  VSS 3f    $ estimated wire load: 20 um of Metal2 to the detector
Cw_cnt CNT VSS 2f    $ estimated wire load: 15 um of Metal2 to the kit buffer
.ends div15_tspc
