* pll_ctrl_dcosim: the PLL's logic (rtl/pll_ctrl.sv through cosim/pll_ctrl_cosim.sv) in ngspice's
* d_cosim, with its bridges. Bench harness, not IP: it stands only between the RTL and the kit
* cells around it (pll_analog's capture flops, CNT's buffer and RSTB's retiming flop; the bank
* drivers).
*
* The deck that includes this file defines the d_cosim model, with the shared object built by
* `make cosim` (path through $ROOT, rtl/README.md):
*   .model pll_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/pll_ctrl_cosim.so" delay=10p
* and the global parameter vdd.
*
* Ports: inputs clk (REFB), rst_n (asynchronous reset), cnt (CNT), late_q, early_q (the capture
* flops' Q), we, a0..a3, d0..d15 (the register bus, driven by the bench); outputs cb0..cb6,
* ft0..ft31 (0/vdd, 20 ps edges, for the kit bank drivers), cnten, rstb, lock, cal_fail, gear0,
* gear1. The read data stays inside (nodes rd0..rd15).
*
* d_cosim vectors are MSB first: input element k is din[25-k], output element k is dout[60-k]
* (cosim/pll_ctrl_cosim.sv): din = {wdata, addr, we, early_q, late_q, cnt, rst_n, clk},
* dout = {gear, cal_fail, lock, rstb, cnten, rdata, FT, CB}.

.subckt pll_ctrl_dcosim clk rst_n cnt late_q early_q we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8
+ d9 d10 d11 d12 d13 d14 d15 cb0 cb1 cb2 cb3 cb4 cb5 cb6 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9
+ ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28
+ ft29 ft30 ft31 cnten rstb lock cal_fail gear0 gear1
* analog to digital: threshold vdd/2, 1 ps delays (XSPICE defaults to 1 ns)
Ain [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 a3 a2 a1 a0 we early_q late_q cnt
+ rst_n clk]
+ [i_d15 i_d14 i_d13 i_d12 i_d11 i_d10 i_d9 i_d8 i_d7 i_d6 i_d5 i_d4 i_d3 i_d2 i_d1 i_d0 i_a3
+ i_a2 i_a1 i_a0 i_we i_early_q i_late_q i_cnt i_rst_n i_clk] pll_ctrl_adc
* the RTL: din MSB first, dout MSB first
Actl [i_d15 i_d14 i_d13 i_d12 i_d11 i_d10 i_d9 i_d8 i_d7 i_d6 i_d5 i_d4 i_d3 i_d2 i_d1 i_d0 i_a3
+ i_a2 i_a1 i_a0 i_we i_early_q i_late_q i_cnt i_rst_n i_clk]
+ [o_gear1 o_gear0 o_cal_fail o_lock o_rstb o_cnten o_rd15 o_rd14 o_rd13 o_rd12 o_rd11 o_rd10
+ o_rd9 o_rd8 o_rd7 o_rd6 o_rd5 o_rd4 o_rd3 o_rd2 o_rd1 o_rd0 o_ft31 o_ft30 o_ft29 o_ft28 o_ft27
+ o_ft26 o_ft25 o_ft24 o_ft23 o_ft22 o_ft21 o_ft20 o_ft19 o_ft18 o_ft17 o_ft16 o_ft15 o_ft14
+ o_ft13 o_ft12 o_ft11 o_ft10 o_ft9 o_ft8 o_ft7 o_ft6 o_ft5 o_ft4 o_ft3 o_ft2 o_ft1 o_ft0 o_cb6
+ o_cb5 o_cb4 o_cb3 o_cb2 o_cb1 o_cb0] pll_ctrl_cosim
* digital to analog: 0/vdd with 20 ps edges
Aout [o_gear1 o_gear0 o_cal_fail o_lock o_rstb o_cnten o_rd15 o_rd14 o_rd13 o_rd12 o_rd11 o_rd10
+ o_rd9 o_rd8 o_rd7 o_rd6 o_rd5 o_rd4 o_rd3 o_rd2 o_rd1 o_rd0 o_ft31 o_ft30 o_ft29 o_ft28 o_ft27
+ o_ft26 o_ft25 o_ft24 o_ft23 o_ft22 o_ft21 o_ft20 o_ft19 o_ft18 o_ft17 o_ft16 o_ft15 o_ft14
+ o_ft13 o_ft12 o_ft11 o_ft10 o_ft9 o_ft8 o_ft7 o_ft6 o_ft5 o_ft4 o_ft3 o_ft2 o_ft1 o_ft0 o_cb6
+ o_cb5 o_cb4 o_cb3 o_cb2 o_cb1 o_cb0]
+ [gear1 gear0 cal_fail lock rstb cnten rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4
+ rd3 rd2 rd1 rd0 ft31 ft30 ft29 ft28 ft27 ft26 ft25 ft24 ft23 ft22 ft21 ft20 ft19 ft18 ft17
+ ft16 ft15 ft14 ft13 ft12 ft11 ft10 ft9 ft8 ft7 ft6 ft5 ft4 ft3 ft2 ft1 ft0 cb6 cb5 cb4 cb3 cb2
+ cb1 cb0] pll_ctrl_dac
.model pll_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model pll_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends pll_ctrl_dcosim
