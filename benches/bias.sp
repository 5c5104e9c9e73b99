bias bench: bias_mirror with a 20 uA reference, loaded by the DCO tail (m=125 unit)
* Figures: filter_hz (meas: -3 dB corner of V(vbn) from the IREF current, the tail on VBN), vbn_v,
* tail_ma_vd0p3 / tail_ma_vd0p6 (m=125 unit, drain at 0.3 / 0.6 V), pbias_mw (20 uA x VDD).
* The kit through $PDK_ROOT alone (ngspice expands it and stops when it is unset): the .lib lines are tt defaults for a run by hand, which signoff and tools/ngrun replace with the corner's models.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
* no .temp: the corner header sets the temperature, and a later .temp line would override it (27 C is ngspice's default)
.include ../ip/bias_mirror.sp

VDD VDD 0 {vdd}
* outside world: the 20 uA reference current from VDD into IREF (ac 1 for the filter response)
IREF VDD iref DC 20u AC 1
XB iref vbn VDD 0 bias_mirror
* load: the dco_core tail, 125 bias units, drain held by VTD (0.3 V, then 0.6 V)
XMT td vbn 0 0 sg13_lv_nmos w=16u l=4u ng=4 m=125 as=4.24p ad=3.04p ps=26.12u pd=17.52u
VTD td 0 0.3

.control
set num_threads=1
op
let vb = v(vbn)
let ta = -i(VTD) * 1000
let pw = v(VDD) * 20u * 1000
alter VTD dc = 0.6
op
let tb = -i(VTD) * 1000
* VBN's answer to the IREF current with the tail on VBN; filter_hz is its -3 dB corner (the
* filter is the diode's 1/gm and R against the mirrored gates, ip/bias_mirror.sp)
ac dec 20 1k 100meg
let vb0 = abs(v(vbn)[0])
let h = db(abs(v(vbn))/vb0)
let filter_hz = -1
meas ac filter_hz when h=-3
* print the op figures only when all three analyses ran and the corner was found
if filter_hz > 0
  let vb = op1.vb
  let ta = op1.ta
  let tb = op2.tb
  let pw = op1.pw
  echo "vbn_v = $&vb"
  echo "tail_ma_vd0p3 = $&ta"
  echo "tail_ma_vd0p6 = $&tb"
  echo "pbias_mw = $&pw"
end
.endc
.end
