`timescale 1ns / 1ps
// tb_pll_lf: self-checking bench of pll_lf.
//   make rtl-test   (iverilog -g2012)
// The bench keeps its own model of the filter, written from the plan's rules (architecture,
// "Loop"; rtl/pll_lf.sv header), and compares the DUT's integral with it every cycle. Cases:
// reset and loaded values; LATE/EARLY runs move the code by Kp on the first decision, then by Ki
// a cycle, with each gear's default gains; other gain values; run = 0 holds, load wins over run;
// clamps hold at 3 and 29 and raise int_lo/int_hi; the modulator's codes average to the PI sum
// (exactly over 2^k cycles of a constant sum, within one code at every cycle of random
// decisions); the thermometer is monotonic and X-free at every cycle; the code moves on the
// first REFB edge after a captured decision. Last line: "N passed, M failed"; exit status 1 on
// a failure.
module tb_pll_lf;
  localparam int FRAC = 16;
  localparam longint ONE = 64'd1 << FRAC;  // one fine code
  localparam longint INT_LO = 3 * ONE;
  localparam longint INT_HI = 29 * ONE;

  logic clk = 1'b0;
  always #5 clk = ~clk;  // REFB, 100 MHz

  // pll_lf under test
  logic rst_n = 1'b1, run_en = 1'b0, load = 1'b0, late_q, early_q;
  logic [1:0] gear;  // the bench's gear: picks the registers' default gains below
  logic [20:0] load_val;
  logic [7:0] kp;
  logic [3:0] ki_sh;
  logic [31:0] ft;
  logic [20:0] integ;
  logic int_lo, int_hi;
  // 0: the defaults of the gear; 1: kp_x/ki_x below
  bit gains_x = 1'b0;
  logic [7:0] kp_x = 8'd0;
  logic [3:0] ki_x = 4'd0;

  always_comb begin
    if (gains_x) begin
      kp = kp_x;
      ki_sh = ki_x;
    end else begin
      case (gear)
        2'd0: begin kp = 8'd128; ki_sh = 4'd4; end  // acquisition 2, 1/16
        2'd1: begin kp = 8'd32; ki_sh = 4'd7; end  // settling 1/2, 1/128
        default: begin kp = 8'd8; ki_sh = 4'd10; end  // tracking 1/8, 1/1024
      endcase
    end
  end

  pll_lf dut (
      .clk(clk),
      .rst_n(rst_n),
      .run(run_en),
      .load(load),
      .load_val(load_val),
      .late_q(late_q),
      .early_q(early_q),
      .kp(kp),
      .ki_sh(ki_sh),
      .ft(ft),
      .integ(integ),
      .int_lo(int_lo),
      .int_hi(int_hi)
  );

  int passed = 0, failed = 0;
  // Per-cycle checks, each counted once at the end.
  int mono_bad = 0, x_bad = 0, int_bad = 0, sd_bad = 0, clamp_bad = 0, cycles = 0;

  // The bench's model.
  longint m_int, m_u, sum_n, sum_u;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  function automatic int count(input logic [31:0] t);
    count = 0;
    for (int i = 0; i < 32; i++) count += (t[i] === 1'b1) ? 1 : 0;
  endfunction

  // ones from bit 0 up, then zeros
  function automatic bit is_therm(input logic [31:0] t);
    logic [32:0] w;
    w = {1'b0, t};
    is_therm = ((w & (w + 33'd1)) == 33'd0);
  endfunction

  function automatic longint kp_of(input logic [1:0] g);
    if (gains_x) kp_of = longint'(kp_x) * ONE / 64;
    else kp_of = (g == 2'd0) ? 2 * ONE : (g == 2'd1) ? ONE / 2 : ONE / 8;
  endfunction

  function automatic longint ki_of(input logic [1:0] g);
    if (gains_x) ki_of = ONE >> ki_x;
    else ki_of = (g == 2'd0) ? ONE / 16 : (g == 2'd1) ? ONE / 128 : ONE / 1024;
  endfunction

  task automatic model_step(input logic l, input logic e, input logic [1:0] g);
    longint s, i, u;
    s = (l ^ e) ? (e ? 1 : -1) : 0;  // EARLY: code up; LATE: code down
    i = m_int + s * ki_of(g);
    if (i < INT_LO) i = INT_LO;
    if (i > INT_HI) i = INT_HI;
    m_int = i;
    u = i + s * kp_of(g);
    if (u < 0) u = 0;
    if (u > 32 * ONE) u = 32 * ONE;
    m_u = u;
  endtask

  // One REFB cycle with a decision; checks after the edge.
  task automatic cycle(input logic l, input logic e);
    late_q  = l;
    early_q = e;
    @(posedge clk);
    #1;
    cycles++;
    if ((^{ft, integ, int_lo, int_hi}) === 1'bx) x_bad++;
    if (!is_therm(ft)) mono_bad++;
    if (int_lo !== (integ == 21'(INT_LO)) || int_hi !== (integ == 21'(INT_HI))) clamp_bad++;
    if (run_en && !load) begin
      model_step(l, e, gear);
      if (integ !== 21'(m_int)) int_bad++;
      sum_n += count(ft);
      sum_u += m_u;
      // first order: sum of codes trails the sum of PI sums by the residue, 0..1 code
      if (sum_u - sum_n * ONE < 0 || sum_u - sum_n * ONE >= ONE) sd_bad++;
    end
  endtask

  // Load a value (two cycles of load, the second with run high too: load wins), then run.
  task automatic start(input longint preset, input logic [1:0] g);
    load = 1'b1;
    load_val = 21'(preset);
    gear = g;
    run_en = 1'b0;
    cycle(1'b0, 1'b0);
    run_en = 1'b1;
    cycle(1'b1, 1'b0);
    m_int = preset;
    sum_n = 0;
    sum_u = 0;
    load = 1'b0;
  endtask

  task automatic run(input int n, input logic l, input logic e);
    for (int k = 0; k < n; k++) cycle(l, e);
  endtask

  // A LATE (or EARLY) run from 16.0 in gear g: Kp on the first decision, then Ki a cycle.
  task automatic gear_run(input logic [1:0] g, input logic l, input logic e, input string name);
    longint kp, ki, u1;
    int dir, n0, n1, ncyc;
    kp = kp_of(g);
    ki = ki_of(g);
    dir = e ? 1 : -1;
    ncyc = int'(ONE / ki);  // one code of integral
    start(16 * ONE, g);
    n0 = count(ft);
    cycle(l, e);
    n1 = count(ft);
    u1 = 16 * ONE + dir * (ki + kp);  // residue 0: the code is the PI sum's floor
    check(n0 == 16, $sformatf("%s: code at preset, got %0d want 16", name, n0));
    check(n1 == int'(u1 >> FRAC), $sformatf("%s: first decision moves by Kp+Ki, got %0d want %0d",
                                             name, n1, u1 >> FRAC));
    check(integ == 21'(16 * ONE + dir * ki), $sformatf("%s: integral after one decision", name));
    run(ncyc - 1, l, e);
    check(integ == 21'(16 * ONE + dir * ONE),
          $sformatf("%s: %0d decisions move the integral by one code", name, ncyc));
    cycle(1'b0, 1'b0);  // hold: Kp goes, the integral stays
    check(count(ft) == 16 + dir, $sformatf("%s: hold after the run, got %0d want %0d", name,
                                           count(ft), 16 + dir));
  endtask

  logic [15:0] lfsr;
  int n_a, n_b, sum16;

  initial begin
    late_q = 1'b0;
    early_q = 1'b0;
    gear = 2'd0;
    load_val = '0;

    // --- reset and loaded values -----------------------------------------------------
    rst_n = 1'b0;
    #1;
    check((^{ft, integ, int_lo, int_hi}) !== 1'bx, "reset: no output unknown");
    check(integ == 21'(16 * ONE) && ft == 32'h0000_ffff && !int_lo && !int_hi,
          "reset: integral 16.0, FT 16 ones, off the clamps");
    #2 rst_n = 1'b1;
    start(16 * ONE + ONE / 2, 2'd0);  // 16.5 rounds up
    check(count(ft) == 17 && is_therm(ft), $sformatf("load: FT of round(16.5), got %0d", count(ft)));
    check(integ == 21'(16 * ONE + ONE / 2), "load: integral = load_val (load wins over run)");
    check(dut.residue == 16'd0, "load: modulator residue 0");
    start(16 * ONE + ONE / 2 - 1, 2'd1);  // just under 16.5
    check(count(ft) == 16, $sformatf("load: round(16.49998), got %0d", count(ft)));
    start(31 * ONE + ONE * 6 / 10, 2'd2);  // 31.6 rounds to 32: all ones
    check(ft == 32'hffff_ffff, "load: round(31.6) = 32, FT all ones");
    start(ONE / 5, 2'd0);  // 0.2 rounds to 0
    check(ft == 32'd0, "load: round(0.2) = 0, FT all zeros");

    // run = 0 holds integral, residue and FT whatever the decisions
    start(10 * ONE + ONE / 3, 2'd0);
    run(3, 1'b0, 1'b1);
    n_a = count(ft);
    m_int = integ;
    run_en = 1'b0;
    run(5, 1'b0, 1'b1);
    run(5, 1'b1, 1'b0);
    check(integ == 21'(m_int) && count(ft) == n_a, "run = 0: integral and FT held");
    run_en = 1'b1;

    // --- runs in each gear ---------------------------------------------------------
    gear_run(2'd0, 1'b1, 1'b0, "acquisition LATE");
    gear_run(2'd0, 1'b0, 1'b1, "acquisition EARLY");
    gear_run(2'd1, 1'b1, 1'b0, "settling LATE");
    gear_run(2'd1, 1'b0, 1'b1, "settling EARLY");
    gear_run(2'd2, 1'b1, 1'b0, "tracking LATE");
    gear_run(2'd2, 1'b0, 1'b1, "tracking EARLY");

    // other gain values: Kp 3/64, Ki 1 (ki_sh 0) and Kp 255/64, Ki 2^-15
    gains_x = 1'b1;
    kp_x = 8'd3;
    ki_x = 4'd0;
    start(16 * ONE, 2'd0);
    cycle(1'b0, 1'b1);
    check(integ == 21'(17 * ONE), "gains: Ki = 1 code (ki_sh 0)");
    kp_x = 8'd255;
    ki_x = 4'd15;
    start(16 * ONE, 2'd0);
    cycle(1'b1, 1'b0);
    check(integ == 21'(16 * ONE - 2), "gains: Ki = 2^-15 code (ki_sh 15)");
    check(count(ft) == 12, $sformatf("gains: Kp 255/64 down from 16: code 12, got %0d", count(ft)));
    gains_x = 1'b0;

    // both flops high or both low: hold, no proportional step
    start(12 * ONE + ONE / 4, 2'd0);
    run(4, 1'b1, 1'b1);
    check(integ == 21'(12 * ONE + ONE / 4), "hold on LATE and EARLY both high");
    run(4, 1'b0, 1'b0);
    check(integ == 21'(12 * ONE + ONE / 4), "hold on both low");

    // --- clamps --------------------------------------------------------------------
    start(16 * ONE, 2'd0);
    run(250, 1'b1, 1'b0);  // 13 codes at 1/16 is 208 cycles
    check(integ == 21'(INT_LO), "clamp: LATE run stops at 3");
    n_a = count(ft);
    run(20, 1'b1, 1'b0);
    check(int_lo && !int_hi, "clamp: int_lo at 3");
    check(integ == 21'(INT_LO) && n_a == 1 && count(ft) == 1,
          $sformatf("clamp: held at 3, code 3-Kp = 1 (got %0d, %0d)", n_a, count(ft)));
    run(450, 1'b0, 1'b1);  // 26 codes up is 416 cycles
    check(integ == 21'(INT_HI), "clamp: EARLY run stops at 29");
    n_b = count(ft);
    run(20, 1'b0, 1'b1);
    check(int_hi && !int_lo, "clamp: int_hi at 29");
    check(integ == 21'(INT_HI) && n_b == 31 && count(ft) == 31,
          $sformatf("clamp: held at 29, code 29+Kp = 31 (got %0d, %0d)", n_b, count(ft)));
    start(31 * ONE, 2'd0);  // preset outside the clamp
    cycle(1'b0, 1'b0);
    check(integ == 21'(INT_HI), "clamp: preset 31 pulled to 29 at the first cycle");
    start(ONE / 2, 2'd0);
    cycle(1'b0, 1'b0);
    check(integ == 21'(INT_LO), "clamp: preset 0.5 pulled to 3 at the first cycle");

    // --- modulator average ---------------------------------------------------------
    start(7 * ONE + ONE / 4, 2'd2);  // 7.25 held over 2^4 cycles
    sum16 = 0;
    for (int k = 0; k < 16; k++) begin
      cycle(1'b0, 1'b0);
      sum16 += count(ft);
    end
    check(sum16 == 116, $sformatf("modulator: 16 cycles of 7.25 sum to 116, got %0d", sum16));
    start(10 * ONE + 19661, 2'd2);  // 10.3 (to 2^-16) held over 2^16 cycles
    run(65536, 1'b0, 1'b0);
    check(sum_n * ONE == sum_u && sum_u == 65536 * (10 * ONE + 19661),
          $sformatf("modulator: 2^16 cycles of 10.3 average to the PI sum exactly (sum %0d)", sum_n));
    // random decisions in each gear: the running sums stay within one code (sd_bad)
    lfsr = 16'hace1;
    for (int g = 0; g < 3; g++) begin
      start(16 * ONE + 12345, 2'(g));
      for (int k = 0; k < 4096; k++) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        // mostly valid decisions, biased per gear so the integral moves
        if (lfsr[2:0] == 3'd0) cycle(lfsr[3], lfsr[3]);
        else cycle(lfsr[4] | (lfsr[5] & lfsr[6]), ~(lfsr[4] | (lfsr[5] & lfsr[6])));
      end
    end

    // --- latency: a captured decision moves the code on the first REFB edge after it -----
    start(16 * ONE, 2'd0);
    @(negedge clk);
    late_q = 1'b1;
    early_q = 1'b0;
    n_a = count(ft);
    @(posedge clk);
    #1;
    check(n_a == 16 && count(ft) == 13,
          $sformatf("latency: code moves on the first edge after late_q (%0d -> %0d)", n_a, count(ft)));

    // --- every cycle -----------------------------------------------------------------
    check(mono_bad == 0, $sformatf("thermometer monotonic at every cycle (%0d bad of %0d)", mono_bad, cycles));
    check(x_bad == 0, $sformatf("FT, integral and clamp flags X-free at every cycle (%0d bad)", x_bad));
    check(int_bad == 0, $sformatf("integral equals the model at every cycle (%0d bad)", int_bad));
    check(sd_bad == 0, $sformatf("modulator sum within one code of the PI sums' (%0d bad)", sd_bad));
    check(clamp_bad == 0, $sformatf("int_lo/int_hi equal the clamp test at every cycle (%0d bad)", clamp_bad));

    $display("%0d passed, %0d failed", passed, failed);
`ifdef __ICARUS__
    $finish_and_return(failed != 0);
`else
    if (failed != 0) $fatal(1);
    $finish;
`endif
  end
endmodule
