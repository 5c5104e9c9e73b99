* bbpd_sa: bang-bang phase detector. StrongARM latch clocked by CK = FB, sampling D = REF,
* DB = REFB, followed by a NAND SR latch.
* Ports (plan order): CK D DB LATE EARLY VDD VSS
*
* Sign (fixed for the project): LATE = 1 when FB's rising edge comes after REF's rising edge
* (D > DB when CK rises: FB is late, the DCO is slow); EARLY = 1 otherwise. D > DB discharges
* P faster, so ON (the D-side output) falls, setting LATE through the NAND latch.
* CK low: all four internal nodes precharged to VDD, both latch inputs high, LATE/EARLY held.
*
* Offset estimate (kit mismatch, sg13g2_moslv_mismatch.lib: sigma(dVt) = 3.9 mV*um/sqrt(W*L)
* nmos, 2.2 mV*um pmos; factuo 0.5 %*um nmos):
*   input pair W = 3 um, L = 0.13 um: 6.2 mV a device, 8.8 mV for the pair;
*   NMOS latch pair (1.5 um x 0.13) 8.2 mV a device, ~1/2 referred to the input -> ~5.8 mV pair;
*   PMOS latch pair (1 um x 0.13) 6.1 mV a device, ~1/3 referred -> ~2.9 mV pair;
*   total ~11 mV rms at the input pair. Its input is DI - DBI slewing together through the
*   crossing (~25 ps 20-80% -> ~30 mV/ps a side, ~60 mV/ps differential): ~0.2 ps rms; the two
*   data inverters a side (~8 mV a device at 2 um x 0.13) add ~0.3 ps rms each chain, the
*   refbuf's REF/REFB delay mismatch ~0.3 ps rms at the crossing. Estimate ~0.6 ps rms, 3 sigma
*   ~2 ps. The kit's _mismatch sections also shift the mean (docs/notes/pfd-mismatch.md); the
*   pfd bench's figures under mismatch are in the README's results.
*   The systematic part (aperture: the effective sampling instant after CK's 50% point) is
*   cancelled by the data-path delay and the tail width (docs/notes/pfd-aperture-offset.md).
* Power: ~30 fF switched a cycle at 100 MHz -> ~5 uW; budget 0.2 mW.

.subckt bbpd_sa CK D DB LATE EARLY VDD VSS
* --- data-path delay: the StrongARM's aperture (effective sampling instant) lies ~59 ps after
*     CK's 50% point at tt (runs/pfd/tt1, schematic, without this chain). Two inverters a side
*     delay D/DB by about that much, so the offset at the pins is near zero; being gate delays
*     they track the StrongARM's own RC over corners. They also keep the input pair's kickback
*     off REF/REFB.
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
XNT TAIL CK VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ tail switch, ~0.5 mA peak; its width sets the aperture, the offset trim by design: 2 um gave +10.0 ps, 1 um -3.8 ps at tt (runs tt6, tt9); CK load ~1.2 fF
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
* --- NAND SR latch: LATE = NAND(ON, EARLY), EARLY = NAND(OP, LATE); each output drives one
*     sg13g2_dfrbp_1 D pin (~1 fF) and its wire
XNL1 LATE ON NL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ set input, series pair 1 um: ~60 ps into ~5 fF
XNL2 NL EARLY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPL1 LATE ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ sets LATE when ON falls
XPL2 LATE EARLY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNE1 EARLY OP NE VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ mirror of the LATE gate: symmetric loads on ON/OP
XNE2 NE LATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPE1 EARLY OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPE2 EARLY LATE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- estimated wire loads inside the cell
Cw_ON ON VSS 0.5f      $ estimated wire load: 3 um of Metal1
Cw_OP OP VSS 0.5f      $ estimated wire load: 3 um of Metal1
Cw_TAIL TAIL VSS 0.3f  $ estimated wire load: 2 um of Metal1
.ends bbpd_sa
