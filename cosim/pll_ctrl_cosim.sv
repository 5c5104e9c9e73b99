`timescale 1ps / 1ps
// pll_ctrl_cosim: pll_ctrl for ngspice's d_cosim (Verilator, built by `make cosim`).
//
// The Verilated model orders its ports as it likes, so the wrapper has ONE input vector and
// ONE output vector. d_cosim lists a vector MSB first: element k of the deck's input list is
// din[25-k], element k of the output list is dout[60-k].
//
//   din[0] clk (REFB)   din[1] rst_n   din[2] cnt   din[3] late_q   din[4] early_q
//   din[5] we           din[9:6] addr  din[25:10] wdata
//   i.e. din = {wdata[15:0], addr[3:0], we, early_q, late_q, cnt, rst_n, clk}
//
//   dout[6:0] CB   dout[38:7] FT   dout[54:39] rdata   dout[55] cnten   dout[56] rstb
//   dout[57] lock  dout[58] cal_fail  dout[60:59] gear
//   i.e. dout = {gear[1:0], cal_fail, lock, rstb, cnten, rdata[15:0], FT[31:0], CB[6:0]}
module pll_ctrl_cosim (
    input  logic [25:0] din,
    output logic [60:0] dout
);
  pll_ctrl u_ctrl (
      .clk     (din[0]),
      .rst_n   (din[1]),
      .cnt     (din[2]),
      .late_q  (din[3]),
      .early_q (din[4]),
      .we      (din[5]),
      .addr    (din[9:6]),
      .wdata   (din[25:10]),
      .rdata   (dout[54:39]),
      .cb      (dout[6:0]),
      .ft      (dout[38:7]),
      .cnten   (dout[55]),
      .rstb    (dout[56]),
      .lock    (dout[57]),
      .cal_fail(dout[58]),
      .gear    (dout[60:59])
  );
endmodule
