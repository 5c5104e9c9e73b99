* pll_analog: every analog block of kurrin-coil with the kit cells at its edge to the logic.
* A level above the leaf blocks (architecture, "Blocks, ports and budgets"): .included by decks,
* never listed as a sign-off cell; it includes no leaf file (the decks and the sign-off tool do).
*
* Ports: REFIN (100 MHz reference in), IREF (20 uA bias in), RSTB CNTEN EN (divider preset,
* search counter enable, output enable: from the logic), CBI0..6 FTI0..31 (codes from the logic,
* before their kit drivers), LATEQ EARLYQ (captured decisions to the logic), REFB (the logic's
* clock, REF's falling edge), CLK1 CLK2 CLK4 (outputs), CNTB (buffered search count clock),
* VDD VSS.
*
* Kit cells at the edge (architecture, "Interfaces between analog and logic"):
* - each coarse bit reaches its bank through an sg13g2_buf_1 (real edges; its output drives only
*   the bank switch gates of that bit, so _1 strength serves: the largest gate load is CB6's 64
*   units); each fine bit through an sg13g2_inv_1, whose output is the fine unit's active-low
*   source/drain drive (ip/dco_fbank.sp), so FTIk = 1 adds unit k's capacitance;
* - LATE and EARLY each drive one sg13g2_dfrbp_1 clocked by REFB and nothing else (R7);
* - CNT reaches the search counter through its own sg13g2_buf_1 (R9, R11);
* - RSTB from the logic (changed on a REFB edge) is retimed to CK2 by one sg13g2_dfrbp_1 clocked
*   by CK2, so that the /15 leaves its preset on a CK2 edge and FB's first rise comes 8 CK2
*   periods after it (second review, case 3).
.subckt pll_analog REFIN IREF RSTB CNTEN EN CBI0 CBI1 CBI2 CBI3 CBI4 CBI5 CBI6 FTI0 FTI1 FTI2 FTI3 FTI4 FTI5 FTI6 FTI7 FTI8 FTI9 FTI10 FTI11 FTI12 FTI13 FTI14 FTI15 FTI16 FTI17 FTI18 FTI19 FTI20 FTI21 FTI22 FTI23 FTI24 FTI25 FTI26 FTI27 FTI28 FTI29 FTI30 FTI31
+ LATEQ EARLYQ REFB CLK1 CLK2 CLK4 CNTB VDD VSS
XREF REFIN REF REFB VDD VSS refbuf
XBIAS IREF VBN VDD VSS bias_mirror
XDCO TP TN VBN CB0 CB1 CB2 CB3 CB4 CB5 CB6 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 VDD VSS dco
XDIV2 TP TN VBN CK2 VDD VSS div2_cml
XDIV15 CK2 RSTBR CNTEN FB CNT VDD VSS div15_tspc
XPD FB REF REFB LATE EARLY VDD VSS bbpd_sa
XOUT TP TN EN CLK1 CLK2 CLK4 VDD VSS outbuf
* capture flip-flops on REFB, reset tied inactive (R7)
XCAPL LATEQ LATEQ_N REFB LATE VDD VDD VSS sg13g2_dfrbp_1
XCAPE EARLYQ EARLYQ_N REFB EARLY VDD VDD VSS sg13g2_dfrbp_1
XCNTB CNTB CNT VDD VSS sg13g2_buf_1
* RSTB retimed to CK2, reset tied inactive
XRSTR RSTBR RSTBR_N CK2 RSTB VDD VDD VSS sg13g2_dfrbp_1
* estimated wire loads between the blocks around the detector (the pfd bench carries the same)
Cw_ref REF VSS 3f       $ estimated wire load: 15 um of Metal2, refbuf to detector
Cw_refb REFB VSS 3f     $ estimated wire load: 15 um of Metal2, refbuf to detector
Cw_lclk REFB VSS 2f     $ estimated wire load: 10 um of Metal2, REFB to the capture flip-flops
Cw_late LATE VSS 1f     $ estimated wire load: 5 um of Metal2, detector to its capture flip-flop
Cw_early EARLY VSS 1f   $ estimated wire load: 5 um of Metal2, detector to its capture flip-flop
* bank drivers
XDCB0 CB0 CBI0 VDD VSS sg13g2_buf_1
XDCB1 CB1 CBI1 VDD VSS sg13g2_buf_1
XDCB2 CB2 CBI2 VDD VSS sg13g2_buf_1
XDCB3 CB3 CBI3 VDD VSS sg13g2_buf_1
XDCB4 CB4 CBI4 VDD VSS sg13g2_buf_1
XDCB5 CB5 CBI5 VDD VSS sg13g2_buf_1
XDCB6 CB6 CBI6 VDD VSS sg13g2_buf_1
XDFT0 FT0 FTI0 VDD VSS sg13g2_inv_1
XDFT1 FT1 FTI1 VDD VSS sg13g2_inv_1
XDFT2 FT2 FTI2 VDD VSS sg13g2_inv_1
XDFT3 FT3 FTI3 VDD VSS sg13g2_inv_1
XDFT4 FT4 FTI4 VDD VSS sg13g2_inv_1
XDFT5 FT5 FTI5 VDD VSS sg13g2_inv_1
XDFT6 FT6 FTI6 VDD VSS sg13g2_inv_1
XDFT7 FT7 FTI7 VDD VSS sg13g2_inv_1
XDFT8 FT8 FTI8 VDD VSS sg13g2_inv_1
XDFT9 FT9 FTI9 VDD VSS sg13g2_inv_1
XDFT10 FT10 FTI10 VDD VSS sg13g2_inv_1
XDFT11 FT11 FTI11 VDD VSS sg13g2_inv_1
XDFT12 FT12 FTI12 VDD VSS sg13g2_inv_1
XDFT13 FT13 FTI13 VDD VSS sg13g2_inv_1
XDFT14 FT14 FTI14 VDD VSS sg13g2_inv_1
XDFT15 FT15 FTI15 VDD VSS sg13g2_inv_1
XDFT16 FT16 FTI16 VDD VSS sg13g2_inv_1
XDFT17 FT17 FTI17 VDD VSS sg13g2_inv_1
XDFT18 FT18 FTI18 VDD VSS sg13g2_inv_1
XDFT19 FT19 FTI19 VDD VSS sg13g2_inv_1
XDFT20 FT20 FTI20 VDD VSS sg13g2_inv_1
XDFT21 FT21 FTI21 VDD VSS sg13g2_inv_1
XDFT22 FT22 FTI22 VDD VSS sg13g2_inv_1
XDFT23 FT23 FTI23 VDD VSS sg13g2_inv_1
XDFT24 FT24 FTI24 VDD VSS sg13g2_inv_1
XDFT25 FT25 FTI25 VDD VSS sg13g2_inv_1
XDFT26 FT26 FTI26 VDD VSS sg13g2_inv_1
XDFT27 FT27 FTI27 VDD VSS sg13g2_inv_1
XDFT28 FT28 FTI28 VDD VSS sg13g2_inv_1
XDFT29 FT29 FTI29 VDD VSS sg13g2_inv_1
XDFT30 FT30 FTI30 VDD VSS sg13g2_inv_1
XDFT31 FT31 FTI31 VDD VSS sg13g2_inv_1
.ends pll_analog
