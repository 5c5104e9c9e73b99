banks bench: dco_cbank and dco_fbank alone, large-signal at 3.0 GHz from a source of the DCO tank (kurrin-coil)
* Figures: overlap_codes (row banks_overlap) and the capacitances that make it:
*   overlap_codes     least of three band pairs (CB 0/1, 63/64, 126/127), each 32 - (C(CB+1) - C(CB))
*                     / c_fine_unit, the dco bench's definition taken on capacitance
*   c_fine_unit_ff    (C(CB 64, FT 32) - C(CB 64, FT 0)) / 32
*   c_msb_step_ff     C(64) - C(63);  c_lsb_ff (C(127) - C(0)) / 127
*   c_fix_ff          C(CB 0, FT 0): the banks' least capacitance, from C(0, 16) - 16 c_fine_unit
*   overlap_sup_codes least over all 127 band steps, each step from the seven bit weights
*                     (C(2^k) - C(0), each bit alone) by superposition
*   sup_err_msb_ff    the superposition's 63 -> 64 step less the measured one
* C is the banks' differential capacitance at 3.0 GHz, C = Im(I1 / V1) / w, from the fundamental
* of the differential drive current I1 = (i(TP) - i(TN)) / 2 and voltage V1 = v(TP) - v(TN) at
* the banks' ports (FT at 16 unless named). The bench reads only the banks' ports, so it runs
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
* antiphase, through half the tank's parallel resistance a side. Per corner, from the supply that
* the corner's header sets, checked against its temperature below; any other corner prints no
* figure:
*   tswing  the dco bench's swing_v at CB 64 FT 16 (README, "Results": 0.98 / 0.96 / 0.96 V)
*   tcm     the model bench's tank common mode (0.742 / 0.685 / 0.810 V); it sets the fine
*           units' gate bias, so their C
*   rside   210 Ohm: R_p / 2 = Q w L / 2 of ip/coil.sp at 3.0 GHz (benches/buf.sp says how)
* Against the banks' ~1.3 pF a side (~40 Ohm) the 210 Ohm drops most of the source: its amplitude
* is set for each code from the code's small-signal gain (.ac at the code's operating point) and
* corrected by the large-signal swing of the runs before, so the banks' ports see tswing (each
* run's fundamental within 0.05 %, else it reruns; see .control). The harmonics the banks'
* nonlinearity draws see the banks' own C in parallel with 210 Ohm, as in the tank they see the
* tank's C.
.param tcorner = {abs(vdd-1.2) < 1m ? 1 : abs(vdd-1.14) < 1m ? 2 : abs(vdd-1.26) < 1m ? 3 : 0}
.param tswing = {tcorner == 2 ? 0.96 : tcorner == 3 ? 0.96 : 0.98}
.param tcm = {tcorner == 2 ? 0.685 : tcorner == 3 ? 0.810 : 0.742}
.param ttemp = {tcorner == 1 ? 27 : tcorner == 2 ? 125 : tcorner == 3 ? -40 : 1000}
.param ftank = 3.0e9
.param rside = 210
* a unit sine scaled by ETP and ETN (their gains set by alter), on the common mode
VS S0 0 DC 0 AC 1 SIN(0 1 {ftank} 0 0 0)
ETP TPX 0 S0 0 0.5
ETN TNX 0 S0 0 -0.5
VCMP TPS TPX {tcm}
VCMN TNS TNX {tcm}
RTP TPS TPR {rside}
RTN TNS TNR {rside}
* ammeters: the current into the banks
VITP TPR TP 0
VITN TNR TN 0
* the corner's check: its temperature (temper) against the one its supply names
BTK TK 0 V=temper
VTK TKREF 0 {ttemp}
* the target swing and the source frequency, read by .control
VSWG SWG 0 {tswing}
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
* ---- the bench's constants from the sources; the corner's check follows each transient ----
let vddv = @VDD[dc]
let tsw = @VSWG[dc]
let fq = @VFRQ[dc]
let ttk = @VTK[dc]
let per = 1/fq
let w0 = 2*pi*fq
* RUNS (CB, FT): the MSB pair and the fine step at CB 64 first, then the top pair, then the bottom
* pair and each lower bit alone (CB = 2^k) for the weights; neighbours differ little, so the
* swing's correction carries from one run to the next.
*   index  0  1  2  3  4   5   6  7  8  9 10 11 12
compose cbl values 64 63 64 64 127 126 0 1 2 4 8 16 32
compose ftl values 16 16 0 32 16 16 16 16 16 16 16 16 16
let nrun = 13
let cres = vector(13)*0
let gres = vector(13)*0
let swres = vector(13)*0
let tries = vector(13)*0
let kls = 1
let nbad = 0
* each run: 6 source periods to settle from the operating point, then 6 measured; 50 steps a
* period (trap, known here for frequency). The off plates' mean keeps moving for ~60 ns after the
* start (their transmission gates rectify a little of the swing): at tt, runs settled 30 ns in
* place of 2 moved each C by 0.18 to 0.25 fF, the band steps by at most 0.003 fF and
* overlap_codes by 0.002 codes (the note says more).
let tstp = per/50
let tset = 6*per
let tend = 12*per
let tol = 5e-4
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
  let run = 0
  while run < 3
    let g = kls*tsw/(2*hss)
    let gm = -g
    alter ETP gain = $&g
    alter ETN gain = $&gm
    tran $&tstp $&tend 0 $&tstp
* the fundamental's phasors over the 6 measured periods: x = xc - j xs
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
    let tkerr = abs(v(tk)[0] - ttk)
    if tkerr gt 0.5
      echo "ERROR: the corner's supply and temperature name none of tt, slow, fast: no tank values"
      set ok = 0
      break
    end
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
    echo "ERROR: run $&i (CB $&cbv, FT $&ftv): the swing stays off the target by more than 0.05 %"
    set ok = 0
  end
  let i = i + 1
end
* ---- figures ----
if $ok = 1
  let cf = cres*1e15
  let fine = (cf[3] - cf[2])/32
  let st_msb = cf[0] - cf[1]
  let st_hi = cf[4] - cf[5]
  let st_lo = cf[7] - cf[6]
  let ov_msb = 32 - st_msb/fine
  let ov_hi = 32 - st_hi/fine
  let ov_lo = 32 - st_lo/fine
  let ovl = ov_msb
  if ov_hi lt ovl
    let ovl = ov_hi
  end
  if ov_lo lt ovl
    let ovl = ov_lo
  end
  let lsb = (cf[4] - cf[6])/127
  let cfix = cf[6] - 16*fine
* bit weights, each bit alone against CB 0: w[k] = C(2^k) - C(0)
  let wb = vector(7)
  let wb[0] = cf[7] - cf[6]
  let wb[1] = cf[8] - cf[6]
  let wb[2] = cf[9] - cf[6]
  let wb[3] = cf[10] - cf[6]
  let wb[4] = cf[11] - cf[6]
  let wb[5] = cf[12] - cf[6]
  let wb[6] = cf[0] - cf[6]
* each step n -> n + 1 flips the trailing ones of n off and the next bit on:
* step = w[t] - (w[0] + ... + w[t-1]), t the count of trailing ones
  let stmax = 0
  let nmax = -1
  let n = 0
  while n < 127
    let rem = n
    let t = 0
    while rem - 2*floor(rem/2) gt 0.5
      let rem = floor(rem/2)
      let t = t + 1
    end
    let st = wb[t]
    let j = 0
    while j < t
      let st = st - wb[j]
      let j = j + 1
    end
    if st gt stmax
      let stmax = st
      let nmax = n
    end
    let n = n + 1
  end
  let ovsup = 32 - stmax/fine
  let supmsb = wb[6] - (wb[0] + wb[1] + wb[2] + wb[3] + wb[4] + wb[5])
  let superr = supmsb - st_msb
  let superrh = wb[0] - st_hi
  let qb = w0*cres/gres
  let swmin = vecmin(swres)
  let swmax = vecmax(swres)
  let q0 = qb[6]
  let q127 = qb[4]
  let fsw = swres[0]
  echo "overlap_codes = $&ovl"
  echo "c_fine_unit_ff = $&fine"
  echo "c_msb_step_ff = $&st_msb"
  echo "c_lsb_ff = $&lsb"
  echo "c_fix_ff = $&cfix"
  echo "overlap_sup_codes = $&ovsup"
  echo "sup_err_msb_ff = $&superr"
  echo "detail: overlaps (codes) CB 0/1, 63/64, 126/127: $&ov_lo $&ov_msb $&ov_hi"
  echo "detail: band steps (fF) CB 0/1, 63/64, 126/127: $&st_lo $&st_msb $&st_hi"
  echo "detail: bit weights C(2^k) - C(0) (fF), k from 0 to 6: $&wb"
  echo "detail: superposition: largest step (fF) $&stmax from code $&nmax; its 63/64 step less the measured (fF) $&superr; its 126/127 step less the measured (fF) $&superrh"
  echo "detail: C per run (fF), runs (CB, FT) as cbl / ftl: $&cf"
  echo "detail: Q per run (w C / G): $&qb"
  echo "detail: swing at the ports (V, differential peak of the fundamental) $&swmin to $&swmax against $&tsw; transients a run: $&tries"
  echo "detail: Q of the banks at CB 0 / CB 127 (FT 16): $&q0 $&q127"
else
  echo "ERROR: no figures"
end
.endc
.end
