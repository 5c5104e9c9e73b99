* outbuf: output clock buffer, CLK1 = 3.0 GHz, CLK2 = /2, CLK4 = /4, from the DCO's tank
* Ports: TP TN EN CLK1 CLK2 CLK4 VDD VSS
*   TP/TN  the tank nodes (~0.8-1.2 V differential peak around ~0.6 V)
*   EN     1 = clocks run; 0 = CLK1/CLK2/CLK4 held low, the dividers hold
*   each output drives 100 fF + one sg13g2_buf_8 input.
*
* Chain (P phase from TP, N phase from TN, identical up to the EN gates):
*   cap_cmim AC coupling -> S1 self-biased inverter (rppd from output to input)
*   -> S2 inverter, with a weak cross-coupled pair between the two phases' S2 outputs (duty
*      balance: both edges sit halfway between the two phases' edges, 50 % duty)
*   -> S3 inverter (screens S2 from the EN gates)
*   -> P: NAND2(EN) -> tapered inverters -> CLK1
*         NOR2(ENB) -> two inverters -> CKDB   } complementary, skew-free clocks of the /2
*   -> N: NAND2(EN) -> two inverters -> CKD    }
*   -> static master-slave /2 -> static master-slave /2 (ripple) -> NAND2(EN) -> drivers
*      -> CLK2, CLK4
* Constant tank load (second review, case 2): couplers, S1, S2, the duty-balance pair and S3 are
* always powered and biased; EN acts from the NAND2/NOR2 gates after S3 on, three always-on
* stages from the tank, so EN does not move the tank's capacitance (project row cin_step, buf
* bench). Tank load: ~6 fF a side (20 fF coupler in series with S1's gate), the same for either
* EN, part of the tank's fixed capacitance.
* Sizing from char/sg13_lv_tt.csv (wp/wn ~1.7-2 puts a threshold near VDD/2),
* char/sg13_lv_switch_tt.csv (a transmission gate's pmos ~1.5-2.5x its nmos) and
* char/inv_delay_tt.csv (fan-out ~3 on the 3 GHz path). Junctions as in the kit cells:
* as = ad = w x 0.34 um, ps = pd = 2 (w + 0.34 um). Figures: README, "Results";
* docs/notes/outbuf-first-cut.md.

.subckt outbuf TP TN EN CLK1 CLK2 CLK4 VDD VSS
* --- always-on input stages (never gated; see the header) ---
XinP TP TN GP GN A1 B1 A2 B2 A3 B3 VDD VSS outbuf_front
* --- EN gating after the always-on stages ---
XgP A3 EN P3 VDD VSS outbuf_nand2 wn=1.5u wp=1.5u   ; P phase gate (CLK1): first stage that EN touches
XgN B3 EN N3 VDD VSS outbuf_nand2 wn=1.5u wp=1.5u   ; N phase gate (CKD): same as P so S3 loads match
* --- CLK1 driver (P phase): taper ~3 a stage from the NAND2 to 100 fF + buf_8 (~110 fF) ---
XdP1 P4 P3 VDD VSS outbuf_inv wn=1.5u wp=2.5u ng=1   ; x1: loads the NAND2 lightly
XdP2 P5 P4 VDD VSS outbuf_inv wn=4u wp=7u ng=2       ; x3
XdP3 CLK1 P5 VDD VSS outbuf_inv wn=12u wp=20u ng=6   ; x9: ~110 fF at 3 GHz with ~40 ps 20-80% edges
* --- divider clocks: CKD from the N phase, CKDB from the P phase, at the same depth ---
* The two phases are complementary by construction (duty-balance pair), so CKD/CKDB are
* skew-free up to the NAND2/NOR2 mismatch. A CKB made by inverting CKD was one stage late
* and let both latches of the /2 be open at once (docs/notes/outbuf-div2-race.md).
* EN = 0 stops them complementary (CKD = 1 by the NAND2, CKDB = 0 by the NOR2 on ENB):
* the /2 then simply holds its state.
XenI ENB EN VDD VSS outbuf_inv wn=0.5u wp=0.8u ng=1  ; ENB for the NOR2 gates (static)
XdN1 N4 N3 VDD VSS outbuf_inv wn=1.5u wp=2.5u ng=1   ; x1, mirror of XdP1 (equal gate loads on the NAND2s)
XdN2 CKD N4 VDD VSS outbuf_inv wn=3u wp=5u ng=2      ; CK of the /2: four clock gates (~4 um) + wire
XgC A3 ENB P3C VDD VSS outbuf_nor2 wn=1u wp=2.5u     ; P phase gate for CKDB, NOR2: = not A3 when EN = 1
XgCd B3 ENB NDUM VDD VSS outbuf_nor2 wn=1u wp=2.5u   ; dummy: B3 carries the same gate load as A3
XdC1 P4C P3C VDD VSS outbuf_inv wn=1.5u wp=2.5u ng=1 ; same as XdN1
XdC2 CKDB P4C VDD VSS outbuf_inv wn=3u wp=5u ng=2    ; CKB of the /2, same size and load as XdN2
* --- dividers: static master-slave /2, then a second one (ripple) for /4 ---
* Each output edge leaves through the slave's transmission gate at the clock's rising edge
* and the same inverter, so the duty follows the clock's period. (A TSPC /2 was tried
* first: its output rises two stages after CK but falls one after it, 55% duty at tt, and
* a retiming latch after it ran out of half-cycle at slow: docs/notes/outbuf-tspc-duty.md.)
Xdv2 CKD CKDB Q2 Q2B VDD VSS outbuf_div2             ; /2 at 3 GHz
Xdv4 Q2 Q2B Q4 Q4B VDD VSS outbuf_div2               ; /4 at 1.5 GHz, clocked by the /2 (Q2B leads Q2 by one inverter, well inside the race margin of a transmission gate + inverter + transmission gate)
* --- CLK2 and CLK4 drivers: EN gate then taper to 110 fF ---
Xg2 Q2 EN C23 VDD VSS outbuf_nand2 wn=1u wp=1u       ; holds CLK2 low when EN = 0
Xd21 C24 C23 VDD VSS outbuf_inv wn=1.5u wp=2.5u ng=1 ; x1
Xd22 C25 C24 VDD VSS outbuf_inv wn=4u wp=7u ng=2     ; x3
Xd23 CLK2 C25 VDD VSS outbuf_inv wn=8u wp=14u ng=4   ; x6: 1.5 GHz leaves time for slower edges
Xg4 Q4 EN C43 VDD VSS outbuf_nand2 wn=1u wp=1u       ; holds CLK4 low when EN = 0
Xd41 C44 C43 VDD VSS outbuf_inv wn=1.5u wp=2.5u ng=1 ; x1
Xd42 C45 C44 VDD VSS outbuf_inv wn=3u wp=5u ng=2     ; x2
Xd43 CLK4 C45 VDD VSS outbuf_inv wn=6u wp=10u ng=4   ; x4: 750 MHz
* --- estimated wire loads ---
Cw_CLK1 CLK1 VSS 3f   ; estimated wire load: 30 um of Metal3 to the output pin
Cw_CLK2 CLK2 VSS 3f   ; estimated wire load: 30 um of Metal3 to the output pin
Cw_CLK4 CLK4 VSS 3f   ; estimated wire load: 30 um of Metal3 to the output pin
Cw_CKD CKD VSS 1f     ; estimated wire load: 10 um of Metal2
Cw_CKDB CKDB VSS 1f   ; estimated wire load: 10 um of Metal2
Cw_NDUM NDUM VSS 0.5f ; estimated wire load: 5 um of Metal1 (dummy NOR2 output)
Cw_Q2 Q2 VSS 1f       ; estimated wire load: 10 um of Metal2
.ends outbuf

* Always-on front end: both phases' couplers, S1 (self-biased), S2 with the duty-balance
* pair, and S3, which screens S2 (and so the tank) from the EN gates' state-dependent load.
.subckt outbuf_front TP TN GP GN A1 B1 A2 B2 A3 B3 VDD VSS
* AC couplers: 20 fF (3.65 x 3.65 um cap_cmim) vs ~5 fF at the gate -> ~80% of the tank
* swing reaches S1; small, so the input capacitance on the tank stays ~6 fF a side.
XccP TP GP cap_cmim w=3.65u l=3.65u
XccN TN GN cap_cmim w=3.65u l=3.65u
Cw_GP GP VSS 0.4f     ; estimated wire load: 4 um of Metal1 plus the cmim bottom plate (Metal5)
Cw_GN GN VSS 0.4f     ; estimated wire load: 4 um of Metal1 plus the cmim bottom plate (Metal5)
* Self-bias: rppd from S1 output to input, 260 ohm/sq x 96/0.5 sq ~ 50 kohm; with ~25 fF
* at the gate the high-pass corner (R/(1+A) with the Miller gain) stays well under 0.5 GHz,
* and the DC point is S1's own switching threshold at every corner.
XrbP A1 GP VSS rppd w=0.5u l=96u
XrbN B1 GN VSS rppd w=0.5u l=96u
* S1: small so the tank load is small, but large enough to swing S2's gate ~0.2-0.9 V at
* slow; wp/wn ~1.7 puts the threshold near VDD/2.
XS1P A1 GP VDD VSS outbuf_inv wn=1u wp=1.7u ng=1
XS1N B1 GN VDD VSS outbuf_inv wn=1u wp=1.7u ng=1
* S2: x2 of S1, squares S1's output and drives the NAND2 gate + the duty-balance pair.
XS2P A2 A1 VDD VSS outbuf_inv wn=1.6u wp=2.8u ng=1
XS2N B2 B1 VDD VSS outbuf_inv wn=1.6u wp=2.8u ng=1
* Duty balance: cross-coupled inverters, ~0.4 of S2, so each S2 output's edges are pulled
* toward the other phase's complementary edges (balanced duty) without latching (0.6 of S2
* latched at slow: docs/notes/outbuf-balance-latch.md).
XxPN B2 A2 VDD VSS outbuf_inv wn=0.6u wp=1u ng=1
XxNP A2 B2 VDD VSS outbuf_inv wn=0.6u wp=1u ng=1
* S3: same as S2; drives one NAND2 + one NOR2 (~6.5 um of gate). Always on: with the EN
* gates on S2 directly, EN moved the tank load by up to 37 aF at slow
* (docs/notes/outbuf-en-load.md).
XS3P A3 A2 VDD VSS outbuf_inv wn=1.6u wp=2.8u ng=1
XS3N B3 B2 VDD VSS outbuf_inv wn=1.6u wp=2.8u ng=1
Cw_A2 A2 VSS 0.5f     ; estimated wire load: 5 um of Metal1
Cw_B2 B2 VSS 0.5f     ; estimated wire load: 5 um of Metal1
.ends outbuf_front

* Static CMOS inverter, l = 0.13 um (fastest). Sizes come from the instance.
.subckt outbuf_inv Y A VDD VSS wn=1u wp=1.7u ng=1
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng} ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends outbuf_inv

* NAND2: Y = !(A & B); A is the clock (upper nmos, next to the output, faster), B = EN.
.subckt outbuf_nand2 A B Y VDD VSS wn=1.5u wp=1.5u
XMNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMNB n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends outbuf_nand2

* Static master-slave toggle flip-flop with clocked feedback (static when the clock stops):
* master = clocked inverter (C2MOS) from Q, transparent while CK low: m1 = not Q;
* slave = transmission gate, transparent while CK high: QB = m1b = Q, so Q = not QB
* toggles at each rising CK (CKB = not CK). A transmission-gate master fed from QB was too
* slow at slow: QB is held only by the slave's feedback while CK is low
* (docs/notes/outbuf-div2-race.md). Path per cycle: gate, inverter, C2MOS, inverter.
.subckt outbuf_div2 CK CKB Q QB VDD VSS
* master: clocked inverter, transparent while CK low
XMP1 mp Q VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u   ; series pair, 2x nmos for equal rise/fall
XMP2 m1 CK mp VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u   ; clock device next to the output
XMN2 m1 CKB mn VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u  ; clock device next to the output
XMN1 mn Q VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u   ; series pair
XIM m1b m1 VDD VSS outbuf_inv wn=1u wp=1.7u ng=1                                          ; master inverter, drives the slave gate
XFM mf m1b VDD VSS outbuf_inv wn=0.3u wp=0.5u ng=1                                        ; master feedback inverter (minimum)
XFMN mf CK m1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u    ; master feedback gate, closed while CK high
XFMP mf CKB m1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u  ; master feedback gate
* slave: transparent while CK high
XTSN m1b CK QB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; slave gate nmos
XTSP m1b CKB QB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; slave gate pmos: passes the high edge as fast as the nmos the low one
XIS Q QB VDD VSS outbuf_inv wn=2.4u wp=3.4u ng=2                                            ; output: master, NAND2 gate, next divider's clock
XFS sf Q VDD VSS outbuf_inv wn=0.3u wp=0.5u ng=1                                          ; slave feedback inverter (minimum)
XFSN sf CKB QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u   ; slave feedback gate, closed while CK low
XFSP sf CK QB VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u   ; slave feedback gate
Cw_m1 m1 VSS 0.3f     ; estimated wire load: 3 um of Metal1
Cw_QB QB VSS 0.5f     ; estimated wire load: 5 um of Metal1
.ends outbuf_div2

* NOR2: Y = !(A | B); A is the clock (lower pmos, next to the output), B = ENB.
.subckt outbuf_nor2 A B Y VDD VSS wn=1u wp=2.5u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMPB p1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMPA Y A p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends outbuf_nor2
