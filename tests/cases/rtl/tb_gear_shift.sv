`timescale 1ns / 1ps
// tb_gear_shift: self-checking bench of gear_shift (iverilog -g2012).
//   iverilog -g2012 -Wall -o tb.vvp tests/cases/rtl/tb_gear_shift.sv rtl/gear_shift.sv
//   vvp -n tb.vvp
// Directed cases with known answers (the gear and holding after every edge counted from the
// stimulus): reset, shifts on qual, the drift step's hold-off of exactly `holdoff` cycles
// (0, 1, 2, 5, 512, 65535), start_acq over everything, the override; then random stimulus
// against the bench's own model of the rules (rtl/gear_shift.sv header). Outputs X-free at
// every cycle. Last line: "N passed, M failed"; exit status 1 on a failure.
module tb_gear_shift;
  logic clk = 1'b0;
  always #5 clk = ~clk;  // REFB, 100 MHz

  logic rst_n, start_acq, step, qual, ovr;
  logic [15:0] holdoff;
  logic [1:0] ovr_gear, gear;
  logic holding;

  gear_shift dut (
      .clk(clk),
      .rst_n(rst_n),
      .start_acq(start_acq),
      .step(step),
      .qual(qual),
      .holdoff(holdoff),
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
  int m_state, m_left;
  bit m_hold;

  task automatic model_edge();
    if (!rst_n) begin
      m_state = 0;
      m_hold = 0;
      m_left = 0;
    end else if (start_acq) begin
      m_state = 0;
      m_hold = 0;
      m_left = 0;
    end else if (step) begin
      if (holdoff == 0) begin
        m_state = 2;
        m_hold = 0;
        m_left = 0;
      end else begin
        m_state = 1;
        m_hold = 1;
        m_left = int'(holdoff) - 1;
      end
    end else if (m_hold) begin
      if (m_left == 0) begin
        m_state = 2;
        m_hold = 0;
      end else m_left--;
    end else if (qual) m_state = (m_state == 0) ? 1 : 2;
  endtask

  function automatic int m_gear();
    m_gear = ovr ? int'(ovr_gear) : m_state;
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

  logic [31:0] lfsr;
  function automatic logic [31:0] rnd();
    lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    rnd  = lfsr;
  endfunction

  int n1;

  initial begin
    rst_n = 1'b0;
    start_acq = 1'b0;
    step = 1'b0;
    qual = 1'b0;
    ovr = 1'b0;
    ovr_gear = 2'd0;
    holdoff = 16'd512;
    m_state = 0;
    m_hold = 0;
    m_left = 0;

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
    end_case("ovr shows ovr_gear (combinational) while the state follows its rules");

    // --- random stimulus against the model --------------------------------------------------
    begin_case("random");
    lfsr = 32'h9e37_79b9;
    n1 = model_bad;
    for (int k = 0; k < 30000; k++) begin
      logic [31:0] r;
      r = rnd();
      if (r[31:27] == 5'd0) holdoff = 16'(r[4:0]);
      if (r[26:22] == 5'd1) begin
        ovr = !ovr;
        ovr_gear = r[6:5];
      end
      rst_n = (r[21:10] != 12'd7);
      tick(r[9:4] == 6'd0, r[9:4] == 6'd1 || r[9:4] == 6'd2, r[3:1] == 3'd0);
    end
    rst_n = 1'b1;
    ovr = 1'b0;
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
