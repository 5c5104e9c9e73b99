* pll_lf_dcosim: the loop filter (rtl/pll_lf.sv through cosim/pll_lf_cosim.sv) in ngspice's
* d_cosim, with its bridges. Bench harness, not IP: it stands only between the RTL and the kit
* cells around it (capture flops before, bank drivers after).
*
* The deck that includes this file defines the d_cosim model, with the shared object built by
* `make cosim` (path through $ROOT, see rtl/README.md):
*   .model pll_lf_cosim d_cosim simulation="$ROOT/build/cosim/pll_lf_cosim.so" delay=10p
* and the global parameter vdd.
*
* Ports: clk (REFB), rst_n (low: manual start, load presets), late_q, early_q (the capture
* flops' Q), then the codes ft0..ft31 and cb0..cb6 as dac_bridge outputs (0/vdd, 20 ps
* edges) for the kit-cell bank drivers. Parameters: int_preset (integral, 5.16 as an
* integer: 16.0 codes = 1048576), cb_preset (0..127), gear (0 acquisition, 1 settling,
* 2 tracking).
*
* d_cosim vectors are MSB first: input element k is din[33-k], output element k is dout[38-k]
* (cosim/pll_lf_cosim.sv): din = {int_preset[20:0], cb_preset[6:0], gear[1:0], early_q,
* late_q, rst_n, clk}, dout = {FT[31:0], CB[6:0]}.

* Bit k of a non-negative integer x.
.func pll_lf_bit(x,k) {floor(x/2**k) - 2*floor(x/2**(k+1))}

.subckt pll_lf_dcosim clk rst_n late_q early_q ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11
+ ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ ft31 cb0 cb1 cb2 cb3 cb4 cb5 cb6 params: int_preset=1048576 cb_preset=64 gear=0
* Presets and gear: one DC source a bit (a register's outputs in the product).
Vip20 ip20 0 {vdd*pll_lf_bit(int_preset,20)}
Vip19 ip19 0 {vdd*pll_lf_bit(int_preset,19)}
Vip18 ip18 0 {vdd*pll_lf_bit(int_preset,18)}
Vip17 ip17 0 {vdd*pll_lf_bit(int_preset,17)}
Vip16 ip16 0 {vdd*pll_lf_bit(int_preset,16)}
Vip15 ip15 0 {vdd*pll_lf_bit(int_preset,15)}
Vip14 ip14 0 {vdd*pll_lf_bit(int_preset,14)}
Vip13 ip13 0 {vdd*pll_lf_bit(int_preset,13)}
Vip12 ip12 0 {vdd*pll_lf_bit(int_preset,12)}
Vip11 ip11 0 {vdd*pll_lf_bit(int_preset,11)}
Vip10 ip10 0 {vdd*pll_lf_bit(int_preset,10)}
Vip9 ip9 0 {vdd*pll_lf_bit(int_preset,9)}
Vip8 ip8 0 {vdd*pll_lf_bit(int_preset,8)}
Vip7 ip7 0 {vdd*pll_lf_bit(int_preset,7)}
Vip6 ip6 0 {vdd*pll_lf_bit(int_preset,6)}
Vip5 ip5 0 {vdd*pll_lf_bit(int_preset,5)}
Vip4 ip4 0 {vdd*pll_lf_bit(int_preset,4)}
Vip3 ip3 0 {vdd*pll_lf_bit(int_preset,3)}
Vip2 ip2 0 {vdd*pll_lf_bit(int_preset,2)}
Vip1 ip1 0 {vdd*pll_lf_bit(int_preset,1)}
Vip0 ip0 0 {vdd*pll_lf_bit(int_preset,0)}
Vcbp6 cbp6 0 {vdd*pll_lf_bit(cb_preset,6)}
Vcbp5 cbp5 0 {vdd*pll_lf_bit(cb_preset,5)}
Vcbp4 cbp4 0 {vdd*pll_lf_bit(cb_preset,4)}
Vcbp3 cbp3 0 {vdd*pll_lf_bit(cb_preset,3)}
Vcbp2 cbp2 0 {vdd*pll_lf_bit(cb_preset,2)}
Vcbp1 cbp1 0 {vdd*pll_lf_bit(cb_preset,1)}
Vcbp0 cbp0 0 {vdd*pll_lf_bit(cb_preset,0)}
Vg1 g1 0 {vdd*pll_lf_bit(gear,1)}
Vg0 g0 0 {vdd*pll_lf_bit(gear,0)}

* Analog to digital: threshold vdd/2, 1 ps delays (XSPICE defaults to 1 ns).
Ain [ip20 ip19 ip18 ip17 ip16 ip15 ip14 ip13 ip12 ip11 ip10 ip9 ip8 ip7 ip6 ip5 ip4 ip3 ip2 ip1
+ ip0 cbp6 cbp5 cbp4 cbp3 cbp2 cbp1 cbp0 g1 g0 early_q late_q rst_n clk] [d_ip20 d_ip19 d_ip18
+ d_ip17 d_ip16 d_ip15 d_ip14 d_ip13 d_ip12 d_ip11 d_ip10 d_ip9 d_ip8 d_ip7 d_ip6 d_ip5 d_ip4
+ d_ip3 d_ip2 d_ip1 d_ip0 d_cbp6 d_cbp5 d_cbp4 d_cbp3 d_cbp2 d_cbp1 d_cbp0 d_g1 d_g0 d_early_q
+ d_late_q d_rst_n d_clk] pll_lf_adc

* The RTL: din MSB first, dout MSB first.
Alf [d_ip20 d_ip19 d_ip18 d_ip17 d_ip16 d_ip15 d_ip14 d_ip13 d_ip12 d_ip11 d_ip10 d_ip9 d_ip8
+ d_ip7 d_ip6 d_ip5 d_ip4 d_ip3 d_ip2 d_ip1 d_ip0 d_cbp6 d_cbp5 d_cbp4 d_cbp3 d_cbp2 d_cbp1
+ d_cbp0 d_g1 d_g0 d_early_q d_late_q d_rst_n d_clk] [d_ft31 d_ft30 d_ft29 d_ft28 d_ft27 d_ft26
+ d_ft25 d_ft24 d_ft23 d_ft22 d_ft21 d_ft20 d_ft19 d_ft18 d_ft17 d_ft16 d_ft15 d_ft14 d_ft13
+ d_ft12 d_ft11 d_ft10 d_ft9 d_ft8 d_ft7 d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 d_cb6 d_cb5
+ d_cb4 d_cb3 d_cb2 d_cb1 d_cb0] pll_lf_cosim

* Digital to analog: 0/vdd with 20 ps edges into the kit drivers.
Aout [d_ft31 d_ft30 d_ft29 d_ft28 d_ft27 d_ft26 d_ft25 d_ft24 d_ft23 d_ft22 d_ft21 d_ft20 d_ft19
+ d_ft18 d_ft17 d_ft16 d_ft15 d_ft14 d_ft13 d_ft12 d_ft11 d_ft10 d_ft9 d_ft8 d_ft7 d_ft6 d_ft5
+ d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0] [ft31 ft30 ft29 ft28
+ ft27 ft26 ft25 ft24 ft23 ft22 ft21 ft20 ft19 ft18 ft17 ft16 ft15 ft14 ft13 ft12 ft11 ft10 ft9
+ ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0 cb6 cb5 cb4 cb3 cb2 cb1 cb0] pll_lf_dac
.model pll_lf_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pll_lf_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends pll_lf_dcosim
