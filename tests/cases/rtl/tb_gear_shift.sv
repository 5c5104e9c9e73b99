`timescale 1ns / 1ps
// tb_gear_shift: self-checking bench of gear_shift (iverilog -g2012).
//   iverilog -g2012 -Wall -o tb.vvp tests/cases/rtl/tb_gear_shift.sv rtl/gear_shift.sv
//   vvp -n tb.vvp
// Directed cases with known answers (the gear and holding after every edge counted from the
// stimulus): reset, shifts on qual, the drift step's hold-off of exactly `holdoff` cycles
// (0, 1, 2, 5, 512, 65535) with stp_len 0 (settling throughout), the step gear (3) for the
// first 16 x stp_len cycles of it and settling for the rest (stp_len 1, 4, 15, with hold-offs
// shorter than, equal to and longer than the step gear's share), start_acq over everything, the
// override; then random stimulus against the bench's own model of the rules (rtl/gear_shift.sv
// header). Outputs X-free at
// every cycle. Last line: "N passed, M failed"; exit status 1 on a failure.
module tb_gear_shift;
  logic clk = 1'b0;
  always #5 clk = ~clk;  // REFB, 100 MHz

  logic rst_n, start_acq, step, qual, ovr;
  logic [15:0] holdoff;
  logic [3:0] stp_len;
  logic [1:0] ovr_gear, gear;
  logic holding;

  gear_shift dut (
      .clk(clk),
      .rst_n(rst_n),
      .start_acq(start_acq),
      .step(step),
      .qual(qual),
      .holdoff(holdoff),
      .stp_len(stp_len),
      .ovr(ovr),
      .ovr_gear(ovr_gear),
      .gear(gear),
      .holding(holding)
  );

  int passed = 0, failed = 0, c_passed = 0, c_failed = 0;
  string cname = "none";
  int cycles = 0, x_bad = 0, model_bad = 0;
  string first_bad = "";

  task automatic check(input bit ok, input string msg);
    if (ok) begin
      passed++;
      c_passed++;
    end else begin
      failed++;
      c_failed++;
      $display("FAIL %s: %s", cname, msg);
    end
  endtask

  task automatic begin_case(input string name);
    cname = name;
    c_passed = 0;
    c_failed = 0;
  endtask

  task automatic end_case(input string what);
    $display("case %s: %s (%0d checks, %0d failed)", cname, what, c_passed + c_failed, c_failed);
  endtask

  // --- the bench's model of the rules --------------------------------------------------------
  // Outside a hold-off the state; in one, the hold-off cycle shown (1 after the step's edge) of
  // m_len, the step gear for cycles 1 to m_n3 and settling after; both lengths taken at the step.
  int m_state, m_i, m_len, m_n3;
  bit m_hold;

  task automatic model_edge();
    if (!rst_n) begin
      m_state = 0;
      m_hold = 0;
    end else if (start_acq) begin
      m_state = 0;
      m_hold = 0;
    end else if (step) begin
      if (holdoff == 0) begin
        m_state = 2;
        m_hold = 0;
      end else begin
        m_hold = 1;
        m_i = 1;
        m_len = int'(holdoff);
        m_n3 = 16 * int'(stp_len);
      end
    end else if (m_hold) begin
      if (m_i == m_len) begin
        m_state = 2;
        m_hold = 0;
      end else m_i++;
    end else if (qual) m_state = (m_state == 0) ? 1 : 2;
  endtask

  function automatic int m_state_now();
    if (m_hold) return (m_i <= m_n3) ? 3 : 1;
    return m_state;
  endfunction

  function automatic int m_gear();
    m_gear = ovr ? int'(ovr_gear) : m_state_now();
  endfunction

  // --- one REFB cycle; counters over a marked stretch ---------------------------------------
  int seq_k, bad_n;  // cycles since the mark; cycles whose gear/holding missed the expected
  string bad_first;

  task automatic mark();
    seq_k = 0;
    bad_n = 0;
    bad_first = "";
  endtask

  // One cycle with the pulses given; the inputs fall back to 0 after the edge.
  task automatic tick(input bit sa, input bit st, input bit q);
    start_acq = sa;
    step = st;
    qual = q;
    model_edge();
    @(posedge clk);
    #1;
    start_acq = 1'b0;
    step = 1'b0;
    qual = 1'b0;
    cycles++;
    seq_k++;
    if ((^{gear, holding}) === 1'bx) x_bad++;
    if ({gear, holding} !== {2'(m_gear()), m_hold}) begin
      model_bad++;
      if (model_bad == 1)
        first_bad = $sformatf("case %s cycle %0d: gear %0d holding %b, model %0d %b", cname,
                              cycles, gear, holding, m_gear(), m_hold);
    end
  endtask

  task automatic idle(input int n);
    for (int k = 0; k < n; k++) tick(1'b0, 1'b0, 1'b0);
  endtask

  // n idle cycles, each expected to show gear g and holding h
  task automatic expect_for(input int n, input int g, input bit h);
    for (int k = 0; k < n; k++) begin
      tick(1'b0, 1'b0, 1'b0);
      if (gear !== 2'(g) || holding !== h) begin
        bad_n++;
        if (bad_first == "")
          bad_first = $sformatf("cycle %0d: gear %0d holding %b, want %0d %b", seq_k, gear,
                                holding, g, h);
      end
    end
  endtask

  // from reset: qual twice -> tracking
  task automatic to_tracking();
    rst_n = 1'b0;
    tick(1'b0, 1'b0, 1'b0);
    rst_n = 1'b1;
    tick(1'b0, 1'b0, 1'b1);
    tick(1'b0, 1'b0, 1'b1);
    check(gear === 2'd2 && holding === 1'b0, "set-up: tracking after reset and two qual");
  endtask

  // a step from tracking: settling and holding for exactly h cycles, then tracking
  task automatic step_hold(input int h);
    to_tracking();
    holdoff = 16'(h);
    mark();
    tick(1'b0, 1'b1, 1'b0);  // the step
    if (h == 0) begin
      check(gear === 2'd2 && holding === 1'b0, $sformatf(
            "holdoff 0: the step leaves tracking and holding 0, got %0d %b", gear, holding));
      expect_for(20, 2, 1'b0);
      check(bad_n == 0, $sformatf("holdoff 0: tracking for 20 cycles after, %s", bad_first));
    end else begin
      check(gear === 2'd1 && holding === 1'b1, $sformatf(
            "holdoff %0d: settling and holding after the step's edge, got %0d %b", h, gear,
            holding));
      expect_for(h - 1, 1, 1'b1);
      check(bad_n == 0, $sformatf("holdoff %0d: settling and holding for %0d cycles, %s", h, h,
                                  bad_first));
      tick(1'b0, 1'b0, 1'b0);
      check(gear === 2'd2 && holding === 1'b0, $sformatf(
            "holdoff %0d: tracking and holding 0 after edge %0d, got %0d %b", h, h + 1, gear,
            holding));
      expect_for(20, 2, 1'b0);
      check(bad_n == 0, $sformatf("holdoff %0d: tracking stays, %s", h, bad_first));
    end
  endtask

  // a step from tracking with stp_len = len: holding for exactly h cycles, the step gear (3) for
  // the first min(h, 16 x len) of them, settling for the rest, then tracking
  task automatic step_gear(input int h, input int len);
    int n3;
    n3 = (16 * len < h) ? 16 * len : h;
    to_tracking();
    holdoff = 16'(h);
    stp_len = 4'(len);
    mark();
    tick(1'b0, 1'b1, 1'b0);  // the step
    check(gear === 2'd3 && holding === 1'b1, $sformatf(
          "holdoff %0d stp_len %0d: the step gear and holding after the step's edge, got %0d %b",
          h, len, gear, holding));
    expect_for(n3 - 1, 3, 1'b1);
    check(bad_n == 0, $sformatf("holdoff %0d stp_len %0d: the step gear for %0d cycles, %s", h,
                                len, n3, bad_first));
    if (h > n3) begin
      tick(1'b0, 1'b0, 1'b0);
      check(gear === 2'd1 && holding === 1'b1, $sformatf(
            "holdoff %0d stp_len %0d: settling and holding after edge %0d, got %0d %b", h, len,
            n3 + 1, gear, holding));
      expect_for(h - n3 - 1, 1, 1'b1);
      check(bad_n == 0, $sformatf("holdoff %0d stp_len %0d: settling for the other %0d cycles, %s",
                                  h, len, h - n3, bad_first));
    end
    tick(1'b0, 1'b0, 1'b0);
    check(gear === 2'd2 && holding === 1'b0 && seq_k == h + 1, $sformatf(
          "holdoff %0d stp_len %0d: tracking and holding 0 after edge %0d, got %0d %b after %0d",
          h, len, h + 1, gear, holding, seq_k));
    expect_for(20, 2, 1'b0);
    check(bad_n == 0, $sformatf("holdoff %0d stp_len %0d: tracking stays, %s", h, len, bad_first));
  endtask

  logic [31:0] lfsr;
  function automatic logic [31:0] rnd();
    lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    rnd  = lfsr;
  endfunction

  int n1, n3_seen = 0, n31_seen = 0;
  logic [1:0] g_prev;

  initial begin
    rst_n = 1'b0;
    start_acq = 1'b0;
    step = 1'b0;
    qual = 1'b0;
    ovr = 1'b0;
    ovr_gear = 2'd0;
    holdoff = 16'd512;
    stp_len = 4'd0;  // the cases up to step_gear: no step gear, settling through the hold-off
    m_state = 0;
    m_hold = 0;
    m_i = 0;
    m_len = 0;
    m_n3 = 0;

    // --- reset -----------------------------------------------------------------------------
    begin_case("reset");
    #1;
    check((^{gear, holding}) !== 1'bx && gear === 2'd0 && holding === 1'b0, $sformatf(
          "asynchronous reset before any clock edge: acquisition, holding 0, got %0d %b", gear,
          holding));
    idle(2);
    rst_n = 1'b1;
    mark();
    expect_for(30, 0, 1'b0);
    check(bad_n == 0, $sformatf("no qual: acquisition stays, %s", bad_first));
    tick(1'b0, 1'b0, 1'b1);
    tick(1'b0, 1'b1, 1'b0);
    check(gear === 2'd1 && holding === 1'b1, "set-up: settling, holding");
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(gear === 2'd0 && holding === 1'b0, $sformatf(
          "reset asserted between edges: acquisition and holding 0 at once, got %0d %b", gear,
          holding));
    idle(1);
    rst_n = 1'b1;
    mark();
    expect_for(600, 0, 1'b0);
    check(bad_n == 0, $sformatf("the hold-off does not come back after reset, %s", bad_first));
    end_case("asynchronous reset to acquisition, holding 0, not X");

    // --- shifts on qual ---------------------------------------------------------------------
    begin_case("qual_chain");
    rst_n = 1'b0;
    idle(1);
    rst_n = 1'b1;
    mark();
    tick(1'b0, 1'b0, 1'b1);
    check(gear === 2'd1 && holding === 1'b0, $sformatf(
          "qual in acquisition: settling after the edge, got %0d %b", gear, holding));
    expect_for(10, 1, 1'b0);
    check(bad_n == 0, $sformatf("settling stays without qual, %s", bad_first));
    tick(1'b0, 1'b0, 1'b1);
    check(gear === 2'd2 && holding === 1'b0, $sformatf(
          "qual in settling: tracking, got %0d %b", gear, holding));
    tick(1'b0, 1'b0, 1'b1);
    check(gear === 2'd2, $sformatf("qual in tracking: tracking stays, got %0d", gear));
    for (int k = 0; k < 5; k++) tick(1'b0, 1'b0, 1'b1);
    expect_for(10, 2, 1'b0);
    check(gear === 2'd2 && holding === 1'b0 && bad_n == 0, $sformatf(
          "more qual: tracking stays, never 3, %s", bad_first));
    end_case("qual: 0 -> 1 -> 2, stays 2");

    // --- the drift step's hold-off ----------------------------------------------------------
    begin_case("step_holdoff");
    step_hold(5);
    step_hold(512);
    step_hold(2);
    step_hold(65535);
    end_case("step from tracking: settling and holding exactly holdoff cycles (5, 512, 2, 65535)");

    begin_case("holdoff_edges");
    step_hold(0);
    step_hold(1);
    end_case("holdoff 0: no settling cycle; holdoff 1: one cycle");

    begin_case("step_rules");
    // qual while holding is ignored
    to_tracking();
    holdoff = 16'd10;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    expect_for(2, 1, 1'b1);
    tick(1'b0, 1'b0, 1'b1);
    check(gear === 2'd1 && holding === 1'b1, "qual at hold-off cycle 4: ignored, settling");
    expect_for(6, 1, 1'b1);
    check(bad_n == 0, $sformatf("the hold-off runs its 10 cycles, %s", bad_first));
    tick(1'b0, 1'b0, 1'b0);
    check(gear === 2'd2 && holding === 1'b0 && seq_k == 11, $sformatf(
          "tracking after edge 11, got %0d %b at %0d", gear, holding, seq_k));
    // a step while holding restarts the hold-off
    to_tracking();
    holdoff = 16'd10;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    expect_for(3, 1, 1'b1);
    tick(1'b0, 1'b1, 1'b0);  // second step at cycle 5
    expect_for(9, 1, 1'b1);
    check(bad_n == 0 && holding === 1'b1, $sformatf(
          "second step at cycle 5: holding through cycle 14, %s", bad_first));
    tick(1'b0, 1'b0, 1'b0);
    check(gear === 2'd2 && holding === 1'b0, $sformatf(
          "tracking 10 cycles after the second step, got %0d %b", gear, holding));
    // holdoff written during the hold-off acts at the next step only
    to_tracking();
    holdoff = 16'd10;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    holdoff = 16'd3;
    expect_for(9, 1, 1'b1);
    tick(1'b0, 1'b0, 1'b0);
    check(bad_n == 0 && gear === 2'd2 && holding === 1'b0, $sformatf(
          "holdoff 10 -> 3 after the step: the hold-off still lasts 10, %s", bad_first));
    // step with qual in the same cycle: the step wins
    to_tracking();
    holdoff = 16'd4;
    mark();
    tick(1'b0, 1'b1, 1'b1);
    expect_for(3, 1, 1'b1);
    tick(1'b0, 1'b0, 1'b0);
    check(bad_n == 0 && gear === 2'd2 && holding === 1'b0, $sformatf(
          "step and qual together: a 4-cycle hold-off, %s", bad_first));
    // a step in acquisition or plain settling: settling with the hold-off, then tracking
    for (int s = 0; s < 2; s++) begin
      rst_n = 1'b0;
      idle(1);
      rst_n = 1'b1;
      if (s == 1) tick(1'b0, 1'b0, 1'b1);
      holdoff = 16'd6;
      mark();
      tick(1'b0, 1'b1, 1'b0);
      expect_for(5, 1, 1'b1);
      tick(1'b0, 1'b0, 1'b0);
      check(bad_n == 0 && gear === 2'd2 && holding === 1'b0, $sformatf(
            "step from gear %0d: 6 cycles of hold-off, then tracking, %s", s, bad_first));
    end
    end_case("qual ignored while holding; a step restarts it; holdoff latched at the step");

    // --- the step gear ----------------------------------------------------------------------
    begin_case("step_gear");
    step_gear(512, 4);  // the reset values: 64 cycles of gear 3, 448 of settling
    step_gear(65, 4);
    step_gear(64, 4);  // the hold-off is all step gear
    step_gear(63, 4);  // shorter: all of it step gear
    step_gear(5, 4);
    step_gear(2, 4);
    step_gear(1, 4);
    step_gear(17, 1);
    step_gear(16, 1);
    step_gear(512, 15);  // 240 cycles, the longest
    step_gear(241, 15);
    step_gear(240, 15);
    step_gear(239, 15);
    step_gear(65535, 15);
    // holdoff 0 with a step gear set: no hold-off cycle, no step gear
    to_tracking();
    holdoff = 16'd0;
    stp_len = 4'd4;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    expect_for(20, 2, 1'b0);
    check(gear === 2'd2 && holding === 1'b0 && bad_n == 0, $sformatf(
          "holdoff 0, stp_len 4: tracking at once, never the step gear, %s", bad_first));
    // holdoff 0 from acquisition with stp_len 15: straight to tracking
    rst_n = 1'b0;
    idle(1);
    rst_n = 1'b1;
    stp_len = 4'd15;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    check(gear === 2'd2 && holding === 1'b0, $sformatf(
          "holdoff 0 from acquisition, stp_len 15: tracking, got %0d %b", gear, holding));
    end_case("a step: gear 3 for min(holdoff, 16 x stp_len) cycles, settling for the rest, then tracking");

    begin_case("step_gear_rules");
    // stp_len is taken at the step: a write during the hold-off acts at the next step only
    to_tracking();
    holdoff = 16'd100;
    stp_len = 4'd2;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    stp_len = 4'd0;
    expect_for(31, 3, 1'b1);
    stp_len = 4'd15;
    expect_for(68, 1, 1'b1);
    tick(1'b0, 1'b0, 1'b0);
    check(bad_n == 0 && gear === 2'd2 && holding === 1'b0, $sformatf(
          "stp_len 2 -> 0 -> 15 during the hold-off: still 32 cycles of gear 3, 68 of settling, %s",
          bad_first));
    to_tracking();
    holdoff = 16'd40;
    stp_len = 4'd0;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    stp_len = 4'd4;
    expect_for(39, 1, 1'b1);
    tick(1'b0, 1'b0, 1'b0);
    check(bad_n == 0 && gear === 2'd2 && holding === 1'b0, $sformatf(
          "stp_len 0 -> 4 after the step: settling all 40 cycles, never gear 3, %s", bad_first));
    // a step in the step gear restarts both counts
    to_tracking();
    holdoff = 16'd50;
    stp_len = 4'd1;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    expect_for(9, 3, 1'b1);
    tick(1'b0, 1'b1, 1'b0);  // second step at cycle 11, the step gear's 11th cycle
    expect_for(15, 3, 1'b1);
    expect_for(34, 1, 1'b1);
    tick(1'b0, 1'b0, 1'b0);
    check(bad_n == 0 && gear === 2'd2 && holding === 1'b0 && seq_k == 61, $sformatf(
          "second step in the step gear: 16 more cycles of gear 3, 34 of settling, tracking at 61, got %0d %b at %0d, %s",
          gear, holding, seq_k, bad_first));
    // a step in the settling part of a hold-off: back to the step gear
    to_tracking();
    holdoff = 16'd40;
    stp_len = 4'd1;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    expect_for(15, 3, 1'b1);
    expect_for(9, 1, 1'b1);
    tick(1'b0, 1'b1, 1'b0);  // second step at cycle 26, settling's 10th cycle
    check(gear === 2'd3 && holding === 1'b1, $sformatf(
          "a step in the hold-off's settling part: the step gear again, got %0d %b", gear, holding));
    expect_for(15, 3, 1'b1);
    expect_for(24, 1, 1'b1);
    tick(1'b0, 1'b0, 1'b0);
    check(bad_n == 0 && gear === 2'd2 && holding === 1'b0, $sformatf(
          "second step in settling: 16 cycles of gear 3, 24 of settling, then tracking, %s",
          bad_first));
    // qual in the step gear is ignored
    to_tracking();
    holdoff = 16'd30;
    stp_len = 4'd1;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    expect_for(4, 3, 1'b1);
    for (int k = 0; k < 11; k++) tick(1'b0, 1'b0, 1'b1);  // qual at cycles 6 to 16
    check(gear === 2'd3 && holding === 1'b1, $sformatf(
          "qual at every cycle of the step gear: ignored, gear 3 at cycle 16, got %0d %b", gear,
          holding));
    tick(1'b0, 1'b0, 1'b1);
    check(gear === 2'd1 && holding === 1'b1, $sformatf(
          "qual at cycle 17: settling as the rule says, got %0d %b", gear, holding));
    expect_for(13, 1, 1'b1);
    tick(1'b0, 1'b0, 1'b0);
    check(bad_n == 0 && gear === 2'd2 && holding === 1'b0 && seq_k == 31, $sformatf(
          "the hold-off runs its 30 cycles through the qual, %s", bad_first));
    // step and qual together: the step gear
    to_tracking();
    holdoff = 16'd20;
    stp_len = 4'd1;
    mark();
    tick(1'b0, 1'b1, 1'b1);
    expect_for(15, 3, 1'b1);
    expect_for(4, 1, 1'b1);
    tick(1'b0, 1'b0, 1'b0);
    check(bad_n == 0 && gear === 2'd2 && holding === 1'b0, $sformatf(
          "step and qual together: 16 cycles of gear 3, 4 of settling, %s", bad_first));
    // a step from acquisition or plain settling: the step gear too
    for (int s = 0; s < 2; s++) begin
      rst_n = 1'b0;
      idle(1);
      rst_n = 1'b1;
      if (s == 1) tick(1'b0, 1'b0, 1'b1);
      holdoff = 16'd24;
      stp_len = 4'd1;
      mark();
      tick(1'b0, 1'b1, 1'b0);
      expect_for(15, 3, 1'b1);
      expect_for(8, 1, 1'b1);
      tick(1'b0, 1'b0, 1'b0);
      check(bad_n == 0 && gear === 2'd2 && holding === 1'b0, $sformatf(
            "step from gear %0d: 16 cycles of gear 3, 8 of settling, then tracking, %s", s,
            bad_first));
    end
    // start_acq in the step gear: acquisition, the hold-off cancelled
    to_tracking();
    holdoff = 16'd100;
    stp_len = 4'd4;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    expect_for(9, 3, 1'b1);
    tick(1'b1, 1'b0, 1'b0);
    check(gear === 2'd0 && holding === 1'b0, $sformatf(
          "start_acq at step-gear cycle 11: acquisition, holding 0, got %0d %b", gear, holding));
    expect_for(120, 0, 1'b0);
    check(bad_n == 0, $sformatf("the cancelled step gear never comes back, %s", bad_first));
    // start_acq with a step: acquisition, no step gear
    to_tracking();
    tick(1'b1, 1'b1, 1'b0);
    mark();
    expect_for(80, 0, 1'b0);
    check(gear === 2'd0 && holding === 1'b0 && bad_n == 0, $sformatf(
          "start_acq with a step (stp_len 4): acquisition, no step gear, %s", bad_first));
    // reset in the step gear: acquisition at once
    to_tracking();
    tick(1'b0, 1'b1, 1'b0);
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(gear === 2'd0 && holding === 1'b0, $sformatf(
          "reset asserted in the step gear: acquisition and holding 0 at once, got %0d %b", gear,
          holding));
    idle(1);
    rst_n = 1'b1;
    mark();
    expect_for(120, 0, 1'b0);
    check(bad_n == 0, $sformatf("neither the step gear nor the hold-off after reset, %s",
                                bad_first));
    stp_len = 4'd0;
    end_case("stp_len taken at the step; a step restarts the step gear; qual ignored; start_acq and reset cancel it");

    // --- start_acq --------------------------------------------------------------------------
    begin_case("start_acq");
    to_tracking();
    holdoff = 16'd20;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    expect_for(6, 1, 1'b1);
    tick(1'b1, 1'b0, 1'b0);
    check(gear === 2'd0 && holding === 1'b0, $sformatf(
          "start_acq at hold-off cycle 8: acquisition, holding 0, got %0d %b", gear, holding));
    expect_for(40, 0, 1'b0);
    check(bad_n == 0, $sformatf("the cancelled hold-off never ends in tracking, %s", bad_first));
    to_tracking();
    tick(1'b1, 1'b0, 1'b0);
    check(gear === 2'd0, "start_acq from tracking: acquisition");
    tick(1'b0, 1'b0, 1'b1);
    tick(1'b1, 1'b0, 1'b0);
    check(gear === 2'd0, "start_acq from settling: acquisition");
    tick(1'b0, 1'b0, 1'b1);
    tick(1'b1, 1'b0, 1'b1);
    check(gear === 2'd0, "start_acq with qual: acquisition");
    to_tracking();
    holdoff = 16'd5;
    tick(1'b1, 1'b1, 1'b0);
    check(gear === 2'd0 && holding === 1'b0, "start_acq with step: acquisition, holding 0");
    mark();
    expect_for(10, 0, 1'b0);
    check(bad_n == 0, $sformatf("and it stays, %s", bad_first));
    end_case("start_acq -> acquisition over step, qual and the hold-off");

    // --- override ---------------------------------------------------------------------------
    begin_case("override");
    rst_n = 1'b0;
    idle(1);
    rst_n = 1'b1;
    for (int v = 0; v < 4; v++) begin
      @(negedge clk);
      ovr = 1'b1;
      ovr_gear = 2'(v);
      #1;
      check(gear === 2'(v), $sformatf("ovr_gear %0d shown at once (no clock edge), got %0d", v,
                                      gear));
    end
    ovr_gear = 2'd3;
    tick(1'b0, 1'b0, 1'b1);
    check(gear === 2'd3, "ovr: qual moves the state, the output stays ovr_gear");
    @(negedge clk);
    ovr = 1'b0;
    #1;
    check(gear === 2'd1, $sformatf("ovr off: the state went on to settling, got %0d", gear));
    ovr = 1'b1;
    ovr_gear = 2'd0;
    tick(1'b0, 1'b0, 1'b1);
    holdoff = 16'd3;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    check(gear === 2'd0 && holding === 1'b1, "ovr 0: a step shows holding, gear stays 0");
    expect_for(2, 0, 1'b1);
    expect_for(3, 0, 1'b0);
    check(bad_n == 0, $sformatf("ovr: holding for exactly 3 cycles, %s", bad_first));
    @(negedge clk);
    ovr = 1'b0;
    #1;
    check(gear === 2'd2, $sformatf("ovr off: the state is tracking after the hold-off, got %0d",
                                   gear));
    ovr = 1'b1;
    ovr_gear = 2'd2;
    tick(1'b1, 1'b0, 1'b0);
    check(gear === 2'd2, "ovr 2: start_acq, output stays 2");
    @(negedge clk);
    ovr = 1'b0;
    #1;
    check(gear === 2'd0, $sformatf("ovr off: acquisition after the start_acq, got %0d", gear));
    // the step gear under override: the output shows ovr_gear, the state goes through 3
    ovr = 1'b1;
    ovr_gear = 2'd1;
    holdoff = 16'd24;
    stp_len = 4'd1;
    mark();
    tick(1'b0, 1'b1, 1'b0);
    expect_for(9, 1, 1'b1);
    @(negedge clk);
    ovr = 1'b0;
    #1;
    check(gear === 2'd3 && holding === 1'b1, $sformatf(
          "ovr off at step-gear cycle 10: the state is the step gear, got %0d %b", gear, holding));
    ovr = 1'b1;
    ovr_gear = 2'd2;
    expect_for(7, 2, 1'b1);
    @(negedge clk);
    ovr = 1'b0;
    #1;
    check(gear === 2'd1 && holding === 1'b1, $sformatf(
          "ovr off at hold-off cycle 17: the state is settling, got %0d %b", gear, holding));
    ovr = 1'b1;
    ovr_gear = 2'd0;
    expect_for(7, 0, 1'b1);
    expect_for(3, 0, 1'b0);
    check(bad_n == 0, $sformatf("ovr: holding for exactly 24 cycles, %s", bad_first));
    @(negedge clk);
    ovr = 1'b0;
    #1;
    check(gear === 2'd2, $sformatf("ovr off: tracking after the hold-off, got %0d", gear));
    stp_len = 4'd0;
    end_case("ovr shows ovr_gear (combinational) while the state follows its rules");

    // --- random stimulus against the model --------------------------------------------------
    begin_case("random");
    lfsr = 32'h9e37_79b9;
    n1 = model_bad;
    for (int k = 0; k < 30000; k++) begin
      logic [31:0] r;
      r = rnd();
      if (r[31:27] == 5'd0) begin
        holdoff = 16'(r[5:0]);
        stp_len = (r[8:7] == 2'd3) ? 4'(r[12:9]) : 4'(r[8:7]);  // 0, 1, 2 or any
      end
      if (r[26:22] == 5'd1) begin
        ovr = !ovr;
        ovr_gear = r[6:5];
      end
      rst_n = (r[21:10] != 12'd7);
      g_prev = 2'(m_state_now());
      tick(r[9:4] == 6'd0, r[9:4] == 6'd1 || r[9:4] == 6'd2, r[3:1] == 3'd0);
      if (m_state_now() == 3) n3_seen++;
      if (g_prev == 2'd3 && m_state_now() == 1) n31_seen++;
    end
    rst_n = 1'b1;
    ovr = 1'b0;
    check(n3_seen > 1000 && n31_seen > 50, $sformatf(
          "the random stimulus reaches the step gear (%0d cycles) and its change to settling within a hold-off (%0d)",
          n3_seen, n31_seen));
    check(model_bad == n1, $sformatf(
          "30000 random cycles: gear and holding equal the model's at every cycle (%0d differ)",
          model_bad - n1));
    end_case("random inputs against the bench's model");

    // --- every cycle ------------------------------------------------------------------------
    begin_case("every_cycle");
    check(x_bad == 0, $sformatf("outputs X-free at every cycle after reset (%0d bad of %0d)",
                                x_bad, cycles));
    check(model_bad == 0, $sformatf("model agrees at every cycle (%0d bad) %s", model_bad,
                                    first_bad));
    end_case($sformatf("%0d cycles", cycles));

    $display("%0d passed, %0d failed", passed, failed);
`ifdef __ICARUS__
    $finish_and_return(failed != 0);
`else
    if (failed != 0) $fatal(1);
    $finish;
`endif
  end
endmodule
