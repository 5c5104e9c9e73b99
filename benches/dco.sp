dco bench: DCO (coil, core, coarse and fine banks) on bias_mirror, loaded by outbuf and div2_cml
* Schematic transients (trap, 6.6 ps max step, 50 steps a 3 GHz cycle, as the loop decks), the period over 30 cycles
* after 6 ns of settling, at eleven codes (CB, FT); then .op and .ac for the unit Q and the
* start-up gain. Figures printed:
*   fmax_ghz (CB = 0, FT = 0), fmin_ghz (CB = 127, FT = 32), lsb_mhz ((f(0,0) - f(127,0)) / 127),
*   fine_khz (per fine unit, CB = 64, FT 0 -> 32, / 32), overlap_codes (least of three adjacent-band
*   overlaps: 0/1, 63/64, 126/127, each = 32 - band step / fine step of that band), swing_v
*   (diff peak, (max - min)/2 of TP - TN, CB = 64, FT = 16), itail_ma (mean DCO supply current, same
*   run), unit_q / unit_q_off (.ac of one coarse unit cell at 3 GHz, on / off, at the tank's DC
*   common mode), c_cmim_ff / c_rest_ff (split of the least tank capacitance, CB = 0 FT = 0: the
*   cap_cmim part from a rerun with every cap_cmim +10%: C_cmim = -20 (df/f) C_tot),
*   bank_stress_v (largest voltage between any two terminals of a coarse-bank switch, pull-down,
*   transmission gate or CB inverter over the settled window, every bit, every run; both states of
*   each bit occur), junction_fwd_v (largest forward bias of a junction of those devices: NMOS
*   diffusion below VSS, PMOS diffusion above VDD; negative is reverse), startup_gain (small-signal
*   loop gain at the DC operating point, -Re(Y_core) / Re(Y_rest) at the code's measured f, the
*   least of CB 0 FT 0 and CB 127 FT 32), fit_l_nh, fit_c0_ff, fit_clsb_ff, fit_cft_ff (tuning law
*   f = 1/(2 pi sqrt(L (C0 + CB Clsb + FT Cft))), L the coil's Leff at 3 GHz, C0 anchored at the mid
*   code CB 64 FT 16), vbn_tau_us (VBN's time constant from IREF, .ac at the CB 127 FT 32
*   operating point) and bias_settle_cycles (five of them in 10 ns reference cycles, rounded up).
* The figures carry a small bias from the start-up kick on VBN (see .ic below; docs/notes/dco-vbn-kick.md).
* The kit through $PDK_ROOT alone (ngspice expands it and stops when it is unset): the .lib lines are tt defaults for a run by hand, which signoff and tools/ngrun replace with the corner's models; signoff also supplies the kit cells in place of the .include.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
* no .temp: the corner header sets the temperature, and a later .temp line would override it (27 C is ngspice's default)
.include ../ip/coil.sp
.include ../ip/dco_core.sp
.include ../ip/dco_cbank.sp
.include ../ip/dco_fbank.sp
.include ../ip/bias_mirror.sp
.include ../ip/outbuf.sp
.include ../ip/div2_cml.sp
.include ../ip/levels/dco.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: VDD feeds the DCO alone (its current is the tail's), VDDL the rest of the bench
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}

* bias: bias_mirror fed 20 uA from VDDL (the outside world's reference)
IREF VDDL IREF 20u
XBM IREF VBN VDDL 0 bias_mirror

* code bits: DC sources (0 V or VDD, changed by alter) through kit cells (pll_analog has
* sg13g2_buf_1 on every CB and an sg13g2_inv_1 a fine unit; here sg13g2_buf_2 drives CB4..CB6 and
* one sg13g2_inv_1 each group of 16 fine units); the inverters' output is the fine units'
* active-low drive: ftas high adds; FT in two groups of 16 (FTA: FT0..FT15, FTB: FT16..FT31)
VCB0 cb0s 0 0
VCB1 cb1s 0 0
VCB2 cb2s 0 0
VCB3 cb3s 0 0
VCB4 cb4s 0 0
VCB5 cb5s 0 0
VCB6 cb6s 0 0
VFTA ftas 0 0
VFTB ftbs 0 0
XDB0 CB0 cb0s VDDL 0 sg13g2_buf_1
XDB1 CB1 cb1s VDDL 0 sg13g2_buf_1
XDB2 CB2 cb2s VDDL 0 sg13g2_buf_1
XDB3 CB3 cb3s VDDL 0 sg13g2_buf_1
XDB4 CB4 cb4s VDDL 0 sg13g2_buf_2
XDB5 CB5 cb5s VDDL 0 sg13g2_buf_2
XDB6 CB6 cb6s VDDL 0 sg13g2_buf_2
XDFA FTA ftas VDDL 0 sg13g2_inv_1
XDFB FTB ftbs VDDL 0 sg13g2_inv_1

XDCO TP TN VBN CB0 CB1 CB2 CB3 CB4 CB5 CB6
+ FTA FTA FTA FTA FTA FTA FTA FTA FTA FTA FTA FTA FTA FTA FTA FTA
+ FTB FTB FTB FTB FTB FTB FTB FTB FTB FTB FTB FTB FTB FTB FTB FTB VDD 0 dco

* loads on TP/TN: outbuf with EN = 0 (its input stages stay biased and switching, so the tank load is
* the same as enabled, ip/outbuf.sp header; its dividers and drivers rest, which keeps the bench lean)
* with 100 fF on each output, and div2_cml running
XOB TP TN 0 CLK1 CLK2 CLK4 VDDL 0 outbuf
CL1 CLK1 0 100f
CL2 CLK2 0 100f
CL4 CLK4 0 100f
XDV TP TN VBN CK2 VDDL 0 div2_cml
CLCK2 CK2 0 5f   $ div15_tspc's first clock gates, estimated (the divider is not simulated here)

* isolated copy of one coarse unit for its Q at 3 GHz, on and off (.ac only; not connected to the DCO)
VUQP uqp 0 dc 0.69 ac 0.5
VUQN uqn 0 dc 0.69 ac -0.5
VUQCB uqcb 0 0
EUQM uqm 0 VDDL 0 0.5
XUQC uqp uqn uqa uqb uqcb 0 dco_cbank_unit
XUQS uqa uqb uqcb uqm VDDL 0 dco_cbank_bias n=1
CUQA uqa 0 0.4f   $ the unit's share of its plate line, as estimated before the bank was drawn (its drawn line is in the extraction)
CUQB uqb 0 0.4f   $ as CUQA

* start-up gain (.op and .ac only): a differential test current into the tank gives the whole
* DCO's admittance; an isolated copy of dco_core, held at the same operating point (TP, TN, VBN,
* VDD), gives the core's. The rest (coil, banks, loads) is the difference.
IINJ TN TP dc 0 ac 1
VSCP scp 0 dc 0.69 ac 0.5
VSCN scn 0 dc 0.69 ac -0.5
ESBN sbn 0 VBN 0 1
ESDD sdd 0 VDD 0 1
XSC scp scn sbn sdd 0 dco_core

* start: a 60 mV imbalance on the tank around its oscillating common mode, the tail node preset
* near its oscillating mean, so that the start-up kicks VBN less through the tail Cgd; what is left
* decays only with bias_mirror's filter (docs/notes/dco-vbn-kick.md)
.ic v(TP)=0.79 v(TN)=0.73 v(xdco.xc.tail)=0.292
.option method=trap klu
.control
set num_threads=1
* ---- transient runs: (CB, FT) ----
compose cbl values 0 0 1 64 64 63 126 127 127 64 0
compose ftl values 0 32 0 0 32 0 0 0 32 16 0
let nrun = 11
let fr = vector(11)
let swg = 0
let itl = 0
let okall = 1
let vddv = @VDD[dc]
let cj0 = @cmim_core[cj]
let cjs0 = @cmim_core[cjsw]
let qstress = vector(2)*0
let qjfwd = vector(2)*0 - 10
let uqv = vector(4)
set qsfx = ".cbn"
save v(tp) v(tn) i(vdd) v(vdd) v(xdco.xcb.vm)
save v(xdco.xcb.a0) v(xdco.xcb.b0) v(cb0) v(xdco.xcb.xs0.cbn) v(xdco.xcb.a1) v(xdco.xcb.b1) v(cb1) v(xdco.xcb.xs1.cbn) v(xdco.xcb.a2) v(xdco.xcb.b2) v(cb2) v(xdco.xcb.xs2.cbn) v(xdco.xcb.a3) v(xdco.xcb.b3) v(cb3) v(xdco.xcb.xs3.cbn) v(xdco.xcb.a4) v(xdco.xcb.b4) v(cb4) v(xdco.xcb.xs4.cbn) v(xdco.xcb.a5) v(xdco.xcb.b5) v(cb5) v(xdco.xcb.xs5.cbn) v(xdco.xcb.a6) v(xdco.xcb.b6) v(cb6) v(xdco.xcb.xs6.cbn)
let i = 0
while i < nrun
  let cbv = cbl[i]
  let ftv = ftl[i]
  let rem = cbv
  let b6 = floor(rem/64)
  let rem = rem - 64*b6
  let b5 = floor(rem/32)
  let rem = rem - 32*b5
  let b4 = floor(rem/16)
  let rem = rem - 16*b4
  let b3 = floor(rem/8)
  let rem = rem - 8*b3
  let b2 = floor(rem/4)
  let rem = rem - 4*b2
  let b1 = floor(rem/2)
  let b0 = rem - 2*b1
  let v0 = b0*vddv
  let v1 = b1*vddv
  let v2 = b2*vddv
  let v3 = b3*vddv
  let v4 = b4*vddv
  let v5 = b5*vddv
  let v6 = b6*vddv
  let vfa = vddv*(ftv gt 15)
  let vfb = vddv*(ftv gt 31)
  alter VCB0 dc = $&v0
  alter VCB1 dc = $&v1
  alter VCB2 dc = $&v2
  alter VCB3 dc = $&v3
  alter VCB4 dc = $&v4
  alter VCB5 dc = $&v5
  alter VCB6 dc = $&v6
  alter VFTA dc = $&vfa
  alter VFTB dc = $&vfb
  if i = 10
*   last run: every cap_cmim +10% (model card cmim_core), CB = 0 FT = 0, for the split of C
    let cj1 = @cmim_core[cj]*1.1
    let cjs1 = @cmim_core[cjsw]*1.1
    altermod cmim_core cj = $&cj1 cjsw = $&cjs1
  end
* 50 steps a cycle, as frequency needs and as the loop decks take it: against 65 (5 ps), the
* 127-cell bank's fmax -1.4 MHz, fmin -1.2 MHz, overlap +0.02 codes at tt, for 0.80 of the CPU
* (docs/notes/dco-cbank-cells-start-drift.md)
  tran 5p 17.5n 0 6.6p
  let vd = v(tp) - v(tn)
  meas tran m_ta when vd=0 rise=1 from=6n
  meas tran m_tb when vd=0 rise=31 from=6n
  if m_tb gt m_ta
    let fr[i] = 30/(m_tb - m_ta)
  else
    let okall = 0
  end
* bank stress over the settled window: every terminal pair of each bit's switch, pull-down,
* transmission gates and CB inverter, and every junction of theirs (NMOS diffusion below VSS,
* PMOS diffusion above the n-well at VDD), the running maximum kept in qstress and qjfwd
  let qw = time ge 6e-9
  let qnw = 10*(1 - qw)
* each probe first set to -99 V: a probe that fails to load leaves it there, and the figures fail
  let qm = 0*time - 99
  let qd = 0*time - 99
  let qm = v(xdco.xcb.vm)
  let qd = v(vdd)
  foreach k 0 1 2 3 4 5 6
    let qa = 0*time - 99
    let qb = 0*time - 99
    let qc = 0*time - 99
    let qn = 0*time - 99
    let qa = v(xdco.xcb.a$k)
    let qb = v(xdco.xcb.b$k)
    let qc = v(cb$k)
    set qpfx = "xdco.xcb.xs$k"
    let qn = v($qpfx$qsfx)
    let qs = vecmax(abs(qd)*qw)
    let qt = vecmax(abs(qa-qb)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qa-qc)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qa)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qa-qn)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qa-qm)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qa-qd)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qb-qc)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qb)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qb-qn)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qb-qm)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qb-qd)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qc)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qc-qn)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qc-qm)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qc-qd)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qn)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qn-qm)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qn-qd)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qm)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qt = vecmax(abs(qm-qd)*qw)
    let qs = (qs + qt + abs(qs - qt))/2
    let qstress[0] = (qstress[0] + qs + abs(qstress[0] - qs))/2
    let qj = vecmax(-qa*qw - qnw)
    let qt = vecmax((qa-qd)*qw - qnw)
    let qj = (qj + qt + abs(qj - qt))/2
    let qt = vecmax(-qb*qw - qnw)
    let qj = (qj + qt + abs(qj - qt))/2
    let qt = vecmax((qb-qd)*qw - qnw)
    let qj = (qj + qt + abs(qj - qt))/2
    let qt = vecmax(-qn*qw - qnw)
    let qj = (qj + qt + abs(qj - qt))/2
    let qt = vecmax((qn-qd)*qw - qnw)
    let qj = (qj + qt + abs(qj - qt))/2
    let qt = vecmax(-qm*qw - qnw)
    let qj = (qj + qt + abs(qj - qt))/2
    let qt = vecmax((qm-qd)*qw - qnw)
    let qj = (qj + qt + abs(qj - qt))/2
    let qjfwd[0] = (qjfwd[0] + qj + abs(qjfwd[0] - qj))/2
  end
  if i = 9
    meas tran m_vmax max vd from=6n to=17.5n
    meas tran m_vmin min vd from=6n to=17.5n
    meas tran m_idd avg i(vdd) from=6n to=17.5n
    let swg = (m_vmax - m_vmin)/2
    let itl = -m_idd*1000
  end
  setplot const
  let i = i + 1
end
* ---- unit Q of one coarse cell, on, at the DCO's DC common mode (cap_cmim card restored) ----
altermod cmim_core cj = $&cj0 cjsw = $&cjs0
save all
op
let vcm = (v(tp)+v(tn))/2
alter VUQP dc = $&vcm
alter VUQN dc = $&vcm
alter VUQCB dc = $&vddv
ac lin 1 3e9 3e9
let yq = -i(VUQP)
let uqv[0] = imag(yq)/real(yq)
let uqv[1] = imag(yq)/(2*pi*3e9)*1e15
setplot const
alter VUQCB dc = 0
ac lin 1 3e9 3e9
let yq = -i(VUQP)
let uqv[2] = imag(yq)/real(yq)
let uqv[3] = imag(yq)/(2*pi*3e9)*1e15
setplot const
let uq = uqv[0]
let ucon = uqv[1]
let uqoff = uqv[2]
let ucoff = uqv[3]
* ---- start-up gain at CB = 0 FT = 0 and CB = 127 FT = 32, at each code's measured f ----
* gain = -Re(Y_core) / (Re(Y_dco) - Re(Y_core)), Y_dco = I_test / V(TP - TN)
let sug = vector(2)
let sufreq = vector(2)
let okop = 1
let j = 0
if okall = 0
  let j = 2
end
while j < 2
  let vcbx = vddv*j
  let vftx = vddv*j
  let jj = 8*j
  let fx = fr[jj]
  let sufreq[j] = fx
  alter VCB0 dc = $&vcbx
  alter VCB1 dc = $&vcbx
  alter VCB2 dc = $&vcbx
  alter VCB3 dc = $&vcbx
  alter VCB4 dc = $&vcbx
  alter VCB5 dc = $&vcbx
  alter VCB6 dc = $&vcbx
  alter VFTA dc = $&vftx
  alter VFTB dc = $&vftx
  op
  let vtp = v(tp)
  let vtn = v(tn)
  if abs(vtp - vtn) gt 1e-3
    let okop = 0
  end
  alter VSCP dc = $&vtp
  alter VSCN dc = $&vtn
  ac lin 1 $&fx $&fx
  let ydco = 1/(v(tp) - v(tn))
  let ycore = -i(VSCP)
  let sug[j] = -real(ycore)/(real(ydco) - real(ycore))
  setplot const
  let j = j + 1
end
let sumin = sug[0]
if sug[1] lt sumin
  let sumin = sug[1]
end
* ---- the bias's time constant (design review L7): VBN's small-signal answer to IREF at the last
* code's operating point; the DCO's frequency follows VBN through the tail. The sequencer waits
* five of them before it searches: bias_settle_cycles = ceil(5 tau / 10 ns) reference cycles ----
let vbtau = vector(1)
if okall = 1
  alter @IINJ[acmag] = 0
  alter @IREF[acmag] = 1
  ac dec 40 1k 100meg
  let vbmag = abs(v(vbn))
  let vb3 = vbmag[0]/sqrt(2)
  let vbf3 = -1
  meas ac vbf3 when vbmag=vb3 fall=1
  if vbf3 gt 0
    let vbtau[0] = 1/(2*pi*vbf3)
  end
  setplot const
end
if vbtau le 0
  let okall = 0
  echo "ERROR: VBN's -3 dB frequency was not found"
end
* ---- figures ----
if okop = 0
  let okall = 0
  echo "ERROR: the start-up gain's operating point is not symmetric (TP != TN)"
end
if okall = 1
  let f = fr
  let leff = 2.034e-9
  let fmax = f[0]/1e9
  let fmin = f[8]/1e9
  let fine_top = (f[0]-f[1])/32
  let fine_mid = (f[3]-f[4])/32
  let fine_bot = (f[7]-f[8])/32
  let st_top = f[0]-f[2]
  let st_msb = f[5]-f[3]
  let st_bot = f[6]-f[7]
  let ov_top = 32 - st_top/fine_top
  let ov_msb = 32 - st_msb/fine_mid
  let ov_bot = 32 - st_bot/fine_bot
  let ovl = ov_top
  if ov_msb lt ovl
    let ovl = ov_msb
  end
  if ov_bot lt ovl
    let ovl = ov_bot
  end
  let lsb = (f[0]-f[7])/127/1e6
  let finek = fine_mid/1e3
* split of the least tank C (CB = 0, FT = 0): Ctot from fmax and the coil's 2.034 nH at 3 GHz
* (coil.sp .ac); cap_cmim part from df/f = -0.5 * 0.1 * Ccmim/Ctot
  let ctot = 1/((2*pi*f[0])^2*leff)
  let ccm = -20*(f[10]-f[0])/f[0]*ctot
  let ccmf = ccm*1e15
  let crf = (ctot-ccm)*1e15
* tuning law f = 1/(2 pi sqrt(L (C0 + CB Clsb + FT Cft))), L = the coil's 2.034 nH: C of each run
* from 1/(L (2 pi f)^2); Clsb from (127, 0) - (0, 0) over 127; Cft from the three FT 0 -> 32 pairs,
* over 32 and averaged; C0 anchored at the mid code (64, 16), so the law is exact near 3.0 GHz
* (C(code) bows: the law is off by ~ -0.07% at mid if anchored at (0, 0) instead)
  let cr = 1/(leff*(2*pi*f)^2)
  let clsb = (cr[7]-cr[0])/127
  let cft = ((cr[1]-cr[0]) + (cr[4]-cr[3]) + (cr[8]-cr[7]))/96
  let c0 = cr[9] - 64*clsb - 16*cft
  let fc0 = c0*1e15
  let fclsb = clsb*1e15
  let fcft = cft*1e15
  let fpr = 1/(2*pi*sqrt(leff*(c0 + cbl[0,9]*clsb + ftl[0,9]*cft)))
  let fres = (fpr/f[0,9] - 1)*1e6
  let fl = leff*1e9
  echo "fmax_ghz = $&fmax"
  echo "fmin_ghz = $&fmin"
  echo "overlap_codes = $&ovl"
  echo "lsb_mhz = $&lsb"
  echo "fine_khz = $&finek"
  echo "swing_v = $&swg"
  echo "itail_ma = $&itl"
  echo "unit_q = $&uq"
  echo "unit_q_off = $&uqoff"
  let bsv = qstress[0]
  let bjf = qjfwd[0]
  echo "bank_stress_v = $&bsv"
  echo "junction_fwd_v = $&bjf"
  echo "startup_gain = $&sumin"
  let vbtau_us = vbtau*1e6
  let bsc = ceil(5*vbtau/10e-9)
  echo "vbn_tau_us = $&vbtau_us"
  echo "bias_settle_cycles = $&bsc"
  echo "c_cmim_ff = $&ccmf"
  echo "c_rest_ff = $&crf"
  echo "fit_l_nh = $&fl"
  echo "fit_c0_ff = $&fc0"
  echo "fit_clsb_ff = $&fclsb"
  echo "fit_cft_ff = $&fcft"
  echo "detail: band steps (MHz) top/msb/bottom $&st_top $&st_msb $&st_bot"
  echo "detail: fine per unit (kHz) top/mid/bottom $&fine_top $&fine_mid $&fine_bot"
  echo "detail: overlaps (codes) top/msb/bottom $&ov_top $&ov_msb $&ov_bot"
  echo "detail: f (Hz) per run: $&f"
  echo "detail: unit C_on / C_off (fF diff) $&ucon $&ucoff"
  echo "detail: start-up gain at CB 0 FT 0 / CB 127 FT 32: $&sug at f (Hz) $&sufreq"
  echo "detail: tuning-law residual (ppm) per run: $&fres"
else
  echo "ERROR: a frequency measurement failed; no figures"
end
.endc
.end
