buf: outbuf duty, power, edges and EN-dependent tank load (kurrin-coil)
* Figures (schematic): duty1_pct duty2_pct duty4_pct power_buf_mw edge1_ps cin_tp_ff cin_step_af
* Results: README, "Results"; docs/notes/outbuf-first-cut.md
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
.include ../ip/div2_cml.sp
.include ../ip/levels/dco.sp
.include ../ip/outbuf.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap

VDD VDD 0 {vdd}
* outbuf's own supply through an ammeter, so power_buf_mw is the buffer alone
VIB VDD VDDB 0

* SOURCE: the DCO level (ip/levels/dco.sp) at mid codes, CB = 64, FT = 16, on bias_mirror
* (20 uA from its own supply VDDD), its tank also loaded by div2_cml as in the loop. The
* ammeters VITP/VITN measure the current into outbuf.
VDDD VDDD 0 {vdd}
IREF VDDD IREF 20u
XBM IREF VBN VDDD 0 bias_mirror
VCBH cbhs 0 {vdd}
VCBL cbls 0 0
XDBH CBH cbhs VDDD 0 sg13g2_buf_2
XDBL CBL cbls VDDD 0 sg13g2_buf_1
* CB0..CB5 = 0, CB6 = 1 (64); FT0..FT15 = 1, FT16..FT31 = 0 (16)
XDCO TPD TND VBN CBL CBL CBL CBL CBL CBL CBH
+ CBH CBH CBH CBH CBH CBH CBH CBH CBH CBH CBH CBH CBH CBH CBH CBH
+ CBL CBL CBL CBL CBL CBL CBL CBL CBL CBL CBL CBL CBL CBL CBL CBL VDDD 0 dco
XDV TPD TND VBN CK2 VDDD 0 div2_cml
CLCK2 CK2 0 5f   $ div15_tspc's first clock gates, estimated (the divider is not simulated here)
VITP TPD TP 0
VITN TND TN 0
.ic v(TPD)=0.72 v(TND)=0.66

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
* /2, 12 of /4 (fits down to 2.4 GHz) ----
tran 6.667p 28n 0 6.667p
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
* rising differential crossing after 10 ns: C = Im(I1/V1)/w with the phasors from the
* cos/sin integrals of v(TP), i(VITP) (and TN); w from the measured period
let vdif = v(tp) - v(tn)
let fa = -1
let fb = -1
meas tran fa when vdif=0 rise=1 td=10n
meas tran fb when vdif=0 rise=11 td=10n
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
tran 6.667p 15n 0 6.667p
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
  echo "info: f1 (GHz) $&f1 (the DCO's own frequency at mid codes), C_TP EN1/EN0 (fF) $&ctp1 $&ctp0, C_TN EN1/EN0 $&ctn1 $&ctn0"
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
