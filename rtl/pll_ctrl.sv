`timescale 1ns / 1ps
// pll_ctrl: the PLL's logic, top for synthesis (REFB domain). Built: the detector's capture
// flops and the loop filter; band search, lock detection, sequencer and registers are not
// built yet.
// Latency, decision to code: 1.5 reference cycles (bbpd_capture takes the decision on the
// REFB rise after FB's, pll_lf moves the code on the next one).
module pll_ctrl (
    input  logic        clk,         // REFB (the reference's falling edge), 100 MHz
    input  logic        rst_n,       // manual start: low loads the presets
    input  logic        late,        // detector LATE (FB late, DCO slow)
    input  logic        early,       // detector EARLY (FB early, DCO fast)
    input  logic [ 1:0] gear,        // 0 acquisition, 1 settling, 2 tracking
    input  logic [ 6:0] cb_preset,   // coarse band at manual start
    input  logic [20:0] int_preset,  // integral at manual start, unsigned 5.16
    output logic [31:0] ft,          // fine bank thermometer
    output logic [ 6:0] cb           // coarse bank code
);
  logic late_q, early_q;

  bbpd_capture u_capture (
      .clk    (clk),
      .late   (late),
      .early  (early),
      .late_q (late_q),
      .early_q(early_q)
  );

  pll_lf u_lf (
      .clk       (clk),
      .rst_n     (rst_n),
      .late_q    (late_q),
      .early_q   (early_q),
      .gear      (gear),
      .cb_preset (cb_preset),
      .int_preset(int_preset),
      .ft        (ft),
      .cb        (cb)
  );
endmodule
