banks bench: dco_cbank and dco_fbank alone, large-signal at 3.0 GHz from a source of the DCO tank (kurrin-coil)
* Figures: overlap_codes (row banks_overlap) and the capacitances that make it:
*   overlap_codes     least overlap over every carry read: 0/1, 1/2, 3/4, 7/8 and each carry into
*                     bits 4 to 6 (15/16, 31/32, 47/48, 63/64, 79/80, 95/96, 111/112); a carry
*                     n/n+1 overlaps by 32 (C(n, 32) - C(n+1, 0)) / (C(n, 32) - C(n, 0)) codes,
*                     counted in band n's own fine step (negative: a gap no code reaches)
*   overlap_at_cb     the lower band n of that least carry
*   c_fine_unit_ff    (C(63, 32) - C(63, 0)) / 32, band 63's fine unit
*   c_msb_step_ff     C(64, 0) - C(63, 0);  c_lsb_ff (C(112, 0) - C(0, 0)) / 112, the mean band step
*   c_fix_ff          C(0, 0): the banks' least capacitance
* C(CB, FT) is the banks' differential capacitance at 3.0 GHz, C = Im(I1 / V1) / w, from the
* fundamental of the differential drive current I1 = (i(TP) - i(TN)) / 2 and voltage
* V1 = v(TP) - v(TN) at the banks' ports. The bench reads only the banks' ports, so it runs
* unchanged on their extraction.
* Results: the note "The banks bench" (docs/notes/banks-bench.md).
* The kit through $PDK_ROOT alone (ngspice expands it and stops when it is unset): the .lib lines are tt defaults for a run by hand, which signoff and tools/ngrun replace with the corner's models; signoff also supplies the kit cells and the banks (schematic or extraction) in place of the .include lines.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
* no .temp: the corner header sets the temperature, and a later .temp line would override it (27 C is ngspice's default)
.include ../ip/dco_cbank.sp
.include ../ip/dco_fbank.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap noinit   $ noinit: the log lists no initial transient solution (13 to 22 of them)

VDD VDD 0 {vdd}

* SOURCE: the DCO's tank at the locked 3.0 GHz, as the buf bench takes it (benches/buf.sp): each
* side a sine of half the tank's differential peak swing around the tank's common mode, in
* antiphase, through half the tank's parallel resistance a side. Per corner, told apart by the
* supply and the temperature that the corner's header sets (.control reads both after an .op and
* sets the sources); any other corner prints no figure:
*   corner       tswing (V)  tcm (V)
*   tt           0.98        0.742
*   slow         0.96        0.685
*   fast         0.96        0.810
*   ss_lv_cold   1.02        0.653     (ss, 1.14 V, -40 C, wcs passives: the crossing of docs/crossings.md)
*   tswing  the dco bench's swing_v at CB 64 FT 16 (README, "Results"; ss_lv_cold: docs/crossings.md)
*   tcm     the tank's common mode (tt, slow, fast: the model bench's; ss_lv_cold: the DCO level
*           on the drawn banks at CB 0 FT 0, a run by hand, docs/notes/banks-bench.md); it sets
*           the fine units' gate bias, so their C
*   rside   210 Ohm: R_p / 2 = Q w L / 2 of ip/coil.sp at 3.0 GHz (benches/buf.sp says how)
* Against the banks' ~1.3 pF a side (~40 Ohm) the 210 Ohm drops most of the source: its amplitude
* is set for each code from the code's small-signal gain (.ac at the code's operating point) and
* corrected by the large-signal swing of the runs before, so the banks' ports see tswing (each
* run's fundamental within 0.15 %, else it reruns; see .control: 2 % of swing moves a C by
* ~0.18 fF, so 0.15 % by ~0.014 fF, 0.06 codes). The harmonics the banks'
* nonlinearity draws see the banks' own C in parallel with 210 Ohm, as in the tank they see the
* tank's C.
.param ftank = 3.0e9
.param rside = 210
* a unit sine scaled by ETP and ETN (their gains set by alter), on the common mode (VCMP, VCMN set by alter)
VS S0 0 DC 0 AC 1 SIN(0 1 {ftank} 0 0 0)
ETP TPX 0 S0 0 0.5
ETN TNX 0 S0 0 -0.5
VCMP TPS TPX 0.742
VCMN TNS TNX 0.742
RTP TPS TPR {rside}
RTN TNS TNR {rside}
* ammeters: the current into the banks
VITP TPR TP 0
VITN TNR TN 0
* the corner's temperature, read by .control
BTK TK 0 V=temper
VFRQ FRQ 0 {ftank}

* CODES through the kit cells that drive the banks in pll_analog (ip/levels/pll_analog.sp): each
* coarse bit through its own sg13g2_buf_1, each fine unit through its own sg13g2_inv_1, whose
* output is the unit's active-low drive (FTk low adds unit k). DC sources (0 V or VDD, set by
* alter) feed the drivers: FTA drives units 0..15, FTB units 16..31 (high adds).
VCB0 cb0s 0 0
VCB1 cb1s 0 0
VCB2 cb2s 0 0
VCB3 cb3s 0 0
VCB4 cb4s 0 0
VCB5 cb5s 0 0
VCB6 cb6s 0 0
VFTA ftas 0 0
VFTB ftbs 0 0
XDB0 CB0 cb0s VDD 0 sg13g2_buf_1
XDB1 CB1 cb1s VDD 0 sg13g2_buf_1
XDB2 CB2 cb2s VDD 0 sg13g2_buf_1
XDB3 CB3 cb3s VDD 0 sg13g2_buf_1
XDB4 CB4 cb4s VDD 0 sg13g2_buf_1
XDB5 CB5 cb5s VDD 0 sg13g2_buf_1
XDB6 CB6 cb6s VDD 0 sg13g2_buf_1
XDF0 FT0 ftas VDD 0 sg13g2_inv_1
XDF1 FT1 ftas VDD 0 sg13g2_inv_1
XDF2 FT2 ftas VDD 0 sg13g2_inv_1
XDF3 FT3 ftas VDD 0 sg13g2_inv_1
XDF4 FT4 ftas VDD 0 sg13g2_inv_1
XDF5 FT5 ftas VDD 0 sg13g2_inv_1
XDF6 FT6 ftas VDD 0 sg13g2_inv_1
XDF7 FT7 ftas VDD 0 sg13g2_inv_1
XDF8 FT8 ftas VDD 0 sg13g2_inv_1
XDF9 FT9 ftas VDD 0 sg13g2_inv_1
XDF10 FT10 ftas VDD 0 sg13g2_inv_1
XDF11 FT11 ftas VDD 0 sg13g2_inv_1
XDF12 FT12 ftas VDD 0 sg13g2_inv_1
XDF13 FT13 ftas VDD 0 sg13g2_inv_1
XDF14 FT14 ftas VDD 0 sg13g2_inv_1
XDF15 FT15 ftas VDD 0 sg13g2_inv_1
XDF16 FT16 ftbs VDD 0 sg13g2_inv_1
XDF17 FT17 ftbs VDD 0 sg13g2_inv_1
XDF18 FT18 ftbs VDD 0 sg13g2_inv_1
XDF19 FT19 ftbs VDD 0 sg13g2_inv_1
XDF20 FT20 ftbs VDD 0 sg13g2_inv_1
XDF21 FT21 ftbs VDD 0 sg13g2_inv_1
XDF22 FT22 ftbs VDD 0 sg13g2_inv_1
XDF23 FT23 ftbs VDD 0 sg13g2_inv_1
XDF24 FT24 ftbs VDD 0 sg13g2_inv_1
XDF25 FT25 ftbs VDD 0 sg13g2_inv_1
XDF26 FT26 ftbs VDD 0 sg13g2_inv_1
XDF27 FT27 ftbs VDD 0 sg13g2_inv_1
XDF28 FT28 ftbs VDD 0 sg13g2_inv_1
XDF29 FT29 ftbs VDD 0 sg13g2_inv_1
XDF30 FT30 ftbs VDD 0 sg13g2_inv_1
XDF31 FT31 ftbs VDD 0 sg13g2_inv_1

* the two banks in parallel on TP/TN, as in the DCO level (ip/levels/dco.sp)
XCB TP TN CB0 CB1 CB2 CB3 CB4 CB5 CB6 VDD 0 dco_cbank
XFB TP TN FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15
+ FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 VDD 0 dco_fbank

.control
set num_threads=1
save v(tp) v(tn) i(vitp) i(vitn) v(tk)
set ok = 1
* ---- the corner, from its supply and temperature; the tank's swing and common mode there ----
op
let tkv = v(tk)
set s_tk = "$&tkv"
setplot const
let tkv = $s_tk
let vddv = @VDD[dc]
let fq = @VFRQ[dc]
let c_tt = (abs(vddv - 1.2) lt 1e-3)*(abs(tkv - 27) lt 0.5)
let c_slow = (abs(vddv - 1.14) lt 1e-3)*(abs(tkv - 125) lt 0.5)
let c_fast = (abs(vddv - 1.26) lt 1e-3)*(abs(tkv + 40) lt 0.5)
let c_cold = (abs(vddv - 1.14) lt 1e-3)*(abs(tkv + 40) lt 0.5)
let tsw = 0.98*c_tt + 0.96*c_slow + 0.96*c_fast + 1.02*c_cold
let tcm = 0.742*c_tt + 0.685*c_slow + 0.810*c_fast + 0.653*c_cold
if c_tt + c_slow + c_fast + c_cold ne 1
  echo "ERROR: the corner's supply and temperature name none of tt, slow, fast, ss_lv_cold: no tank values"
  set ok = 0
end
alter VCMP dc = $&tcm
alter VCMN dc = $&tcm
let per = 1/fq
let w0 = 2*pi*fq
* RUNS (CB, FT): each carry n/n+1 read as C(n, 0), C(n, 32), C(n+1, 0), for n = 0, 1, 3, 7, 15,
* 31, 47, 63, 79, 95, 111 (0/1 and 1/2 share C(1, 0)).
*   index  0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27  28  29  30  31
compose cbl values 0 0 1 1 2 3 3 4 7 7 8 15 15 16 31 31 32 47 47 48 63 63 64 79 79 80 95 95 96 111 111 112
compose ftl values 0 32 0 32 0 0 32 0 0 32 0 0 32 0 0 32 0 0 32 0 0 32 0 0 32 0 0 32 0 0 32 0
* each carry n (kn) and its first run, C(n, 0) (klo); C(n, 32) and C(n+1, 0) are the two after it
compose kn values 0 1 3 7 15 31 47 63 79 95 111
compose klo values 0 2 5 8 11 14 17 20 23 26 29
let nrun = 32
let ncar = 11
let cres = vector(32)*0
let gres = vector(32)*0
let swres = vector(32)*0
let tries = vector(32)*0
* the large-signal correction of the small-signal gain, carried apart for FT 0 and FT 32 runs
let klsv = vector(2)*0 + 1
* each run: 2 source periods to settle from the operating point, then 3 measured; 50 steps a
* period (trap, known here for frequency). The off plates' mean keeps moving for ~60 ns after the
* start (their transmission gates rectify a little of the swing): at tt, runs settled 30 ns in
* place of 2 moved each C by 0.18 to 0.25 fF and the band steps by at most 0.003 fF; 6 + 6 periods
* in place of 2 + 3 moved each carry's overlap by at most 0.05 codes at tt and 0.25 at ss_lv_cold,
* the least there from 14.66 to 14.54 codes (on the drawing of commit deac6e6; the note).
let tstp = per/50
let tset = 2*per
let tend = 5*per
let tol = 1.5e-3
let i = 0
while i < nrun
  if $ok = 0
    break
  end
  let cbv = cbl[i]
  let ftv = ftl[i]
  let rem = cbv
  foreach k 6 5 4 3 2 1 0
    let bw = 2^$k
    let bit = floor(rem/bw)
    let rem = rem - bw*bit
    let vb = bit*vddv
    alter VCB$k dc = $&vb
  end
  let vfa = vddv*(ftv gt 15)
  let vfb = vddv*(ftv gt 31)
  alter VFTA dc = $&vfa
  alter VFTB dc = $&vfb
* the small-signal gain from the source to the banks' ports at the code (ETP, ETN at +-0.5: the
* source's differential gain is 1)
  alter ETP gain = 0.5
  alter ETN gain = -0.5
  ac lin 1 $&fq $&fq
  let xh = abs(v(tp) - v(tn))
  set s_h = "$&xh"
  setplot const
  let hss = $s_h
  let kf = ftv gt 15
  let kls = klsv[kf]
  let run = 0
  while run < 3
    let g = kls*tsw/(2*hss)
    let gm = -g
    alter ETP gain = $&g
    alter ETN gain = $&gm
    tran $&tstp $&tend 0 $&tstp
* the fundamental's phasors over the measured periods: x = xc - j xs
    let tlast = time[length(time)-1]
    let cw = cos(w0*time)
    let sw = sin(w0*time)
    let vd = v(tp) - v(tn)
    let id = (i(vitp) - i(vitn))/2
    let vdc = vd*cw
    let vds = vd*sw
    let idc = id*cw
    let ids = id*sw
    let avc = 1e30
    let avs = 1e30
    let aic = 1e30
    let ais = 1e30
    meas tran avc integ vdc from=$&tset to=$&tend
    meas tran avs integ vds from=$&tset to=$&tend
    meas tran aic integ idc from=$&tset to=$&tend
    meas tran ais integ ids from=$&tset to=$&tend
    let bad = (tlast lt 0.9999*tend) + (abs(avc) gt 1e29) + (abs(avs) gt 1e29) + (abs(aic) gt 1e29) + (abs(ais) gt 1e29)
    if bad > 0
      echo "ERROR: run $&i (CB $&cbv, FT $&ftv): the transient or a measure failed"
      set ok = 0
      break
    end
    let vm2 = avc*avc + avs*avs
    let cres[i] = (avs*aic - avc*ais)/vm2/w0
    let gres[i] = (avc*aic + avs*ais)/vm2
    let swres[i] = 2*sqrt(vm2)/(tend - tset)
    setplot const
    let rsw = swres[i]/tsw
    let kls = kls/rsw
    let klsv[kf] = kls
    let tries[i] = tries[i] + 1
    let run = run + 1
    if abs(rsw - 1) < tol
      break
    end
  end
  if $ok = 0
    break
  end
  if abs(rsw - 1) >= tol
    echo "ERROR: run $&i (CB $&cbv, FT $&ftv): the swing stays off the target by more than 0.15 %"
    set ok = 0
  end
  let i = i + 1
end
* ---- figures ----
if $ok = 1
  let cf = cres*1e15
  let ovc = vector(11)
  let stc = vector(11)
  let fnc = vector(11)
  let ovl = 1e9
  let ovn = -1
  let j = 0
  while j < ncar
    let lo = klo[j]
    let c0 = cf[lo]
    let c32 = cf[lo + 1]
    let cup = cf[lo + 2]
    let fnc[j] = (c32 - c0)/32
    let stc[j] = cup - c0
    let ovc[j] = 32*(c32 - cup)/(c32 - c0)
    if ovc[j] lt ovl
      let ovl = ovc[j]
      let ovn = kn[j]
    end
    let j = j + 1
  end
  let fine = fnc[7]
  let st_msb = stc[7]
  let lsb = (cf[31] - cf[0])/112
  let cfix = cf[0]
* each bit alone against CB 0: w[k] = C(2^k, 0) - C(0, 0)
  let wb = vector(7)
  let wb[0] = cf[2] - cf[0]
  let wb[1] = cf[4] - cf[0]
  let wb[2] = cf[7] - cf[0]
  let wb[3] = cf[10] - cf[0]
  let wb[4] = cf[13] - cf[0]
  let wb[5] = cf[16] - cf[0]
  let wb[6] = cf[22] - cf[0]
  let wrel = wb/wb[0]
  let qb = w0*cres/gres
  let swmin = vecmin(swres)
  let swmax = vecmax(swres)
  echo "overlap_codes = $&ovl"
  echo "overlap_at_cb = $&ovn"
  echo "c_fine_unit_ff = $&fine"
  echo "c_msb_step_ff = $&st_msb"
  echo "c_lsb_ff = $&lsb"
  echo "c_fix_ff = $&cfix"
  echo "detail: carries n/n+1 for n = 0 1 3 7 15 31 47 63 79 95 111"
  echo "detail: overlap (codes, in band n's fine step): $&ovc"
  echo "detail: band step C(n+1, 0) - C(n, 0) (fF): $&stc"
  echo "detail: band n's fine unit (fF): $&fnc"
  echo "detail: bit weights C(2^k, 0) - C(0, 0) (fF), k from 0 to 6: $&wb"
  echo "detail: the same in CB 0/1's step: $&wrel"
  echo "detail: C per run (fF), runs (CB, FT) as cbl / ftl: $&cf"
  echo "detail: Q per run (w C / G): $&qb"
  echo "detail: the tank's swing and common mode here: $&tsw V, $&tcm V"
  echo "detail: swing at the ports (V, differential peak of the fundamental) $&swmin to $&swmax against $&tsw; transients a run: $&tries"
else
  echo "ERROR: no figures"
end
.endc
.end
