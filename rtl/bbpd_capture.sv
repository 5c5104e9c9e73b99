`timescale 1ns / 1ps
// bbpd_capture: the detector's capture flip-flops (R7). LATE and EARLY each drive this one
// flop on REFB and nothing else, since out of lock the StrongARM's decision can move at that
// edge; only the flops' outputs fan out into the loop filter. In transistor benches these are
// kit sg13g2_dfrbp_1 cells in SPICE with RESET_B tied high (the d_cosim wrapper takes pll_lf
// alone). No reset: while rst_n is low pll_lf ignores them, and one REFB edge after release
// they hold a real decision.
module bbpd_capture (
    input  logic clk,     // REFB, rising edge
    input  logic late,    // detector: FB late (DCO slow)
    input  logic early,   // detector: FB early (DCO fast)
    output logic late_q,
    output logic early_q
);
  always_ff @(posedge clk) begin
    late_q  <= late;
    early_q <= early;
  end
endmodule
