* bbpd_sa: bang-bang phase detector, a sense-amplifier flip-flop clocked by FB.
* Ports (plan order): CK D DB LATE EARLY VDD VSS
*
* Topology: matched two-inverter chains delay D = REF and DB = REFB onto a StrongARM latch
* clocked by CK = FB; an always-on device between the input pair's drains keeps the discharged
* side tied to the tail when REF's edge arrives during the evaluation (Montanaro et al., "A
* 160-MHz, 32-b, 0.5-W CMOS RISC microprocessor", IEEE JSSC 1996; Nikolic et al., "Improved
* sense-amplifier-based flip-flop: design and measurements", IEEE JSSC 2000). ON and OP each
* drive one small inverter, so the StrongARM sees the same load whatever the output latch holds;
* the inverters set a NOR SR latch whose LATE and EARLY go to the capture flip-flops on REFB.
*
* Sign (fixed for the project): LATE = 1 when FB's rising edge comes after REF's rising edge
* (D > DB when CK rises: FB is late, the DCO is slow); EARLY = 1 otherwise. D > DB discharges
* P faster, so ON (the D-side output) falls; ONB rises, clears EARLY and so sets LATE.
* CK low: ON, OP, P, Q precharged to VDD, ONB = OPB = 0, LATE/EARLY held.
*
* Offset estimate (kit mismatch, sg13g2_moslv_mismatch.lib: sigma(dVt) = 3.9 mV*um/sqrt(W*L)
* nmos, 2.2 mV*um pmos):
*   input pair 3 um x 0.13: 8.8 mV pair; NMOS latch pair ~5.8 mV and PMOS latch pair ~2.9 mV
*   referred to the input; ~11 mV rms at the input pair against ~60 mV/ps of differential
*   slew at the crossing: ~0.2 ps rms. Data inverters ~0.3 ps rms a chain, refbuf's REF/REFB
*   delay mismatch ~0.3 ps rms. Estimate ~0.6 ps rms, 3 sigma ~2 ps; the pfd bench's 30
*   samples a corner measure two to four times that (README, "Results"): the estimate is low.
*   The systematic part (the effective sampling instant lies after CK's 50% point) is
*   cancelled by the data-path delay and trimmed by the tail width
*   (docs/notes/pfd-aperture-offset.md).
* Power: ~40 fF switched a cycle at 100 MHz -> ~6 uW; budget 0.2 mW.

.subckt bbpd_sa CK D DB LATE EARLY VDD VSS
* --- data-path delay: two inverters a side put D/DB's crossing near the StrongARM's sampling
*     instant and keep the input pair's kickback off REF/REFB
XND1 D1 D VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u       $ first stage: fan-out 1 (~6 fF on REF), sets the chain delay
XPD1 D1 D VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u        $ P:N 2:1
XND2 DI D1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u       $ drives the 3 um input gate (~4 fF)
XPD2 DI D1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u       $ P:N 2:1
XNB1 DB1 DB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u     $ matched to XND1
XPB1 DB1 DB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNB2 DBI DB1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u     $ matched to XND2
XPB2 DBI DB1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Cw_D1 D1 VSS 0.5f      $ estimated wire load: 3 um of Metal1
Cw_DB1 DB1 VSS 0.5f    $ estimated wire load: 3 um of Metal1
* --- StrongARM
XNT TAIL CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ tail switch: its width sets the sampling instant, the offset trim (balances the corners with mismatch); CK load ~0.8 fF
XN1 P DI TAIL VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u          $ input pair: 8.8 mV pair sigma (see header)
XN2 Q DBI TAIL VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u         $ matched to XN1
XN3 ON OP P VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u         $ NMOS latch: half the input pair's W, regenerates fast
XN4 OP ON Q VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u         $ matched to XN3
XP3 ON OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ PMOS latch: restores the winning side to VDD
XP4 OP ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ matched to XP3
XPR1 ON CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ precharge: 5 ns of CK low is ample
XPR2 OP CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ matched to XPR1
XPR3 P CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ precharge of P: no memory of the last decision
XPR4 Q CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ matched to XPR3
XNS P VDD Q VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ always-on: a path to the tail for the side whose input turns off; 1/6 of XN1, little shunt at sampling
* --- output buffers: one inverter on each of ON and OP, the same load in either latch state
XNBN ONB ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ least inverter: ~1.5 fF on ON, fan-out 2 into the NOR
XPBN ONB ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ P:N 2:1
XNBP OPB OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ matched to XNBN
XPBP OPB OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ matched to XPBN
* --- NOR SR latch: LATE = NOR(OPB, EARLY), EARLY = NOR(ONB, LATE); each output drives one
*     sg13g2_dfrbp_1 D pin (~1 fF), its wire and the other NOR
XNL1 LATE OPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ clears LATE when OP falls; 1 um into ~5 fF of LATE
XNL2 LATE EARLY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ cross-coupling
XPL1 NL OPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ series pair twice the NMOS: rise near the fall
XPL2 LATE EARLY NL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ as XPL1
XNE1 EARLY ONB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ mirror of the LATE gate: symmetric loads
XNE2 EARLY LATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPE1 NE ONB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPE2 EARLY LATE NE VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- estimated wire loads inside the cell
Cw_ON ON VSS 0.5f      $ estimated wire load: 3 um of Metal1
Cw_OP OP VSS 0.5f      $ estimated wire load: 3 um of Metal1
Cw_TAIL TAIL VSS 0.3f  $ estimated wire load: 2 um of Metal1
Cw_ONB ONB VSS 0.3f    $ estimated wire load: 2 um of Metal1
Cw_OPB OPB VSS 0.3f    $ estimated wire load: 2 um of Metal1
.ends bbpd_sa
