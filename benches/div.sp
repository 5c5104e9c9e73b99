div bench: div2_cml + div15_tspc from a differential 3.0 GHz source with source impedance
* Stimulus: two sine sources in antiphase, 0.5 V peak each (1.0 V differential peak) around
* 0.6 V (DCO common mode ~VDD/2), each through 200 ohm (~ the tank's 415 ohm differential
* parallel resistance, Q = 11, 2 nH at 3 GHz, split in two halves).
* Bias: ip/bias_mirror.sp fed an ideal 20 uA from VDD (the outside world's reference).
* Loads as in the loop: FB clocks ip/bbpd_sa.sp, whose D/DB get a 100 MHz reference pair through
* two sg13g2_inv_2 (REF stand-in, not refbuf) and whose LATE/EARLY each drive one sg13g2_inv_1
* (STAND-IN for the capture flops' D pins); CNT into sg13g2_buf_1; CK2 also clocks a kit
* sg13g2_dfrbp_1 that retimes RSTB to CK2, as the restart logic (not built yet) is to.
* RSTB: the retiming flop's D rises at 8 ns, so RSTB rises tcq after a CK2 rising edge
* (edge #0). first_fb_ck2 counts CK2 rising edges after RSTB's rise up to FB's first rise.
* CNTEN high until 50 ns (search), low after (lock): cnt_static checks CNT holds still.
* Figures: ck2_ok fb_ok fb_edge_ps first_fb_ck2 power_div2_mw power_div15_mw cin_ff ck2_duty_pct
* fb_delay_ps cnt_ok cnt_static power_div15_lock_mw (3.0 GHz); fmin_ok fmax_ok (2.6, 3.6 GHz).
* The kit through $PDK_ROOT alone (ngspice expands it and stops when it is unset): the .lib lines are tt defaults for a run by hand, which signoff and tools/ngrun replace with the corner's models; signoff also supplies the kit cells in place of the .include.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
* no .temp: the corner header sets the temperature, and a later .temp line would override it (27 C is ngspice's default)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/div2_cml.sp
.include ../ip/div15_tspc.sp
.include ../ip/bias_mirror.sp
.include ../ip/bbpd_sa.sp
VDD VDD 0 {vdd}
* supply current probes per block
VM2  VDD VD2  0
VM15 VDD VD15 0
* differential source, 3.0 GHz (altered to 2.6 and 3.6 GHz below)
VSP sp 0 SIN(0.6 0.5 3.0e9 0 0 0)
VSN sn 0 SIN(0.6 0.5 3.0e9 0 0 180)
RSP sp tpx 200
RSN sn TN  200
VMTP tpx TP 0
* bias
IREF VDD iref 20u
XBM iref VBN VDD 0 bias_mirror
X2  TP TN VBN CK2 VD2 0 div2_cml
X15 CK2 RSTB CNTEN FB CNT VD15 0 div15_tspc
* RSTB retimed to CK2 by a kit flop
VDR dr 0 PWL(0 0 8n 0 8.03n {vdd})
XRF RSTB rstb_n CK2 dr VDD VDD 0 sg13g2_dfrbp_1
VEN CNTEN 0 PWL(0 {vdd} 50n {vdd} 50.03n 0)
* loads: FB -> bbpd_sa clock; its D/DB from a 100 MHz pair, LATE/EARLY into sg13g2_inv_1 stand-ins
VREF refs 0 PULSE(0 {vdd} 2.3n 30p 30p 4.97n 10n)
XRI1 DB refs VDD 0 sg13g2_inv_2
XRI2 D  DB   VDD 0 sg13g2_inv_2
XPD FB D DB late early VDD 0 bbpd_sa
XLL latel late  VDD 0 sg13g2_inv_1
XLE earlyl early VDD 0 sg13g2_inv_1
XLC  cntb CNT VDD 0 sg13g2_buf_1
* rshunt: a 1 TOhm path from every node to ground, the operating point's convergence aid at ss,
* -40 C, where gmin and source stepping fail (docs/notes/crossings-div-op-ss-cold.md); the tt
* figures are the same with it
.option method=trap rshunt=1e12
.control
set num_threads=1
let okrun = 1
* ---------- main run at 3.0 GHz ----------
let fin = 3.0e9
tran 6.6p 60n 0 6.6p
let tper = 1/fin
let vddv = mean(v(vdd))
foreach nm trst tfb tfb5 tc1 tc61 tcf tr20 tr80 ck2max ck2min fbmax fbmin tn1 tn21 cmax cmin i2 i15 i15l tcfb
  let $nm = -1
end
meas tran trst when v(rstb)=0.6 rise=1 > /dev/null
meas tran tfb  when v(fb)=0.6 rise=1 td=$&trst > /dev/null
meas tran tfb5 when v(fb)=0.6 rise=5 td=$&trst > /dev/null
meas tran tr20 when v(fb)=0.24 rise=2 td=$&trst > /dev/null
meas tran tr80 when v(fb)=0.96 rise=2 td=$&trst > /dev/null
meas tran tc1  when v(ck2)=0.6 rise=1 td=10n > /dev/null
meas tran tc61 when v(ck2)=0.6 rise=61 td=10n > /dev/null
meas tran tcf  when v(ck2)=0.6 fall=1 td=$&tc1 > /dev/null
meas tran ck2max max v(ck2) from=10n to=48n > /dev/null
meas tran ck2min min v(ck2) from=10n to=48n > /dev/null
meas tran fbmax max v(fb) from=20n to=48n > /dev/null
meas tran fbmin min v(fb) from=20n to=48n > /dev/null
meas tran tn1  when v(cnt)=0.6 rise=1 td=20n > /dev/null
meas tran tn21 when v(cnt)=0.6 rise=21 td=20n > /dev/null
meas tran cmax max v(cnt) from=52n to=60n > /dev/null
meas tran cmin min v(cnt) from=52n to=60n > /dev/null
meas tran i2   avg i(VM2)  from=20n to=48n > /dev/null
meas tran i15  avg i(VM15) from=20n to=48n > /dev/null
meas tran i15l avg i(VM15) from=52n to=60n > /dev/null
* CK2 rising edge just before FB's first rise (the edge that launches FB)
let nfirst = 0
let k = 1
while k le 40
  let tk = -1
  meas tran tk when v(ck2)=0.6 rise=$&k td=$&trst > /dev/null
  if tk gt 0
    if tk lt tfb
      let nfirst = k
      let tcfb = tk
    end
  end
  let k = k + 1
end
* input capacitance on TP: projection of the pin current on dv/dt over 20-48 ns
linearize v(tp) vmtp#branch
let win = (time gt 20n) & (time lt 48n)
let dvt = deriv(v(tp))
let cin = mean(win*vmtp#branch*dvt)/mean(win*dvt*dvt)
setplot tran1
if (trst lt 0) | (tfb lt 0) | (tfb5 lt 0) | (tr20 lt 0) | (tr80 lt 0) | (tc1 lt 0) | (tc61 lt 0) | (tcf lt 0) | (tn1 lt 0) | (tn21 lt 0) | (i2 = -1) | (i15 = -1) | (i15l = -1) | (tcfb lt 0)
  let okrun = 0
end
if okrun gt 0
  let ck2_ok = (abs(tc61 - tc1 - 120*tper) lt 0.5*tper) & (ck2max gt 0.9*vddv) & (ck2min lt 0.1*vddv)
  let fb_ok = (abs(tfb5 - tfb - 120*tper) lt 0.5*tper) & (fbmax gt 0.9*vddv) & (fbmin lt 0.1*vddv)
  let cnt_ok = abs(tn21 - tn1 - 80*tper) lt 0.5*tper
  let cnt_static = (cmax - cmin) lt 0.1*vddv
  let fb_edge_ps = (tr80 - tr20)*1e12
  let first_fb_ck2 = nfirst
  let fb_delay_ps = (tfb - tcfb)*1e12
  let ck2_duty_pct = 100*(tcf - tc1)/(2*tper)
  let power_div2_mw = i2*vddv*1e3
  let power_div15_mw = i15*vddv*1e3
  let power_div15_lock_mw = i15l*vddv*1e3
  let cin_ff = tran2.cin*1e15
  print ck2_ok fb_ok fb_edge_ps first_fb_ck2 fb_delay_ps ck2_duty_pct power_div2_mw power_div15_mw power_div15_lock_mw cnt_ok cnt_static cin_ff
end
* ---------- fmin / fmax ----------
foreach fj 2.6e9 3.6e9
  alter @vsp[sin] = [ 0.6 0.5 $fj 0 0 0 ]
  alter @vsn[sin] = [ 0.6 0.5 $fj 0 0 180 ]
  let tstp = 1/(50*$fj)
  tran $&tstp 40n 0 $&tstp
  let tp2 = 1/$fj
  let vddv = mean(v(vdd))
  foreach nm trst tfb tfb3 tc1 tc31 ck2max ck2min
    let $nm = -1
  end
  meas tran trst when v(rstb)=0.6 rise=1 > /dev/null
  meas tran tfb  when v(fb)=0.6 rise=1 td=$&trst > /dev/null
  meas tran tfb3 when v(fb)=0.6 rise=3 td=$&trst > /dev/null
  meas tran tc1  when v(ck2)=0.6 rise=1 td=10n > /dev/null
  meas tran tc31 when v(ck2)=0.6 rise=31 td=10n > /dev/null
  meas tran ck2max max v(ck2) from=10n to=33n > /dev/null
  meas tran ck2min min v(ck2) from=10n to=33n > /dev/null
  if (trst gt 0) & (tfb gt 0) & (tfb3 gt 0) & (tc1 gt 0) & (tc31 gt 0)
    let fok = (abs(tc31 - tc1 - 60*tp2) lt 0.5*tp2) & (abs(tfb3 - tfb - 60*tp2) lt 0.5*tp2) & (ck2max gt 0.9*vddv) & (ck2min lt 0.1*vddv)
    if $fj lt 3e9
      let fmin_ok = fok
      print fmin_ok
    else
      let fmax_ok = fok
      print fmax_ok
    end
  end
end
.endc
.end
