pfd bench: refbuf + bbpd_sa, static offset by bisection, decision time, REF edge, power
* Figures (schematic):
*   offset_ps     FB-to-REF skew at the detector's pins (t(CK 50% rise) - t(D = REF 50% rise))
*                 at which LATE flips; positive: FB must be late by that much to read LATE.
*                 Bisection over FB's delay (the CK2 source's), 8 steps over +-16 ps (0.125 ps);
*                 an offset outside +-16 ps (beyond the row's 15 ps) prints nothing;
*                 each run has two FB edges at that skew, the decision read after the second.
*                 The pins' skew of a run is its source delay plus a fixed path delay, taken as
*                 the mean over the eight runs of the measured skew less the source delay.
*   bisect_step_ps  final bracket in source delay; skew_spread_ps: the two bracketing runs'
*                 measured skews (numerical noise of the edge times shows in it).
*   decision_ps   CK 50% rise to LATE 50% rise at skew = offset + 5 ps (latch starts EARLY).
*   edge_ref_ps   20-80% of the sampling edge at the detector: max(REF rise, REFB fall), read
*                 in the decision run.
* Time step: every run has tmax 5 ps. At 20 ps the trapezoidal steps moved FB's edge against
* REF's by ~3 ps at fast (fast sample 10: flip point -5.6 ps at 20 ps, +0.79 at 5 ps, +0.74 at
* 2 ps; docs/notes/pfd-fast-measures.md), so the bisection and decision runs disagreed.
*   power_pfd_mw  refbuf + bbpd_sa supply power averaged over two reference cycles.
* Mismatch: under sign-off a sample loads the kit's *_mismatch sections (mos_tt_mismatch ...)
* with .option seed=N; the deck draws nothing itself. alter of a source keeps the sample.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
* no .temp: the corner header sets the temperature, and a later .temp line would override it (27 C is ngspice's default)
.include ../ip/refbuf.sp
.include ../ip/bbpd_sa.sp
.include ../ip/div15_tspc.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

VDD VDD 0 {vdd}
* zero-volt ammeters: the supply of each block under test
VMR VDD VDDR 0
VMP VDD VDDP 0

* --- reference: crystal oscillator's square-ish clock, ~100 ps edges through 50 ohm
VREFS RS 0 PULSE(0 {vdd} 5.4n 100p 100p 4.9n 10n)
RREF RS REFIN 50
XRB REFIN REF REFB VDDR 0 refbuf
Cw_ref REF 0 3f       $ estimated wire load: 15 um of Metal2, refbuf to detector
Cw_refb REFB 0 3f     $ estimated wire load: 15 um of Metal2, refbuf to detector
Cw_lclk REFB 0 2f     $ estimated wire load: 10 um of Metal2, REFB to the capture flip-flops
* logic clock load on REFB: the two capture flip-flops and the logic's clock tree (one buf_4)
XCT LCLK REFB VDD 0 sg13g2_buf_4
CLCLK LCLK 0 20f      $ the clock tree's own load, beyond this bench

* --- FB from the divider with all its real loads (R11): div15_tspc clocked by a 1.5 GHz CMOS
*     clock (PULSE, 25 ps edges, through a kit buffer), RSTB through a kit buffer, CNTEN low as in
*     lock, CNT into its own kit buffer. To keep a run short the divider starts in its preset
*     state (.ic on its flop outputs O1..O8, the state that RSTB low flushes to, see its header)
*     and RSTB is released after CK2's first rising edge, as the restart does: FB's first rising
*     edge comes 8 CK2 cycles later (~5.6 ns), then every 10 ns. The skew is moved by the CK2
*     source's delay (all of FB moves with it).
VCK2S CS 0 PULSE(0 {vdd} 0.1n 25p 25p 308.33p 666.67p)
XCKB CK2 CS VDD 0 sg13g2_buf_4
VRSTS RSS 0 PWL(0 0 0.43n 0 0.48n {vdd})
XRSB RSTB RSS VDD 0 sg13g2_buf_1
XDIV CK2 RSTB 0 FB CNT VDD 0 div15_tspc
XCNTB CNTO CNT VDD 0 sg13g2_buf_1
CCNTO CNTO 0 5f       $ the search counter's clock pin and wire, beyond this bench

* --- detector under test and its loads (one kit flip-flop per decision, clocked by REFB: R7)
XPD FB REF REFB LATE EARLY VDDP 0 bbpd_sa
Cw_late LATE 0 1f     $ estimated wire load: 5 um of Metal2
Cw_early EARLY 0 1f   $ estimated wire load: 5 um of Metal2
XFL QL QLN REFB LATE VDD VDD 0 sg13g2_dfrbp_1
XFE QE QEN REFB EARLY VDD VDD 0 sg13g2_dfrbp_1
.ic v(late)=0 v(early)=1.2
.ic v(xdiv.o1)=0 v(xdiv.o2)=1.2 v(xdiv.o3)=0 v(xdiv.o4)=1.2 v(xdiv.o5)=0 v(xdiv.o6)=1.2 v(xdiv.o7)=0 v(xdiv.o8)=1.2
* rshunt: the TSPC flops' dynamic nodes float in the operating point (CK2 low); 10 Gohm to
* ground gives them a DC path (leak 0.1 nA, nothing against a 333 ps hold time)
.option rshunt=1e10

.control
set num_threads=1
* state lives in the const plot (a tran's own vectors go with its plot)
op
let vop = v(vdd)
setplot const
let vdd_v = op1.vop
let vh = vdd_v*0.5
let v20 = vdd_v*0.2
let v80 = vdd_v*0.8
let tck2 = 0.1e-9
let tref = 5.4e-9
let ok = 1
let sk0 = 0
let edge = -1
let pw = 0
let lo = -16e-12
let hi = 16e-12
let mid = 0
let td = 0
let sk = 0
let sklo = 1
let skhi = 1
let nlo = 0
let nhi = 0
let off = 0
let dsum = 0
let nrun = 0
let tdec = -1
destroy op1
* ---- calibration run: path delays, REF edge, power (two whole cycles of REF and FB)
tran 1p 23n 0 5p
meas tran m_tck when v(fb)=$&vh rise=2 td=3n
meas tran m_tref when v(ref)=$&vh rise=2 td=3n
meas tran m_irb avg i(vmr) from=3n to=23n
meas tran m_ipd avg i(vmp) from=3n to=23n
let sk0 = m_tck - m_tref
let pw = vdd_v*(m_irb + m_ipd)
destroy all
* ---- move REF once so that the skew is ~0 at the nominal FB delay
let tref = tref + sk0
alter @vrefs[pulse] = [ 0 $&vdd_v $&tref 100p 100p 4.9n 10n ]
* ---- bisection on the skew at the pins, moving FB by the CK2 source delay
repeat 8
  let mid = (lo + hi)/2
  let td = tck2 + mid
  alter @vck2s[pulse] = [ 0 $&vdd_v $&td 25p 25p 308.33p 666.67p ]
  tran 1p 17.5n 0 5p
  meas tran m_lv find v(late) at=17.5n
  meas tran m_ev find v(early) at=17.5n
  meas tran m_tck when v(fb)=$&vh rise=2 td=3n
  meas tran m_tref when v(ref)=$&vh rise=2 td=3n
  let sk = m_tck - m_tref
  let dsum = dsum + (sk - mid)
  let nrun = nrun + 1
  if (m_lv > vh) & (m_ev < vh)
    let hi = mid
    let skhi = sk
    let nhi = nhi + 1
  else
    if (m_lv < vh) & (m_ev > vh)
      let lo = mid
      let sklo = sk
      let nlo = nlo + 1
    else
      let ok = 0
    end
  end
  destroy all
end
if (nlo = 0) | (nhi = 0)
  let ok = 0
end
* the pins' skew is the source delay plus a fixed path delay; that delay is the mean of the
* eight runs' measured (skew - mid), which averages out the interpolation of the edges between time points
let off = (lo + hi)/2 + dsum/nrun
* ---- decision time at 5 ps beyond the flip point, from the EARLY state (first FB edge)
let td = tck2 + (hi + lo)/2 + 5e-12
alter @vck2s[pulse] = [ 0 $&vdd_v $&td 25p 25p 308.33p 666.67p ]
tran 1p 7n 0 5p
meas tran m_tdec trig v(fb) val=$&vh rise=1 td=3n targ v(late) val=$&vh rise=1 td=3n
meas tran m_er1 when v(ref)=$&v20 rise=1 td=3n
meas tran m_er2 when v(ref)=$&v80 rise=1 td=3n
meas tran m_ef1 when v(refb)=$&v80 fall=1 td=3n
meas tran m_ef2 when v(refb)=$&v20 fall=1 td=3n
let tdec = m_tdec
let edge = m_er2 - m_er1
if (m_ef2 - m_ef1) > edge
  let edge = m_ef2 - m_ef1
end
if (edge <= 0) | (m_ef2 <= m_ef1)
  let ok = 0
end
if tdec <= 0
  let ok = 0
end
if ok = 1
  let offset_ps = off*1e12
  let decision_ps = tdec*1e12
  let edge_ref_ps = edge*1e12
  let power_pfd_mw = pw*1e3
  let bisect_step_ps = (hi - lo)*1e12
  echo "offset_ps = $&offset_ps"
  echo "decision_ps = $&decision_ps"
  echo "edge_ref_ps = $&edge_ref_ps"
  echo "power_pfd_mw = $&power_pfd_mw"
  echo "bisect_step_ps = $&bisect_step_ps"
  let skew_spread_ps = (skhi - sklo)*1e12
  echo "skew_spread_ps = $&skew_spread_ps"
end
.endc
.end
