buf: outbuf duty, power, edges and EN-dependent tank load, on a source of the tank's swing (kurrin-coil)
* Figures (schematic): duty1_pct duty2_pct duty4_pct power_buf_mw edge1_ps cin_tp_ff cin_step_af
* Results: README, "Results"; the note "outbuf: first cut (transistor schematic) and its bench",
* section "Figures with the tank as a source".
* The kit through $PDK_ROOT alone (ngspice expands it and stops when it is unset): the .lib lines are tt defaults for a run by hand, which signoff and tools/ngrun replace with the corner's models; signoff also supplies the kit cells in place of the .include.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
* no .temp: the corner header sets the temperature, and a later .temp line would override it (27 C is ngspice's default)
.include ../ip/outbuf.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

VDD VDD 0 {vdd}
* outbuf's own supply through an ammeter, so power_buf_mw is the buffer alone
VIB VDD VDDB 0

* SOURCE: the DCO's tank at the locked 3.0 GHz, not the DCO level itself (its banks and core were
* most of this bench's time). Each side is a sine of half the tank's differential peak swing
* around the tank's common mode, in antiphase; the sine's edge rate is the swing's at 3.0 GHz
* (the DCO's own waveform, flatter at its peaks, crosses zero 11 to 21 % faster: the note above
* says what that moves).
* Per corner, chosen from the supply that the corner's header sets (tt 1.2 V, slow 1.14 V, fast
* 1.26 V), checked against its temperature in .control; any other corner prints no figure:
*   tswing  the dco bench's swing_v at CB 64 FT 16 (README, "Results": 0.98 / 0.96 / 0.96 V),
*           the figure the pfd bench's tank also takes
*   tcm     the model bench's measured tank common mode (its PRESET: 0.742 / 0.685 / 0.810 V);
*           the dco bench prints none. outbuf is AC-coupled, so it sets only the couplers' charge
* The DCO level in the former deck (CB 64 FT 16) had 0.984 / 0.971 / 0.966 V and 0.747 / 0.684 /
* 0.823 V at its tank nodes (a copy of that deck writing them out, run with tools/ngrun; schematic).
.param tcorner = {abs(vdd-1.2) < 1m ? 1 : abs(vdd-1.14) < 1m ? 2 : abs(vdd-1.26) < 1m ? 3 : 0}
.param tswing = {tcorner == 2 ? 0.96 : tcorner == 3 ? 0.96 : 0.98}
.param tcm = {tcorner == 2 ? 0.685 : tcorner == 3 ? 0.810 : 0.742}
.param ttemp = {tcorner == 1 ? 27 : tcorner == 2 ? 125 : tcorner == 3 ? -40 : 1000}
.param ftank = 3.0e9
* the source's impedance, a side: half the tank's differential parallel resistance at resonance,
* R_p = Q w L = 10.98 x 2 pi 3.0 GHz x 2.034 nH = 421 ohm (ip/coil.sp's Q and Leff at 3.0 GHz:
* the coil's own loss, which sets the tank's Q; the banks' loss, coarse unit Q 32 to 92, would
* lower it a little and was not added). Against outbuf's ~6 fF a side (8.8 kohm at 3 GHz) it
* drops 2.4 % of the swing in quadrature: a 1.4 degree phase, 0.03 % of amplitude.
* Its in-phase part, outbuf's input conductance (32 uS a side at tt, 27 / 39 uS at slow / fast:
* this bench's phasors), drops 0.7 %: swing_v was measured with outbuf on the tank, so the
* source's open-circuit swing, tvoc, is that much larger and outbuf's inputs see the tank's swing
.param rside = 210
.param tvoc = {tswing*(1 + rside*32u)}
RTP TPS TPR {rside}
RTN TNS TNR {rside}
VTPS TPS 0 SIN({tcm} {tvoc/2} {ftank} 0 0 0)
VTNS TNS 0 SIN({tcm} {-tvoc/2} {ftank} 0 0 0)
* ammeters: the current into outbuf
VITP TPR TP 0
VITN TNR TN 0
* the corner's check: its temperature (temper) against the one its supply names
BTK TK 0 V=temper
VTK TKREF 0 {ttemp}

* EN through a kit buffer (real source impedance and edges); ENS is set per run by alter
VENS ENS 0 {vdd}
XENB EN ENS VDD 0 sg13g2_buf_1

XDUT TP TN EN CLK1 CLK2 CLK4 VDDB 0 outbuf
* operating point hint: every stage sits at its switching threshold at DC (AC-coupled,
* self-biased input), so the duty-balance latch is given a side to start from
.nodeset v(xdut.a2)=1.2 v(xdut.b2)=0

* loads per output: 100 fF + one sg13g2_buf_8 driving its own 100 fF
C1 CLK1 0 100f
C2 CLK2 0 100f
C4 CLK4 0 100f
XL1 L1 CLK1 VDD 0 sg13g2_buf_8
XL2 L2 CLK2 VDD 0 sg13g2_buf_8
XL4 L4 CLK4 VDD 0 sg13g2_buf_8
CL1 L1 0 100f
CL2 L2 0 100f
CL4 L4 0 100f

.control
set num_threads=1
set ok = 1
* ---- run 1: EN = 1, 50 steps a 3 GHz cycle; settle 4 ns, then 40 cycles of /1, 20 of
* /2, 12 of /4 (the 13th /4 rising edge by 21.4 ns) ----
tran 6.667p 22n 0 6.667p
* the corner's check (see SOURCE)
let tkv = v(tk)[0]
let tkr = v(tkref)[0]
if abs(tkv - tkr) > 0.5
  echo "ERROR: the corner's supply and temperature name none of tt, slow, fast: no tank values"
  set ok = 0
end
let vh = 0.5*v(vdd)[0]
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
* duty of each output from crossings: the mean high time over ncyc full cycles, each
* cycle from its rising edge to the next, starting at the first rising edge after 4 ns
foreach out clk1 clk2 clk4
  if $out eq 'clk1'
    let ncyc = 40
  end
  if $out eq 'clk2'
    let ncyc = 20
  end
  if $out eq 'clk4'
    let ncyc = 12
  end
  let sumhi = 0
  let k = 1
  let bad = 0
  let trprev = 0
  let trfirst = -1
  while k <= ncyc
    let trk = -1
    let tfk = -1
    meas tran trk when v($out)=$&vh rise=$&k td=4n
    if trk <= trprev
      let bad = 1
      let trk = trprev + 1p
    end
    meas tran tfk when v($out)=$&vh fall=1 td=$&trk
    if tfk <= trk
      let bad = 1
      let tfk = trk
    end
    if k = 1
      let trfirst = trk
    end
    let sumhi = sumhi + tfk - trk
    let trprev = trk
    let k = k + 1
  end
  let trend = -1
  meas tran trend when v($out)=$&vh rise=$&k td=4n
  if trend <= trprev
    let bad = 1
  end
  if bad > 0
    echo "ERROR: duty measurement failed on $out"
    set ok = 0
  else
    let duty_{$out} = 100*sumhi/(trend - trfirst)
    let per_{$out} = (trend - trfirst)/ncyc
  end
end
* 20-80% edges at CLK1, 10 rising and 10 falling edges after 4 ns (the slower is printed);
* rising edges counted from a falling 50% crossing and falling ones from a rising one,
* so no edge is cut by the window's start
let srise = 0
let sfall = 0
let bad = 0
let tef = -1
let ter = -1
meas tran tef when v(clk1)=$&vh fall=1 td=4n
meas tran ter when v(clk1)=$&vh rise=1 td=4n
if tef < 4n
  let bad = 1
end
if ter < 4n
  let bad = 1
end
let k = 1
while k <= 10
  let a = -1
  let b = -1
  meas tran a when v(clk1)=$&v20 rise=$&k td=$&tef
  meas tran b when v(clk1)=$&v80 rise=$&k td=$&tef
  if b <= a
    let bad = 1
  end
  let srise = srise + b - a
  let a = -1
  let b = -1
  meas tran a when v(clk1)=$&v80 fall=$&k td=$&ter
  meas tran b when v(clk1)=$&v20 fall=$&k td=$&ter
  if b <= a
    let bad = 1
  end
  let sfall = sfall + b - a
  let k = k + 1
end
if bad > 0
  echo "ERROR: edge measurement failed"
  set ok = 0
end
* power over 10 cycles of /4 (40 of /1), from the first CLK4 rising edge after 4 ns
let pwr = 0
if $ok = 1
  let p0 = -1
  let p1 = -1
  meas tran p0 when v(clk4)=$&vh rise=1 td=4n
  meas tran p1 when v(clk4)=$&vh rise=11 td=4n
  if p1 > p0
    if p0 > 0
      let ibv = i(vib)
      meas tran iavg avg ibv from=$&p0 to=$&p1
      let pwr = 1000*iavg*v(vdd)[0]
    end
  end
  if pwr <= 0
    echo "ERROR: power measurement failed"
    set ok = 0
  end
end
* fundamental input admittance at TP/TN over 10 periods of the source, from its first
* rising differential crossing after 4 ns: C = Im(I1/V1)/w with the phasors from the
* cos/sin integrals of v(TP), i(VITP) (and TN); w from the measured period
let vdif = v(tp) - v(tn)
let fa = -1
let fb = -1
meas tran fa when vdif=0 rise=1 td=4n
meas tran fb when vdif=0 rise=11 td=4n
if fb <= fa
  echo "ERROR: source period measurement failed"
  set ok = 0
  let fb = fa + 3.3333333n
end
set s_fa = "$&fa"
set s_fb = "$&fb"
let w0 = 2*pi*10/(fb - fa)
let cw = cos(w0*(time - fa))
let sw = sin(w0*(time - fa))
let vtpc = v(tp)*cw
let vtps = v(tp)*sw
let itpc = i(vitp)*cw
let itps = i(vitp)*sw
let vtnc = v(tn)*cw
let vtns = v(tn)*sw
let itnc = i(vitn)*cw
let itns = i(vitn)*sw
meas tran avc integ vtpc from=$&fa to=$&fb
meas tran avs integ vtps from=$&fa to=$&fb
meas tran aic integ itpc from=$&fa to=$&fb
meas tran ais integ itps from=$&fa to=$&fb
meas tran bvc integ vtnc from=$&fa to=$&fb
meas tran bvs integ vtns from=$&fa to=$&fb
meas tran bic integ itnc from=$&fa to=$&fb
meas tran bis integ itns from=$&fa to=$&fb
* phasor x = xc - j xs; Y = I/V; C = Im(Y)/w
let ctp1 = (avc*(-ais) - (-avs)*aic)/(avc*avc + avs*avs)/w0
let ctn1 = (bvc*(-bis) - (-bvs)*bic)/(bvc*bvc + bvs*bvs)/w0
set s_ctp1 = "$&ctp1"
set s_ctn1 = "$&ctn1"
* the drive as outbuf's inputs see it, over the same window (info)
let vcm = (v(tp) + v(tn))/2
meas tran tcmv avg vcm from=$&fa to=$&fb
meas tran vdmax max vdif from=$&fa to=$&fb
meas tran vdmin min vdif from=$&fa to=$&fb
let tsw = (vdmax - vdmin)/2
set s_tsw = "$&tsw"
set s_tcmv = "$&tcmv"
if $ok = 1
  let d1 = duty_clk1
  let d2 = duty_clk2
  let d4 = duty_clk4
  let e1 = 1e12*srise/10
  let e2 = 1e12*sfall/10
  let f1 = 1e-9/per_clk1
  set s_d1 = "$&d1"
  set s_d2 = "$&d2"
  set s_d4 = "$&d4"
  set s_e1 = "$&e1"
  set s_e2 = "$&e2"
  set s_f1 = "$&f1"
  set s_pw = "$&pwr"
end

* ---- run 2: EN = 0, same time steps, for the tank-load step ----
alter VENS dc=0
tran 6.667p 8n 0 6.667p
* the same window (the EN = 1 run's 10 source periods): the source does not depend on EN
let fa = $s_fa
let fb = $s_fb
let w0 = 2*pi*10/(fb - fa)
let cw = cos(w0*(time - fa))
let sw = sin(w0*(time - fa))
let vtpc = v(tp)*cw
let vtps = v(tp)*sw
let itpc = i(vitp)*cw
let itps = i(vitp)*sw
let vtnc = v(tn)*cw
let vtns = v(tn)*sw
let itnc = i(vitn)*cw
let itns = i(vitn)*sw
meas tran avc integ vtpc from=$&fa to=$&fb
meas tran avs integ vtps from=$&fa to=$&fb
meas tran aic integ itpc from=$&fa to=$&fb
meas tran ais integ itps from=$&fa to=$&fb
meas tran bvc integ vtnc from=$&fa to=$&fb
meas tran bvs integ vtns from=$&fa to=$&fb
meas tran bic integ itnc from=$&fa to=$&fb
meas tran bis integ itns from=$&fa to=$&fb
let ctp0 = (avc*(-ais) - (-avs)*aic)/(avc*avc + avs*avs)/w0
let ctn0 = (bvc*(-bis) - (-bvs)*bic)/(bvc*bvc + bvs*bvs)/w0
* with EN = 0 every output must stay low
let clk1max = vecmax(v(clk1))
let clk2max = vecmax(v(clk2))
let clk4max = vecmax(v(clk4))
echo "info: EN=0 output maxima (V) $&clk1max $&clk2max $&clk4max"

if $ok = 1
  let ctp1 = $s_ctp1
  let ctn1 = $s_ctn1
  let d1 = $s_d1
  let d2 = $s_d2
  let d4 = $s_d4
  let e1 = $s_e1
  let e2 = $s_e2
  let f1 = $s_f1
  let tsw = $s_tsw
  let tcmv = $s_tcmv
  let pw = $s_pw
  let edge = e1
  if e2 > e1
    let edge = e2
  end
  let cin = 1e15*ctp1
  let dtp = 1e18*abs(ctp1 - ctp0)
  let dtn = 1e18*abs(ctn1 - ctn0)
  let cstep = dtp
  if dtn > dtp
    let cstep = dtn
  end
  echo "info: f1 (GHz) $&f1 (CLK1, the source's frequency), swing at TP-TN (V, differential peak) $&tsw, common mode (V) $&tcmv, C_TP EN1/EN0 (fF) $&ctp1 $&ctp0, C_TN EN1/EN0 $&ctn1 $&ctn0"
  echo "duty1_pct = $&d1"
  echo "duty2_pct = $&d2"
  echo "duty4_pct = $&d4"
  echo "power_buf_mw = $&pw"
  echo "edge1_ps = $&edge"
  echo "cin_tp_ff = $&cin"
  echo "cin_step_af = $&cstep"
end
.endc
.end
