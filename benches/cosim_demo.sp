cosim_demo: pll_lf in d_cosim between kit capture flops and kit bank drivers
* Harness check for the loop benches (schematic): a 100 MHz REFB through a kit buffer clocks
* two kit sg13g2_dfrbp_1 capture flops fed by a LATE/EARLY pattern; their Q go through
* adc_bridge into the RTL (d_cosim, Verilator); FT[31:0] and CB[6:0] come back through
* dac_bridge into 39 kit sg13g2_buf_1 bank drivers, each loaded with 5 fF.
* Pattern (REF rises at 10 ns k, REFB at 5 ns + 10 ns k): manual start (rst_n low) over the
* REFB edges at 5 and 15 ns with int_preset 16.0 codes, cb_preset 64, acquisition gear; LATE
* from 20.8 ns (a decision ~0.8 ns after REF's rise) to 180.8 ns, then EARLY to the end.
* Latency 1.5 reference cycles: the decision at 20.8 ns is captured at 25 ns and moves the
* code at 35 ns. Figures: ft_count_start (before the first LATE code), ft_count_mid (end of
* the LATE run), ft_count_end, cb_end, dir_ok = 1 when the code went down over the LATE run
* and up over the EARLY run, latency_ref_cycles from REF's rise at 20 ns to the first move of
* the drivers' outputs (1.5 cycles plus the drivers' delay). The filter's arithmetic gives
* 16, 13, 18 and 64; results: rtl/README.md.
* The .so path: signoff replaces $ROOT by the project's root; by hand run it through
* tools/ngrun (rtl/README.md). Build it first: make cosim.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
* no .temp: the corner header sets the temperature, and a later .temp line would override it (27 C is ngspice's default)
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cosim/pll_lf_dcosim.sp
.model pll_lf_cosim d_cosim simulation="$ROOT/build/cosim/pll_lf_cosim.so" delay=10p
.option method=trap

VDD VDD 0 {vdd}

* REFB: 100 MHz, 25 ps edges, through a kit buffer (it drives two flops and the bridge).
VREFB refb_src 0 PULSE(0 {vdd} 5n 25p 25p 4.975n 10n)
XBREFB refb refb_src VDD 0 sg13g2_buf_4

* LATE/EARLY from the detector's latch: sources with 30 ps edges through kit buffers.
VLATE late_src 0 PWL(0 0 20.8n 0 20.83n {vdd} 180.8n {vdd} 180.83n 0)
VEARLY early_src 0 PWL(0 0 180.8n 0 180.83n {vdd})
XBLATE late late_src VDD 0 sg13g2_buf_1
XBEARLY early early_src VDD 0 sg13g2_buf_1

* Capture flops on REFB, one a decision (R7); reset unused (tied high).
XFLATE late_q late_qn refb late VDD VDD 0 sg13g2_dfrbp_1
XFEARLY early_q early_qn refb early VDD VDD 0 sg13g2_dfrbp_1
Cw_late_q late_q 0 1f $ estimated logic input load
Cw_early_q early_q 0 1f $ estimated logic input load

* Manual start: rst_n low over the REFB edges at 5 and 15 ns, released at 22 ns.
VRST rst_n 0 PWL(0 0 22n 0 22.03n {vdd})

* The loop filter: presets 16.0 fine codes (16 * 65536), band 64, acquisition gear.
XLF refb rst_n late_q early_q dft0 dft1 dft2 dft3 dft4 dft5 dft6 dft7 dft8 dft9 dft10 dft11
+ dft12 dft13 dft14 dft15 dft16 dft17 dft18 dft19 dft20 dft21 dft22 dft23 dft24 dft25 dft26
+ dft27 dft28 dft29 dft30 dft31 dcb0 dcb1 dcb2 dcb3 dcb4 dcb5 dcb6 pll_lf_dcosim
+ int_preset=1048576 cb_preset=64 gear=0

* Bank drivers: one kit buffer a code bit, 5 fF of bank input each.
XDft0 ft0 dft0 VDD 0 sg13g2_buf_1
XDft1 ft1 dft1 VDD 0 sg13g2_buf_1
XDft2 ft2 dft2 VDD 0 sg13g2_buf_1
XDft3 ft3 dft3 VDD 0 sg13g2_buf_1
XDft4 ft4 dft4 VDD 0 sg13g2_buf_1
XDft5 ft5 dft5 VDD 0 sg13g2_buf_1
XDft6 ft6 dft6 VDD 0 sg13g2_buf_1
XDft7 ft7 dft7 VDD 0 sg13g2_buf_1
XDft8 ft8 dft8 VDD 0 sg13g2_buf_1
XDft9 ft9 dft9 VDD 0 sg13g2_buf_1
XDft10 ft10 dft10 VDD 0 sg13g2_buf_1
XDft11 ft11 dft11 VDD 0 sg13g2_buf_1
XDft12 ft12 dft12 VDD 0 sg13g2_buf_1
XDft13 ft13 dft13 VDD 0 sg13g2_buf_1
XDft14 ft14 dft14 VDD 0 sg13g2_buf_1
XDft15 ft15 dft15 VDD 0 sg13g2_buf_1
XDft16 ft16 dft16 VDD 0 sg13g2_buf_1
XDft17 ft17 dft17 VDD 0 sg13g2_buf_1
XDft18 ft18 dft18 VDD 0 sg13g2_buf_1
XDft19 ft19 dft19 VDD 0 sg13g2_buf_1
XDft20 ft20 dft20 VDD 0 sg13g2_buf_1
XDft21 ft21 dft21 VDD 0 sg13g2_buf_1
XDft22 ft22 dft22 VDD 0 sg13g2_buf_1
XDft23 ft23 dft23 VDD 0 sg13g2_buf_1
XDft24 ft24 dft24 VDD 0 sg13g2_buf_1
XDft25 ft25 dft25 VDD 0 sg13g2_buf_1
XDft26 ft26 dft26 VDD 0 sg13g2_buf_1
XDft27 ft27 dft27 VDD 0 sg13g2_buf_1
XDft28 ft28 dft28 VDD 0 sg13g2_buf_1
XDft29 ft29 dft29 VDD 0 sg13g2_buf_1
XDft30 ft30 dft30 VDD 0 sg13g2_buf_1
XDft31 ft31 dft31 VDD 0 sg13g2_buf_1
XDcb0 cb0 dcb0 VDD 0 sg13g2_buf_1
XDcb1 cb1 dcb1 VDD 0 sg13g2_buf_1
XDcb2 cb2 dcb2 VDD 0 sg13g2_buf_1
XDcb3 cb3 dcb3 VDD 0 sg13g2_buf_1
XDcb4 cb4 dcb4 VDD 0 sg13g2_buf_1
XDcb5 cb5 dcb5 VDD 0 sg13g2_buf_1
XDcb6 cb6 dcb6 VDD 0 sg13g2_buf_1
Cl_ft0 ft0 0 5f
Cl_ft1 ft1 0 5f
Cl_ft2 ft2 0 5f
Cl_ft3 ft3 0 5f
Cl_ft4 ft4 0 5f
Cl_ft5 ft5 0 5f
Cl_ft6 ft6 0 5f
Cl_ft7 ft7 0 5f
Cl_ft8 ft8 0 5f
Cl_ft9 ft9 0 5f
Cl_ft10 ft10 0 5f
Cl_ft11 ft11 0 5f
Cl_ft12 ft12 0 5f
Cl_ft13 ft13 0 5f
Cl_ft14 ft14 0 5f
Cl_ft15 ft15 0 5f
Cl_ft16 ft16 0 5f
Cl_ft17 ft17 0 5f
Cl_ft18 ft18 0 5f
Cl_ft19 ft19 0 5f
Cl_ft20 ft20 0 5f
Cl_ft21 ft21 0 5f
Cl_ft22 ft22 0 5f
Cl_ft23 ft23 0 5f
Cl_ft24 ft24 0 5f
Cl_ft25 ft25 0 5f
Cl_ft26 ft26 0 5f
Cl_ft27 ft27 0 5f
Cl_ft28 ft28 0 5f
Cl_ft29 ft29 0 5f
Cl_ft30 ft30 0 5f
Cl_ft31 ft31 0 5f
Cl_cb0 cb0 0 5f
Cl_cb1 cb1 0 5f
Cl_cb2 cb2 0 5f
Cl_cb3 cb3 0 5f
Cl_cb4 cb4 0 5f
Cl_cb5 cb5 0 5f
Cl_cb6 cb6 0 5f

.control
set num_threads=1
tran 5p 310n 0 100p
let vh = 0.5*v(vdd)
let ftn = (v(ft0) gt vh) + (v(ft1) gt vh) + (v(ft2) gt vh) + (v(ft3) gt vh) + (v(ft4) gt vh) +
+ (v(ft5) gt vh) + (v(ft6) gt vh) + (v(ft7) gt vh) + (v(ft8) gt vh) + (v(ft9) gt vh) + (v(ft10)
+ gt vh) + (v(ft11) gt vh) + (v(ft12) gt vh) + (v(ft13) gt vh) + (v(ft14) gt vh) + (v(ft15) gt
+ vh) + (v(ft16) gt vh) + (v(ft17) gt vh) + (v(ft18) gt vh) + (v(ft19) gt vh) + (v(ft20) gt vh)
+ + (v(ft21) gt vh) + (v(ft22) gt vh) + (v(ft23) gt vh) + (v(ft24) gt vh) + (v(ft25) gt vh) +
+ (v(ft26) gt vh) + (v(ft27) gt vh) + (v(ft28) gt vh) + (v(ft29) gt vh) + (v(ft30) gt vh) +
+ (v(ft31) gt vh)
let cbn = 1*(v(cb0) gt vh) + 2*(v(cb1) gt vh) + 4*(v(cb2) gt vh) + 8*(v(cb3) gt vh) + 16*(v(cb4)
+ gt vh) + 32*(v(cb5) gt vh) + 64*(v(cb6) gt vh)
* A failed meas keeps the value set here, and then nothing is printed.
let ft_count_start = -1
let ft_count_mid = -1
let ft_count_end = -1
let cb_end = -1
let move_s = -1
* the code at 32 ns (presets, before the first LATE code at 35 ns), 190 ns and 309 ns
meas tran ft_count_start find ftn at=32n
meas tran ft_count_mid find ftn at=190n
meas tran ft_count_end find ftn at=309n
meas tran cb_end find cbn at=309n
* the first move: REF's rise before the first LATE decision is at 20 ns
meas tran move_s when ftn=15.5 fall=1
if ( ft_count_start ge 0 ) & ( ft_count_mid ge 0 ) & ( ft_count_end ge 0 ) & ( cb_end ge 0 )
  let dir_ok = ( ft_count_mid lt ft_count_start ) & ( ft_count_end gt ft_count_mid )
  print dir_ok
end
if move_s gt 0
  let latency_ref_cycles = ( move_s - 20n ) / 10n
  print latency_ref_cycles
end
.endc
.end
