* div2_cml: CML master-slave divide-by-2 on the DCO (TP/TN, 2.6-3.6 GHz), CML-to-CMOS CK2 out
* Ports: TP TN VBN CK2 VDD VSS
* Input: TP/TN AC-coupled to the clock pairs' gates, biased at VCMK ~0.72 V through 20 kohm,
* so the divider is independent of the DCO's common mode and the tank sees only Cc in series
* with ~9 fF of gate (~7 fF differential, 0.5 % of the tank).
* Core: two CML D-latches (master transparent on CKP high, slave on CKN high), the slave's
* output fed back crossed to the master's input; 200 uA tails from VBN, 2.5 kohm rppd loads:
* 0.5 V swing, hold-pair loop gain gm R ~ 2.
* Converter: SP/SN AC-coupled into self-biased inverters, second inverters with a weak
* cross-coupled pair between the paths (duty balance, as in outbuf), a driver on the SP path
* giving CK2 and an equal dummy on the SN path.
* Junctions: one finger as = ad = w x 0.34 um; two fingers share the drain (ad = w x 0.17 um).
* Figures (counting range, power, CK2 duty, input C): docs/notes/div-summary.md.

.subckt div2_cml TP TN VBN CK2 VDD VSS
* --- clock input coupling and bias ---
XCCP TP CKP cap_cmim w=7u l=7u     $ 73.5 fF: 8x the clock-pair gate (~9 fF) -> 0.89 of the swing reaches the gate
XCCN TN CKN cap_cmim w=7u l=7u     $ 73.5 fF, as XCCP
XRBP CKP VCMK VSS rppd w=0.5u l=38u   $ 20 kohm: HP corner ~0.1 GHz with 82 fF, low noise/loss vs 2.6 GHz
XRBN CKN VCMK VSS rppd w=0.5u l=38u   $ 20 kohm, as XRBP
XRT1 VDD VCMK VSS rppd w=0.5u l=48u   $ divider top 25 kohm: VCMK = 1.2 x 37.5/(25+37.5) ~ 0.72 V, 19 uA
XRT2 VCMK VSS VSS rppd w=0.5u l=72u   $ divider bottom 37.5 kohm (ratio tracks over the rppd corners)
XCVC VCMK VSS cap_cmim w=6u l=6u      $ 54 fF: holds VCMK against the clock pairs' kick (CM signal)
* --- master latch (transparent while CKP high) ---
XRM1 VDD MP VSS rppd w=1u l=9.3u      $ 2.5 kohm load: 200 uA x 2.5k = 0.5 V swing; tau ~2.5k x 12 fF = 30 ps
XRM2 VDD MN VSS rppd w=1u l=9.3u      $ as XRM1
XMS1 MN SN  ma  VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u  $ sample pair: steers 200 uA fully with 0.5 V diff (Vov ~0.15 V)
XMS2 MP SP  ma  VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u  $ sample pair (input = slave output, crossed: /2)
XMH1 MN MP  mb  VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u  $ hold pair: gm R ~ 2 at 100 uA a side
XMH2 MP MN  mb  VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u  $ hold pair
XMC1 ma CKP tm  VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u  $ clock switch: low Ron with 0.45 V drive; ~4.5 fF gate a side
XMC2 mb CKN tm  VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u  $ clock switch
XMTM tm VBN VSS VSS sg13_lv_nmos w=16u l=4u ng=4 m=10 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ tail 10 x 20 uA bias unit (bias_mirror's w=16u l=4u) = 200 uA
* --- slave latch (transparent while CKN high) ---
XRS1 VDD SP VSS rppd w=1u l=9.3u      $ as XRM1
XRS2 VDD SN VSS rppd w=1u l=9.3u      $ as XRM1
XMS3 SN MP  sa  VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u  $ as XMS1
XMS4 SP MN  sa  VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u  $ as XMS1
XMH3 SN SP  sb  VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u  $ as XMH1
XMH4 SP SN  sb  VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=4.36u pd=2.18u  $ as XMH1
XMC3 sa CKN ts  VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u  $ as XMC1
XMC4 sb CKP ts  VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u  $ as XMC1
XMTS ts VBN VSS VSS sg13_lv_nmos w=16u l=4u ng=4 m=10 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ tail 200 uA, as XMTM
* MP/MN are the master's outputs, SP/SN the slave's. The master's sample pair takes SP into MP's
* side and SN into MN's side (MP <= not SP), the slave's takes MP/MN straight (SP <= MP): /2.
* --- CML to CMOS ---
XCAP SP cap_a cap_cmim w=6u l=6u      $ 54 fF: ~5x stage 1's gate+Miller (~11 fF) -> ~0.83 of the CML swing reaches it
XCAN SN cbn_a cap_cmim w=6u l=6u      $ 54 fF, as XCAP
XRFP cap_a cap_b VSS rppd w=0.5u l=38u  $ 20 kohm self-bias feedback: input sits at the trip point; tau 20k x 54 fF ~ 1 ns
XRFN cbn_a cbn_b VSS rppd w=0.5u l=38u  $ 20 kohm, as XRFP
XPA1 cap_b cap_a VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2 as=1.09p ad=0.544p ps=4.56u pd=2.28u  $ self-biased stage 1: ~35 uA class-A, gain ~3 at 1.8 GHz (docs/notes/div-converter-gain.md)
XNA1 cap_b cap_a VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ self-biased stage 1; sized for gm, it drives only the small stage 2 (fan-out 0.5)
XPB1 cbn_b cbn_a VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2 as=1.09p ad=0.544p ps=4.56u pd=2.28u  $ as XPA1
XNB1 cbn_b cbn_a VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ as XNA1
XPA2 cap_c cap_b VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ stage 2, small: light load keeps stage 1's gain; same P/N ratio -> same trip point
XNA2 cap_c cap_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ stage 2
XPB2 cbn_c cbn_b VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ as XPA2
XNB2 cbn_c cbn_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ as XNA2
XPX1 cbn_c cap_c VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ weak cross-coupled pair, 1/4 of stage 2: aligns crossings, too weak to latch
XNX1 cbn_c cap_c VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ cross-coupled
XPX2 cap_c cbn_c VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ cross-coupled
XNX2 cap_c cbn_c VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ cross-coupled
XPA3 cap_d cap_c VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u  $ stage 3 (x2.5 of stage 2)
XNA3 cap_d cap_c VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ stage 3
XPB3 cbn_d cbn_c VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u  $ dummy of XPA3: equal load on both paths
XNB3 cbn_d cbn_c VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ dummy of XNA3
XPA4 CK2 cap_d VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=4.08p ad=2.04p ps=13.4u pd=6.68u  $ CK2 driver (x3): div15 clock pins + wire ~45 fF -> ~30 ps edges
XNA4 CK2 cap_d VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=7.36u pd=3.68u  $ CK2 driver
Cw_tp  TP  VSS 2f     $ estimated wire load: 15 um of Metal5 from the tank to XCCP
Cw_tn  TN  VSS 2f     $ estimated wire load: 15 um of Metal5 from the tank to XCCN
Cw_ck2 CK2 VSS 3f     $ estimated wire load: 20 um of Metal2 to div15_tspc
.ends div2_cml
