`timescale 1ps / 1ps
// pll_lf_cosim: pll_lf for ngspice's d_cosim (Verilator, built by `make cosim`).
//
// The Verilated model orders its ports as it likes, so the wrapper has ONE input vector and
// ONE output vector. d_cosim lists a vector MSB first: element k of the deck's input list
// is din[33-k], element k of the output list is dout[38-k]. The detector's capture flops are
// kit cells in the deck, so this wrapper takes their outputs (late_q, early_q) directly.
//
//   din[0]      clk         REFB
//   din[1]      rst_n       low: load presets (sampled on clk)
//   din[2]      late_q      captured LATE
//   din[3]      early_q     captured EARLY
//   din[5:4]    gear        0 acquisition, 1 settling, 2 tracking
//   din[12:6]   cb_preset   coarse band preset
//   din[33:13]  int_preset  integral preset, unsigned 5.16
//   i.e. din = {int_preset[20:0], cb_preset[6:0], gear[1:0], early_q, late_q, rst_n, clk}
//
//   dout[6:0]   CB[6:0]
//   dout[38:7]  FT[31:0]
//   i.e. dout = {FT[31:0], CB[6:0]}
module pll_lf_cosim (
    input  logic [33:0] din,
    output logic [38:0] dout
);
  pll_lf u_lf (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .late_q    (din[2]),
      .early_q   (din[3]),
      .gear      (din[5:4]),
      .cb_preset (din[12:6]),
      .int_preset(din[33:13]),
      .ft        (dout[38:7]),
      .cb        (dout[6:0])
  );
endmodule
