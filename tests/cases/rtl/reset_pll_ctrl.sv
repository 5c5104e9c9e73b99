`timescale 1ns / 1ps
// reset_pll_ctrl: the reset test of the whole logic (row logic_reset), run by benches/logic.py.
// From power-up every register of pll_ctrl is unknown (Icarus starts them at X) and rst_n is
// high; the clocks run (REFB 100 MHz, CNT 750 MHz) and every input is driven to a known level.
// After 20 REFB cycles of unknown state, rst_n goes low for 3 cycles and is released. The bench
// counts the output bits that are X or Z (rdata at every address) once before reset (printed,
// not the figure: it shows that the count sees X) and at three moments: 1 ns after
// rst_n falls (the asynchronous reset alone), 1 ns after the edge that releases it, and after
// 50 more cycles with the PLL starting (EN = 1 at reset). It prints each count and, last,
// "unknown_outputs = N" with N the largest of them.
module reset_pll_ctrl;
  logic clk = 1'b0, cnt = 1'b0, rst_n = 1'b1;
  always #5 clk = ~clk;  // REFB
  always #0.667 cnt = ~cnt;  // CNT, 750 MHz (runs whether or not CNTEN is high)

  logic late_q = 1'b0, early_q = 1'b1, we = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic [15:0] rdata;
  logic [6:0] cb;
  logic [31:0] ft;
  logic cnten, rstb, lock, cal_fail;
  logic [1:0] gear;

  pll_ctrl dut (.*);

  // X or Z bits among the outputs; rdata read at every address.
  function automatic int unknown_bits(input logic [60:0] v);
    unknown_bits = 0;
    for (int i = 0; i < 61; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) unknown_bits++;
  endfunction

  task automatic count_now(input string when, output int n);
    int nr;
    n = unknown_bits({gear, cal_fail, lock, rstb, cnten, 16'd0, ft, cb});
    nr = 0;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #0.01;
      nr += unknown_bits({45'd0, rdata});
    end
    addr = 4'd0;
    n += nr;
    $display("%s: %0d unknown output bits (%0d of them in rdata over the 16 addresses)", when, n, nr);
  endtask

  int n0, n1, n2, n3, worst;
  initial begin
    repeat (20) @(posedge clk);
    // before reset: printed only, to show that the count sees the power-up state's X
    #1 count_now("before reset (power-up state, not the figure)", n0);
    #1 rst_n = 1'b0;
    #1 count_now("1 ns into reset", n1);
    repeat (3) @(posedge clk);
    #2 rst_n = 1'b1;
    @(posedge clk);
    #1 count_now("1 ns after the edge that takes the release", n2);
    repeat (50) @(posedge clk);
    #1 count_now("50 cycles after the release", n3);
    worst = n1;
    if (n2 > worst) worst = n2;
    if (n3 > worst) worst = n3;
    $display("unknown_outputs = %0d", worst);
    $finish;
  end
endmodule
