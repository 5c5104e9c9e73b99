`timescale 1ns / 1ps
// tb_sequencer: self-checking bench of the sequencer alone (Icarus, iverilog -g2012).
//   iverilog -g2012 -o build/tb_sequencer tests/cases/rtl/tb_sequencer.sv rtl/sequencer.sv
//   vvp build/tb_sequencer
// The bench models, from the interfaces of the calibration logic, what the other modules would
// answer: band_search (start -> busy for 7 trials of bs_t cycles, the SAR path of a chosen
// result -> done with band and fail), pll_lf (an integral loaded by lf_load, held otherwise,
// set by the bench between edges; int_lo/int_hi = integral at 3.0/29.0), lock_detect (LOCK set
// by a qual pulse, cleared by lol or ld_drop) and gear_shift (start_acq, step with a hold-off,
// qual shifts down). Stimuli change and checks are made just after REFB's fall; "edge k" is
// the k-th REFB rise. Cases: asynchronous reset and IDLE codes; SETTLE 0, 1, 2, 7, 512 cycles
// exactly; MANUAL and SEARCH_DIS starts; automatic start (band taken at done, not the last
// trial; 16.0) with the restart's edges (RSTB rise R, pulses at R+1, first run at R+2);
// RESTART_DIS; search fail at both ends; walks up and down, each in RUN with its known answers
// (walk_ticks: no divider restart, band and loaded integral at W, the pulses at W+1, the first
// run at W+1; PIN-1 and PIN, a change of clamp, width move and its saturation, the pin count
// restarted at the walk, PIN 1 and 0, pinned with LOCK, RESTART_DIS); walks at the band ends;
// MAX_WALKS and MAX_WALKS+1 (search, or FAIL with SEARCH_DIS) counted from each start; lol
// relock; a walk as a relock in place (a lol in its next cycle is not a relock, no drift step
// in its next cycle, a pending learn cancelled, the drift rule armed); drift steps at
// 26.99998/27.0 and 5.00002/5.0, learned width of both signs at the end of the hold-off,
// re-arm at 26.00002/26.0 and 5.99998/6.0, saturations, the LOCK, gear, holding and band-end
// gates; WIDTH writes; EN = 0 in every state; a search left running;
// X-free outputs at every cycle. One line a case; each failed check prints
// "FAIL <case>: ...". Last line: "N passed, M failed"; exit status 1 on a failure.
module tb_sequencer;
  localparam longint ONE = 64'd1 << 16;  // one fine code, 5.16
  localparam logic [4:0] S_IDLE = 5'd0, S_SETTLE = 5'd1, S_SEARCH = 5'd2, S_RESTART = 5'd3;
  localparam logic [4:0] S_RUN = 5'd4, S_FAIL = 5'd5;

  function automatic logic [20:0] fx(input real v);  // real -> 5.16
    fx = 21'($rtoi(v * 65536.0 + 0.5));
  endfunction

  logic clk = 1'b0;
  always #5 clk = ~clk;  // REFB, 100 MHz

  // --- DUT ---------------------------------------------------------------------------------
  logic rst_n, en, manual, search_dis, restart_dis, width_wr;
  logic [6:0] man_cb;
  logic [15:0] man_ft, settle_cycles, width_wdata;
  logic [7:0] pin_cycles, max_walks;
  logic search_start, search_busy, search_done, search_fail;
  logic [6:0] search_band;
  logic lf_run, lf_load;
  logic [20:0] lf_load_val, integ;
  logic int_lo, int_hi;
  logic ld_active, ld_clear, ld_drop, lock, lol, qual;
  logic gs_start_acq, gs_step, holding;
  logic [1:0] gear;
  logic [6:0] cb;
  logic rstb, cal_fail;
  logic [4:0] state;
  logic [15:0] width;

  sequencer dut (.*);

  // --- band_search model -------------------------------------------------------------------
  int bs_t = 3;  // cycles a trial
  logic [6:0] bs_result;  // the band the search ends on (0 or 127 with bs_fail_cfg)
  logic bs_fail_cfg;
  int bs_k;
  logic [6:0] bs_res;  // result latched at start
  logic bs_fail_q;
  logic bs_busy, bs_done, bs_fail;
  logic [6:0] bs_band;

  // band under trial i (0..6) of the SAR path that ends on r
  function automatic logic [6:0] sar_trial(input logic [6:0] r, input int i);
    logic [6:0] hi_mask;
    hi_mask = 7'(7'h7f << (7 - i));  // bits above the trial bit
    sar_trial = (r & hi_mask) | 7'(7'h40 >> i);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bs_busy <= 1'b0;
      bs_done <= 1'b0;
      bs_fail <= 1'b0;
      bs_band <= 7'd0;
      bs_k <= 0;
      bs_res <= 7'd0;
      bs_fail_q <= 1'b0;
    end else begin
      bs_done <= 1'b0;
      if (!bs_busy) begin
        if (search_start) begin  // busy from the cycle after start
          bs_busy <= 1'b1;
          bs_k <= 0;
          bs_band <= sar_trial(bs_result, 0);
          bs_res <= bs_result;
          bs_fail_q <= bs_fail_cfg;
          bs_fail <= 1'b0;
        end
      end else if (bs_k == 7 * bs_t - 1) begin
        bs_busy <= 1'b0;
        bs_done <= 1'b1;
        bs_band <= bs_res;
        bs_fail <= bs_fail_q;
      end else begin
        bs_k <= bs_k + 1;
        bs_band <= sar_trial(bs_res, (bs_k + 1) / bs_t);
      end
    end
  end
  assign search_busy = bs_busy;
  assign search_done = bs_done;
  assign search_fail = bs_fail;
  assign search_band = bs_band;

  // --- pll_lf model: load wins; run moves the integral only when the bench asks ---------------
  logic [20:0] m_int;
  logic follow;  // on run cycles the integral goes to tgt
  logic [20:0] tgt;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) m_int <= fx(16.0);
    else if (lf_load) m_int <= lf_load_val;
    else if (lf_run && follow) m_int <= tgt;
  end
  assign integ  = m_int;
  assign int_lo = (m_int == fx(3.0));
  assign int_hi = (m_int == fx(29.0));

  // --- lock_detect model ---------------------------------------------------------------------
  logic m_lock, m_qual, m_lol;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) m_lock <= 1'b0;
    else if (ld_drop || m_lol) m_lock <= 1'b0;
    else if (m_qual) m_lock <= 1'b1;
  end
  assign lock = m_lock;
  assign qual = m_qual;
  assign lol  = m_lol;

  // --- gear_shift model ----------------------------------------------------------------------
  logic [1:0] m_gear;
  int m_hcnt;
  int holdoff = 20;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m_gear <= 2'd0;
      m_hcnt <= 0;
    end else if (gs_start_acq) begin
      m_gear <= 2'd0;
      m_hcnt <= 0;
    end else if (gs_step) begin
      m_gear <= 2'd1;
      m_hcnt <= holdoff;
    end else if (m_hcnt != 0) begin
      m_hcnt <= m_hcnt - 1;
      if (m_hcnt == 1) m_gear <= 2'd2;
    end else if (m_qual && m_gear < 2'd2) m_gear <= m_gear + 2'd1;
  end
  assign gear = m_gear;
  logic hold_force = 1'b0;  // the bench holds holding high where a case needs it
  assign holding = (m_hcnt != 0) || hold_force;

  // any output bit X or Z (bit by bit: Icarus 13 gave $isunknown of a concatenation wrong)
  function automatic bit outs_x();
    logic [58:0] v;
    v = {search_start, lf_run, lf_load, lf_load_val, ld_active, ld_clear, ld_drop, gs_start_acq,
         gs_step, cb, rstb, cal_fail, state, width};
    outs_x = 1'b0;
    for (int i = 0; i < 59; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) outs_x = 1'b1;
  endfunction

  // --- event monitor (just after each fall) ---------------------------------------------------
  int cyc = 0;  // REFB rises since the bench began
  always @(posedge clk) cyc <= cyc + 1;

  int ev_rise, ev_fall, ev_run, ev_acq, ev_clr, ev_step, ev_drop;
  int n_acq, n_clr, n_step, n_drop, n_start, n_rstb_low, n_run, n_load;
  int x_bad = 0, act_bad = 0, fol_bad = 0, n_fol = 0, x_cycles = 0;
  logic p_rstb, p_run = 1'b0;
  logic fol_chk;
  logic [6:0] fol_band;
  bit fol_on = 1'b1;

  always @(posedge clk) begin  // cb follows the band under trial while busy (own search)
    fol_chk  <= fol_on && rst_n && en && (state == S_SEARCH) && bs_busy;
    fol_band <= bs_band;
  end

  task automatic mark();  // forget the events so far
    ev_rise = -1;
    ev_fall = -1;
    ev_run = -1;
    ev_acq = -1;
    ev_clr = -1;
    ev_step = -1;
    ev_drop = -1;
    n_acq = 0;
    n_clr = 0;
    n_step = 0;
    n_drop = 0;
    n_start = 0;
    n_rstb_low = 0;
    n_run = 0;
    n_load = 0;
    n_fol = 0;
  endtask

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      // flops: set at edge cyc; decoded outputs and pulses: sampled at edge cyc + 1
      if (rstb && !p_rstb) ev_rise = cyc;
      if (!rstb && p_rstb) ev_fall = cyc;
      if (!rstb) n_rstb_low++;
      if (lf_run) begin
        n_run++;
        if (!p_run) ev_run = cyc + 1;  // the filter's first run after a pause
      end
      p_run = lf_run;
      if (lf_load) n_load++;
      if (gs_start_acq) begin
        n_acq++;
        ev_acq = cyc + 1;
      end
      if (ld_clear) begin
        n_clr++;
        ev_clr = cyc + 1;
      end
      if (gs_step) begin
        n_step++;
        ev_step = cyc + 1;
      end
      if (ld_drop) begin
        n_drop++;
        ev_drop = cyc + 1;
      end
      if (search_start) n_start++;
      if (ld_active !== lf_run) act_bad++;
      x_cycles++;
      if (outs_x()) x_bad++;
      if (fol_chk) begin
        n_fol++;
        if (cb !== fol_band) fol_bad++;
      end
      p_rstb = rstb;
    end
  end

  // --- checks --------------------------------------------------------------------------------
  int passed = 0, failed = 0;
  string cname;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", cname, what);
    end
  endtask

  task automatic begin_case(input string name, input string what);
    cname = name;
    $display("case %s: %s", name, what);
  endtask

  // one REFB cycle: rise, fall, then 1 ns for the monitor
  task automatic tick();
    @(posedge clk);
    @(negedge clk);
    #1;
  endtask

  task automatic ticks(input int n);
    for (int k = 0; k < n; k++) tick();
  endtask

  // tick until the state is s (at most maxc cycles); returns the cycles taken, -1 on time-out
  task automatic wait_state(input logic [4:0] s, input int maxc, output int took);
    took = -1;
    for (int k = 1; k <= maxc; k++) begin
      tick();
      if (state == s) begin
        took = k;
        break;
      end
    end
    if (took < 0) check(1'b0, $sformatf("state %0d not reached in %0d cycles (state %0d)", s, maxc, state));
  endtask

  task automatic pulse_qual();
    m_qual = 1'b1;
    tick();
    m_qual = 1'b0;
  endtask

  task automatic pulse_lol();
    m_lol = 1'b1;
    tick();
    m_lol = 1'b0;
  endtask

  task automatic write_width(input logic [15:0] w);
    width_wr = 1'b1;
    width_wdata = w;
    tick();
    width_wr = 1'b0;
  endtask

  // Inputs at the registers' reset values (except EN = 0), models idle, reset pulsed.
  task automatic do_reset();
    @(negedge clk);
    rst_n = 1'b0;
    en = 1'b0;
    manual = 1'b0;
    search_dis = 1'b0;
    restart_dis = 1'b0;
    man_cb = 7'd64;
    man_ft = 16'h8000;
    settle_cycles = 16'd0;
    pin_cycles = 8'd64;
    max_walks = 8'd4;
    width_wr = 1'b0;
    width_wdata = 16'h0000;
    bs_result = 7'd64;
    bs_fail_cfg = 1'b0;
    bs_t = 3;
    follow = 1'b0;
    tgt = fx(16.0);
    m_qual = 1'b0;
    m_lol = 1'b0;
    holdoff = 20;
    hold_force = 1'b0;
    fol_on = 1'b1;
    #2;
    rst_n = 1'b1;
    p_rstb = 1'b0;
    #1;
    mark();
  endtask

  // From IDLE with EN = 0: EN = 1, run until RUN.
  task automatic to_run();
    int took;
    en = 1'b1;
    wait_state(S_RUN, 5000, took);
  endtask

  // RUN with LOCK = 1 in tracking (two qual pulses)
  task automatic to_track();
    pulse_qual();
    pulse_qual();
    check(m_lock && m_gear == 2'd2 && state == S_RUN, "locked in tracking before the drift checks");
  endtask

  // A walk in RUN, its known answers. The bench is in RUN with the integral at a clamp; the
  // walk is decided in the n-th cycle from now (the one that ends at edge W: pinned, lf_run 0,
  // the integral loaded with wint), and the bench runs on to just after edge W+1. A walk stays
  // in RUN with rstb 1; cb and the integral are wcb and wint from W; gs_start_acq, ld_clear and
  // ld_drop are high in the cycle W..W+1 only (flops set at W: gear_shift and lock_detect take
  // them at edge W+1, the edge the bench's monitor gives them), and lf_run is 1 in that cycle
  // (the filter's first run on the new band at W+1). At W+1: acquisition gear, LOCK 0.
  // w_at <= W.
  int w_at;
  task automatic walk_ticks(input int n, input logic [6:0] wcb, input logic [20:0] wint,
                            input string what);
    logic [6:0] c0;
    int pre_bad, n_a, n_c, n_d, n_low;
    bit dec_ok, w_ok, after_ok;
    c0 = cb;
    pre_bad = 0;
    n_a = 0;
    n_c = 0;
    n_d = 0;
    n_low = 0;
    dec_ok = 1'b0;
    w_ok = 1'b0;
    after_ok = 1'b0;
    #1;  // the decode settles after a set_int of this cycle
    for (int k = 1; k <= n + 2; k++) begin  // cycle k ends at the k-th edge from now
      if (k < n && !(state == S_RUN && cb == c0 && lf_run && !lf_load)) pre_bad++;
      if (k == n)
        dec_ok = state == S_RUN && cb == c0 && !lf_run && lf_load && lf_load_val == wint;
      if (k == n + 1) begin
        w_at = cyc;
        w_ok = state == S_RUN && cb == wcb && m_int == wint && lf_run && !lf_load &&
               gs_start_acq && ld_clear && ld_drop;
      end
      if (k == n + 2)
        after_ok = state == S_RUN && cb == wcb && lf_run && m_gear == 2'd0 && !m_lock &&
                   !gs_start_acq && !ld_clear && !ld_drop;
      if (gs_start_acq) n_a++;
      if (ld_clear) n_c++;
      if (ld_drop) n_d++;
      if (!rstb) n_low++;
      if (k <= n + 1) tick();
    end
    check(pre_bad == 0, $sformatf("%s: no walk in the %0d cycles before the walk's (%0d bad)",
                                  what, n - 1, pre_bad));
    check(dec_ok, $sformatf("%s: the walk's cycle: RUN, lf_run 0, integral loaded %h (want %h)",
                            what, lf_load_val, wint));
    check(w_ok, $sformatf("%s: from edge W: RUN, cb %0d want %0d, integral %h want %h, lf_run 1, pulses high",
                          what, cb, wcb, m_int, wint));
    check(n_a == 1 && n_c == 1 && n_d == 1,
          $sformatf("%s: gs_start_acq, ld_clear, ld_drop once each, in W..W+1 (%0d %0d %0d)",
                    what, n_a, n_c, n_d));
    check(n_low == 0 && rstb, $sformatf("%s: rstb never low (%0d low cycles)", what, n_low));
    check(after_ok, $sformatf("%s: at W+1: RUN, lf_run 1, acquisition gear (%0d), LOCK 0 (%b), pulses over",
                              what, m_gear, m_lock));
  endtask

  // m walks up in RUN; walk m + 1 starts a search (walks counted from the last start)
  task automatic walks_then_search(input int m, input string when);
    logic [6:0] c;
    int t;
    for (int k = 0; k < m; k++) begin
      c = cb;
      set_int(fx(29.0));
      walk_ticks(int'(pin_cycles), c + 7'd1, fx(15.5), $sformatf("%s: walk %0d", when, k + 1));
    end
    mark();
    set_int(fx(29.0));
    ticks(int'(pin_cycles));
    check(state == S_SEARCH && n_start == 1 && search_start,
          $sformatf("%s: walk %0d > MAX_WALKS: SEARCH (state %0d)", when, m + 1, state));
    check(m_int == fx(16.0) && rstb == 1'b0, $sformatf("%s: SEARCH after walks: 16.0, divider held", when));
    wait_state(S_RUN, 300, t);
  endtask

  // set the integral, wait out the hold-off, then the learn edge
  task automatic through_holdoff(input logic [20:0] v);
    m_int = v;
    while (holding || gs_step) tick();
    tick();
  endtask

  // bench integral set between edges (the filter's integral as the case needs it)
  task automatic set_int(input logic [20:0] v);
    m_int = v;
  endtask

  int settle_list[5] = '{0, 1, 2, 7, 512};
  logic [6:0] res_list[2] = '{7'd36, 7'd90};
  logic [6:0] fail_end[2] = '{7'd0, 7'd127};
  logic [6:0] end_cb[2] = '{7'd0, 7'd127};
  logic [15:0] sat_w[2] = '{16'hD000, 16'hD001};
  logic [7:0] pin_small[2] = '{8'd1, 8'd0};
  logic [7:0] mw_list[2] = '{8'd0, 8'd3};
  int took, cnt, e0, r, w_edge, k_a;
  logic [6:0] cb0;
  logic [15:0] w0;

  initial begin
    // --- no X after reset (asynchronous: no clock edge between reset and the check) --------
    begin_case("reset", "asynchronous reset, X-free outputs, IDLE codes follow MAN_CB/MAN_FT");
    rst_n = 1'b1;
    en = 1'b0;
    manual = 1'b0;
    search_dis = 1'b0;
    restart_dis = 1'b0;
    man_cb = 7'h2a;
    man_ft = 16'h5400;  // 10.5
    settle_cycles = 16'd0;
    pin_cycles = 8'd64;
    max_walks = 8'd4;
    width_wr = 1'b0;
    width_wdata = 16'h0000;
    bs_result = 7'd64;
    bs_fail_cfg = 1'b0;
    follow = 1'b0;
    tgt = fx(16.0);
    m_qual = 1'b0;
    m_lol = 1'b0;
    mark();
    #2;
    rst_n = 1'b0;  // between edges (first rise at 5 ns)
    #1;
    check(!outs_x(),
          "an output is X after the asynchronous reset");
    check(state == S_IDLE && cb == 7'd64 && rstb == 1'b0 && cal_fail == 1'b0,
          $sformatf("reset values: state %0d cb %0d rstb %b cal_fail %b (want 0 64 0 0)", state, cb,
                    rstb, cal_fail));
    check(width == 16'h6C00, $sformatf("reset width %h, want 6C00 (13.5)", width));
    check({search_start, ld_clear, ld_drop, gs_start_acq, gs_step} == 5'd0, "no pulse in reset");
    check(lf_load && lf_load_val == {16'h5400, 5'd0} && !lf_run && !ld_active,
          "IDLE loads MAN_FT, no run (in reset)");
    @(negedge clk);
    #1;
    rst_n = 1'b1;
    p_rstb = 1'b0;
    tick();
    check(state == S_IDLE && cb == 7'h2a && m_int == fx(10.5),
          $sformatf("IDLE: cb %h integral %h, want 2a and MAN_FT 10.5", cb, m_int));
    check(rstb == 1'b0, "IDLE, RESTART_DIS 0: rstb 0");
    restart_dis = 1'b1;
    tick();
    check(rstb == 1'b1, "IDLE, RESTART_DIS 1: rstb 1");
    restart_dis = 1'b0;
    man_cb = 7'h11;
    man_ft = 16'hA000;  // 20.0
    tick();
    check(rstb == 1'b0 && cb == 7'h11, "IDLE follows RESTART_DIS 0 and a new MAN_CB");
    tick();
    check(m_int == fx(20.0), "IDLE: the integral follows a new MAN_FT");
    ticks(30);
    check(state == S_IDLE && n_start == 0 && n_run == 0 && n_acq == 0 && n_clr == 0,
          "IDLE stays with EN = 0: no search, no run, no pulse");
    check(x_bad == 0, $sformatf("X-free after reset (%0d bad)", x_bad));

    // --- EN: settle 0, 1, 2, 7, 512 -----------------------------------------------------------
    foreach (settle_list[i]) begin
      do_reset();
      begin_case($sformatf("settle_%0d", settle_list[i]), "EN -> exactly SETTLE cycles of wait, codes held, then SEARCH");
      settle_cycles = 16'(settle_list[i]);
      man_cb = 7'd77;
      man_ft = 16'h3000;  // 6.0: not the start value of an automatic start
      tick();
      en = 1'b1;
      mark();
      cnt = 0;
      k_a = 0;
      tick();  // edge where EN is seen
      while (state == S_SETTLE && cnt < 70000) begin
        cnt++;
        if (!(cb == 7'd77 && m_int == fx(16.0) && (!lf_load || lf_load_val == fx(16.0)) &&
              !lf_run && rstb == 1'b0 && !search_start))
          k_a++;
        tick();
      end
      check(cnt == settle_list[i], $sformatf("%0d cycles in SETTLE, want %0d", cnt, settle_list[i]));
      check(k_a == 0, $sformatf("codes held (MAN_CB, 16.0), no run, rstb 0 in SETTLE (%0d bad)", k_a));
      check(state == S_SEARCH, $sformatf("SEARCH after SETTLE, got state %0d", state));
      check(search_start == 1'b1 && n_start == 1, "search_start in the first SEARCH cycle");
    end

    // --- manual start and settle with MANUAL ------------------------------------------------------
    do_reset();
    begin_case("manual", "MANUAL: no search, MAN_CB and MAN_FT held through SETTLE, RESTART, RUN");
    manual = 1'b1;
    settle_cycles = 16'd3;
    man_cb = 7'h15;
    man_ft = 16'h3A00;  // 7.25
    tick();
    en = 1'b1;
    mark();
    tick();
    check(state == S_SETTLE && m_int == fx(7.25) && cb == 7'h15, "SETTLE with MAN_FT and MAN_CB");
    wait_state(S_RESTART, 10, took);
    check(took == 3, $sformatf("MANUAL: RESTART after 3 SETTLE cycles (took %0d)", took));
    wait_state(S_RUN, 10, took);
    check(n_start == 0 && cb == 7'h15 && m_int == fx(7.25),
          $sformatf("MANUAL run: no search (%0d), cb %h, integral %h", n_start, cb, m_int));
    check(lf_run && ld_active, "RUN: lf_run and ld_active");
    do_reset();
    manual = 1'b1;
    man_cb = 7'h6b;
    man_ft = 16'hC800;  // 25.0
    tick();
    en = 1'b1;
    tick();
    check(state == S_RESTART && cb == 7'h6b && m_int == fx(25.0),
          "MANUAL, SETTLE 0: RESTART at the EN edge with the presets");

    // --- SEARCH_DIS ---------------------------------------------------------------------------
    do_reset();
    begin_case("search_dis", "SEARCH_DIS: no search, MAN_CB and 16.0");
    search_dis = 1'b1;
    settle_cycles = 16'd2;
    man_cb = 7'd99;
    man_ft = 16'h3A00;
    tick();
    to_run();
    check(n_start == 0 && cb == 7'd99 && m_int == fx(16.0),
          $sformatf("SEARCH_DIS: no search (%0d), cb %0d want 99, integral %h want 16.0", n_start,
                    cb, m_int));

    // --- automatic start: SEARCH -> RESTART -> RUN; restart timing ---------------------------------
    foreach (res_list[i]) begin
      do_reset();
      begin_case($sformatf("auto_%0d", res_list[i]), "SEARCH follows the trials, takes the chosen band, 16.0, RESTART timing");
      bs_result = res_list[i];
      settle_cycles = 16'd4;
      man_cb = 7'd5;
      man_ft = 16'h3A00;
      tick();
      mark();
      en = 1'b1;
      wait_state(S_SEARCH, 10, took);
      cnt = 0;
      k_a = 0;
      while (state == S_SEARCH && cnt < 200) begin
        cnt++;
        if (!(lf_load && lf_load_val == fx(16.0) && !lf_run && rstb == 1'b0)) k_a++;
        tick();
      end
      e0 = cyc;  // edge that entered RESTART (R-1)
      check(k_a == 0, $sformatf("SEARCH: integral loaded 16.0 each cycle, no run, rstb 0 (%0d bad)", k_a));
      check(n_start == 1, $sformatf("one search_start pulse, got %0d", n_start));
      check(n_fol == 21 && fol_bad == 0,
            $sformatf("cb follows search_band while busy (%0d cycles, %0d bad)", n_fol, fol_bad));
      check(state == S_RESTART && cb == res_list[i] && m_int == fx(16.0),
            $sformatf("done: RESTART, cb %0d want %0d (last trial %0d), integral %h want 16.0",
                      cb, res_list[i], sar_trial(res_list[i], 6), m_int));
      wait_state(S_RUN, 10, took);
      ticks(3);
      r = ev_rise;
      check(ev_fall == -1 && r == e0 + 1,
            $sformatf("rstb low until edge R = R-1 + 1 (rise at %0d, RESTART from %0d)", r, e0));
      check(ev_run == r + 2, $sformatf("first lf_run at edge R+2 (got R + %0d)", ev_run - r));
      check(n_acq == 1 && ev_acq == r + 1 && n_clr == 1 && ev_clr == r + 1,
            $sformatf("gs_start_acq and ld_clear one pulse each at edge R+1 (%0d at R + %0d, %0d at R + %0d)",
                      n_acq, ev_acq - r, n_clr, ev_clr - r));
      check(m_gear == 2'd0 && rstb && state == S_RUN && cb == res_list[i] && m_int == fx(16.0),
            "RUN: acquisition gear, rstb 1, band and integral 16.0 held");
      check(fol_bad == 0 && n_drop == 0, "no ld_drop on start");
    end

    // --- RESTART_DIS -------------------------------------------------------------------------
    do_reset();
    begin_case("restart_dis", "RESTART_DIS: rstb 1 in every state, RESTART one cycle");
    restart_dis = 1'b1;
    bs_result = 7'd50;
    settle_cycles = 16'd2;
    tick();
    mark();
    p_rstb = 1'b1;
    en = 1'b1;
    wait_state(S_RESTART, 200, took);
    e0 = cyc;
    check(ev_rise == -1 && n_rstb_low == 0, $sformatf("rstb never low (%0d low cycles)", n_rstb_low));
    check(n_acq == 1 && ev_acq == e0 + 1 && n_clr == 1 && ev_clr == e0 + 1,
          "RESTART_DIS: gs_start_acq and ld_clear at the edge after RESTART's entry");
    tick();
    check(state == S_RUN && cb == 7'd50, $sformatf("RUN one cycle after RESTART (state %0d)", state));
    ticks(3);
    check(ev_run == e0 + 2, $sformatf("first lf_run at RESTART's entry + 2 (got + %0d)", ev_run - e0));
    // a walk with RESTART_DIS: no divider restart either
    pin_cycles = 8'd2;
    set_int(fx(29.0));
    walk_ticks(2, 7'd51, fx(15.5), "walk with RESTART_DIS");
    ticks(3);
    check(state == S_RUN && n_rstb_low == 0, "RESTART_DIS: rstb still never low after a walk");

    // --- search fail -----------------------------------------------------------------------------
    foreach (fail_end[i]) begin
      do_reset();
      begin_case($sformatf("search_fail_%0d", fail_end[i]), "search fail -> FAIL at that end, until EN = 0");
      bs_result = fail_end[i];
      bs_fail_cfg = 1'b1;
      man_cb = 7'd33;
      tick();
      en = 1'b1;
      wait_state(S_FAIL, 200, took);
      check(n_drop == 1 && ev_drop == cyc + 1, "FAIL entry: one ld_drop pulse");
      check(cb == fail_end[i] && m_int == (fail_end[i] == 7'd0 ? 21'd0 : 21'h1FFFFF) && cal_fail,
            $sformatf("FAIL: cb %0d integral %h cal_fail %b", cb, m_int, cal_fail));
      mark();
      ticks(40);
      check(state == S_FAIL && cal_fail && n_run == 0 && n_load == 40 && n_rstb_low == 40 &&
            lf_load_val == (fail_end[i] == 7'd0 ? 21'd0 : 21'h1FFFFF) && cb == fail_end[i],
            "FAIL holds: codes at the end loaded every cycle, no run, rstb 0");
      check(n_acq == 0 && n_start == 0, "FAIL: no restart, no new search");
      en = 1'b0;
      tick();
      check(state == S_IDLE && !cal_fail && cb == 7'd33, "EN = 0: IDLE, CAL_FAIL cleared");
    end

    // --- walk up and down, pin count limits, saturation ------------------------------------------
    do_reset();
    begin_case("walk", "pinned for PIN cycles: band +-1, integral -+ width; PIN-1: nothing");
    search_dis = 1'b1;
    man_cb = 7'd50;
    pin_cycles = 8'd5;
    max_walks = 8'd200;
    tick();
    write_width(16'h5200);  // 10.25
    to_run();
    ticks(2);
    set_int(fx(29.0));  // int_hi from the next edge
    ticks(4);  // PIN-1 cycles at the clamp
    set_int(fx(20.0));
    ticks(1);
    set_int(fx(29.0));
    ticks(4);  // PIN-1 again: the count restarted
    check(state == S_RUN && cb == 7'd50, "int_hi for PIN-1 cycles (twice, broken): no walk");
    set_int(fx(20.0));
    ticks(3);
    mark();
    set_int(fx(29.0));
    ticks(4);
    check(state == S_RUN && cb == 7'd50, "int_hi for PIN-1 cycles: no walk yet");
    walk_ticks(1, 7'd51, fx(18.75), "int_hi PIN cycles: cb 51, integral 29.0 - 10.25");
    w_edge = w_at;
    ticks(2);
    check(ev_fall == -1 && ev_rise == -1 && n_rstb_low == 0 && ev_run == w_edge + 1,
          $sformatf("walk: rstb never low (%0d low cycles), first run at W+1 (W + %0d)", n_rstb_low,
                    ev_run - w_edge));
    check(n_acq == 1 && ev_acq == w_edge + 1 && n_clr == 1 && ev_clr == w_edge + 1,
          $sformatf("walk: gs_start_acq and ld_clear at W+1 (%0d at W + %0d, %0d at W + %0d)", n_acq,
                    ev_acq - w_edge, n_clr, ev_clr - w_edge));
    check(n_drop == 1 && ev_drop == w_edge + 1,
          $sformatf("a walk pulses ld_drop at W+1 (%0d at W + %0d)", n_drop, ev_drop - w_edge));
    set_int(fx(3.0));
    ticks(4);
    check(state == S_RUN && cb == 7'd51, "int_lo PIN-1 cycles: no walk");
    walk_ticks(1, 7'd50, fx(13.25), "int_lo PIN cycles: cb 50, integral 3.0 + 10.25");
    // saturation to [3.0, 29.0]: width 26.0 lands exactly, 26.0 + 1 LSB saturates. The walk up
    // leaves the integral at 3.0: int_lo counts from the walk's edge W (the count restarted
    // there), so the walk down is at W+5, 4 cycles after walk_ticks ends.
    foreach (sat_w[i]) begin
      write_width(sat_w[i]);
      cb0 = cb;
      set_int(fx(29.0));
      walk_ticks(5, cb0 + 7'd1, fx(3.0), $sformatf("walk up, width %h: integral 3.0", sat_w[i]));
      w_edge = w_at;
      walk_ticks(4, cb0, fx(29.0), $sformatf("walk down, width %h: integral 29.0", sat_w[i]));
      check(w_at == w_edge + 5, $sformatf("pin count restarted at the walk: next walk at W+5 (W + %0d)",
                                          w_at - w_edge));
      set_int(fx(16.0));  // off the clamp
      tick();
    end
    // PIN 1 and PIN 0 (acts as 1)
    set_int(fx(16.0));
    tick();
    foreach (pin_small[i]) begin
      pin_cycles = pin_small[i];
      write_width(16'h6C00);
      cb0 = cb;
      set_int(fx(29.0));
      walk_ticks(1, cb0 + 7'd1, fx(15.5),
                 $sformatf("PIN %0d: walk on the first cycle at the clamp", pin_small[i]));
    end
    // a change of clamp restarts the count
    pin_cycles = 8'd5;
    cb0 = cb;
    set_int(fx(29.0));
    ticks(4);
    set_int(fx(3.0));
    tick();
    set_int(fx(16.0));
    ticks(3);
    check(state == S_RUN && cb == cb0, "int_hi 4 cycles then int_lo 1 (PIN 5): no walk");
    set_int(fx(3.0));
    ticks(4);
    set_int(fx(29.0));
    ticks(4);
    set_int(fx(16.0));
    ticks(3);
    check(state == S_RUN && cb == cb0, "int_lo 4 cycles then int_hi 4 (PIN 5): no walk");
    // pinned with LOCK = 1: ld_drop, then a walk
    pin_cycles = 8'd5;
    pulse_qual();
    check(m_lock, "locked before the pinned-with-lock check");
    mark();
    cb0 = cb;
    set_int(fx(3.0));
    walk_ticks(5, cb0 - 7'd1, fx(16.5), "pinned with LOCK: a walk down");
    check(n_drop == 1 && ev_drop == w_at + 1 && !m_lock, "pinned with LOCK: ld_drop at W+1, LOCK 0");

    // --- walk at the band ends -------------------------------------------------------------------
    foreach (end_cb[i]) begin
      do_reset();
      begin_case($sformatf("walk_end_%0d", end_cb[i]), "walk past the band end -> FAIL; the other way walks");
      search_dis = 1'b1;
      man_cb = end_cb[i];
      pin_cycles = 8'd3;
      tick();
      to_run();
      set_int(end_cb[i] == 7'd0 ? fx(29.0) : fx(3.0));  // away from the end: walks
      walk_ticks(3, end_cb[i] == 7'd0 ? 7'd1 : 7'd126, end_cb[i] == 7'd0 ? fx(15.5) : fx(16.5),
                 $sformatf("band %0d: a walk away from the end", end_cb[i]));
      set_int(end_cb[i] == 7'd0 ? fx(3.0) : fx(29.0));  // back to the end
      walk_ticks(3, end_cb[i], end_cb[i] == 7'd0 ? fx(16.5) : fx(15.5),
                 $sformatf("band %0d: a walk back to the end", end_cb[i]));
      check(cb == end_cb[i], $sformatf("back at band %0d", end_cb[i]));
      mark();
      set_int(end_cb[i] == 7'd0 ? fx(3.0) : fx(29.0));  // past the end
      ticks(3);
      check(state == S_FAIL && cal_fail && cb == end_cb[i] &&
            m_int == (end_cb[i] == 7'd0 ? 21'd0 : 21'h1FFFFF),
            $sformatf("band %0d pinned outward: FAIL, cb %0d, integral %h", end_cb[i], cb, m_int));
      tick();
      check(n_drop == 1 && n_acq == 0, "FAIL: ld_drop, no restart");
      en = 1'b0;
      tick();
      check(state == S_IDLE && !cal_fail, "EN = 0 clears CAL_FAIL");
    end

    // --- walks > MAX_WALKS -------------------------------------------------------------------------
    foreach (mw_list[i]) begin
      do_reset();
      begin_case($sformatf("max_walks_%0d", mw_list[i]), "MAX_WALKS walks restart; one more searches");
      manual = 1'b1;  // start without a search
      man_cb = 7'd40;
      pin_cycles = 8'd2;
      max_walks = mw_list[i];
      bs_result = 7'd100;
      tick();
      to_run();
      walks_then_search(int'(mw_list[i]), "from the start");
      check(cb == 7'd100, "the new search's band");
      walks_then_search(int'(mw_list[i]), "after a search");
      en = 1'b0;
      tick();
      to_run();
      check(cb == 7'd40, "EN off and on: a manual start again");
      walks_then_search(int'(mw_list[i]), "after EN off and on");
    end
    // with SEARCH_DIS: FAIL at the end of the walk's direction
    foreach (fail_end[i]) begin
      do_reset();
      begin_case($sformatf("max_walks_fail_%0d", fail_end[i]), "walks > MAX_WALKS with SEARCH_DIS -> FAIL");
      search_dis = 1'b1;
      man_cb = 7'd60;
      pin_cycles = 8'd2;
      max_walks = 8'd1;
      tick();
      to_run();
      set_int(fail_end[i] == 7'd0 ? fx(3.0) : fx(29.0));
      walk_ticks(2, fail_end[i] == 7'd0 ? 7'd59 : 7'd61, fail_end[i] == 7'd0 ? fx(16.5) : fx(15.5),
                 "walk 1");
      set_int(fail_end[i] == 7'd0 ? fx(3.0) : fx(29.0));
      ticks(2);
      check(state == S_FAIL && cal_fail && cb == fail_end[i] &&
            m_int == (fail_end[i] == 7'd0 ? 21'd0 : 21'h1FFFFF),
            $sformatf("walk 2 > 1: FAIL at band %0d (cb %0d, integral %h)", fail_end[i], cb, m_int));
    end

    // --- lol: relock in place; walks to 0 -------------------------------------------------------
    do_reset();
    begin_case("lol", "lol: gs_start_acq and ld_clear, stay in RUN, no restart, walks 0");
    search_dis = 1'b1;
    man_cb = 7'd70;
    pin_cycles = 8'd2;
    max_walks = 8'd2;
    tick();
    to_run();
    for (int k = 0; k < 2; k++) begin
      set_int(fx(29.0));
      walk_ticks(2, 7'(71 + k), fx(15.5), $sformatf("walk %0d before the lock", k + 1));
    end
    to_track();
    set_int(fx(15.0));
    ticks(2);
    mark();
    pulse_lol();
    e0 = cyc;  // lol sampled at this edge
    ticks(3);
    check(state == S_RUN && rstb && n_rstb_low == 0 && n_load == 0 && n_run == 4,
          $sformatf("relock in place: RUN, rstb 1, no load, run every cycle (%0d)", n_run));
    check(n_acq == 1 && ev_acq == e0 + 2 && n_clr == 1 && ev_clr == e0 + 2 && n_drop == 0,
          $sformatf("gs_start_acq and ld_clear at lol's edge + 2 (%0d at + %0d, %0d at + %0d), no ld_drop",
                    n_acq, ev_acq - e0, n_clr, ev_clr - e0));
    check(m_gear == 2'd0 && !m_lock, "acquisition gear, LOCK 0");
    for (int k = 0; k < 2; k++) begin  // walks back to 0: two walks again
      set_int(fx(29.0));
      walk_ticks(2, 7'(73 + k), fx(15.5), $sformatf("walk %0d after relock", k + 1));
    end
    set_int(fx(29.0));
    ticks(2);
    check(state == S_FAIL, "third walk after relock: FAIL (SEARCH_DIS)");

    // --- a walk is a relock in place: lol and drift in the cycle after, learn, arming ---------------
    do_reset();
    begin_case("walk_relock", "a walk with LOCK: a lol after it is not a relock; no drift in its next cycle; learn cancelled; drift armed");
    search_dis = 1'b1;
    man_cb = 7'd80;
    pin_cycles = 8'd2;
    max_walks = 8'd1;
    tick();
    to_run();
    to_track();
    hold_force = 1'b1;  // no drift step at 29.0
    mark();
    set_int(fx(29.0));
    tick();
    m_lol = 1'b1;  // lol in the walk's cycle: lol_q high in the cycle after the walk
    tick();
    m_lol = 1'b0;
    w_edge = cyc;
    check(state == S_RUN && cb == 7'd81 && m_int == fx(15.5) && gs_start_acq && ld_drop,
          $sformatf("walk with lol in its cycle: RUN, cb %0d want 81, integral %h want 15.5", cb, m_int));
    ticks(3);
    check(n_acq == 1 && ev_acq == w_edge + 1 && n_clr == 1 && n_drop == 1,
          $sformatf("lol after the walk: no second gs_start_acq or ld_clear (%0d, %0d)", n_acq, n_clr));
    hold_force = 1'b0;
    set_int(fx(29.0));
    ticks(2);
    check(state == S_FAIL && cb == 7'd127,
          $sformatf("walks kept at 1 through that lol: the next pin is walk 2 > MAX_WALKS 1, FAIL (state %0d)",
                    state));
    do_reset();
    search_dis = 1'b1;
    man_cb = 7'd80;
    pin_cycles = 8'd2;
    max_walks = 8'd8;
    tick();
    to_run();
    to_track();
    mark();
    set_int(fx(27.0));  // a drift step, then pinned in its hold-off
    tick();
    check(n_step == 1 && cb == 7'd81 && m_int == fx(13.5) && gs_step, "drift step at 27.0: cb 81, 13.5");
    tick();
    check(holding && m_lock, "hold-off running, LOCK kept");
    set_int(fx(29.0));
    walk_ticks(2, 7'd82, fx(15.5), "walk in the hold-off");
    check(!holding, "the walk ends the hold-off");
    ticks(30);
    check(width == 16'h6C00,
          $sformatf("a walk cancels the pending learn: width %h want 6C00 (a learn would give 11.5)",
                    width));
    to_track();
    write_width(16'h0800);  // 1.0
    set_int(fx(27.0));
    tick();
    check(n_step == 2 && cb == 7'd83 && m_int == fx(26.0), "drift step at 27.0 with width 1.0");
    through_holdoff(fx(28.0));  // learns 1.0; 28.0 is outside the re-arm window
    check(width == 16'h0800 && m_lock && m_gear == 2'd2, "learned 1.0, LOCK 1, tracking");
    set_int(fx(29.0));
    walk_ticks(2, 7'd84, fx(28.0), "walk with LOCK in tracking, disarmed, to 28.0");
    check(n_step == 2, $sformatf("no drift step in the cycle after the walk (LOCK still 1, tracking, 28.0): %0d steps",
                                 n_step));
    to_track();
    tick();
    check(n_step == 3 && cb == 7'd85 && m_int == fx(27.0),
          $sformatf("the walk armed the drift rule: a step at 28.0 once in tracking (cb %0d, integral %h)",
                    cb, m_int));

    // --- drift steps ---------------------------------------------------------------------------
    do_reset();
    begin_case("drift", "thresholds 27.0 and 5.0, width move, gs_step, LOCK kept, learn, re-arm");
    search_dis = 1'b1;
    man_cb = 7'd60;
    tick();
    to_run();
    to_track();
    mark();
    set_int(fx(27.0) - 21'd1);  // 26.99998
    ticks(5);
    check(n_step == 0 && cb == 7'd60 && n_load == 0, "26.99998: no step");
    set_int(fx(27.0));
    tick();
    check(cb == 7'd61 && m_int == fx(13.5) && state == S_RUN && gs_step,
          $sformatf("27.0: step up, cb %0d want 61, integral %h want 13.5", cb, m_int));
    tick();
    check(n_step == 1 && m_lock && n_drop == 0 && n_acq == 0 && n_rstb_low == 0 && holding &&
          m_gear == 2'd1, "one gs_step, LOCK kept, no restart, settling with hold-off");
    // hold-off: the width is learned at its end, from the integral of that cycle
    set_int(fx(15.0));
    k_a = 0;
    while (holding) begin
      if (width != 16'h6C00) k_a++;
      tick();
    end
    set_int(fx(14.0));
    check(k_a == 0 && width == 16'h6C00, "width unchanged through the hold-off");
    tick();
    check(width == 16'h6800, $sformatf("learned width %h, want 27.0 - 14.0 = 13.0 (6800)", width));
    tick();  // re-armed at 14.0
    set_int(fx(27.0));
    tick();
    check(n_step == 2 && cb == 7'd62 && m_int == fx(14.0),
          $sformatf("second step with the learned width 13.0: integral %h want 14.0", m_int));
    // re-arm only inside [6.0, 26.0]
    through_holdoff(fx(26.0) + 21'd1);  // learns 0.99998 -> 1.0
    check(width == 16'h0800, $sformatf("learned 0.99998 saturates to 1.0 (%h)", width));
    ticks(2);
    set_int(fx(27.0));
    ticks(3);
    check(n_step == 2 && cb == 7'd62, "not re-armed at 26.00002: no step at 27.0");
    set_int(fx(26.0));
    tick();
    set_int(fx(27.0));
    tick();
    check(n_step == 3 && cb == 7'd63 && m_int == fx(26.0), "re-armed at 26.0: a step at 27.0");
    through_holdoff(fx(12.0));
    check(width == 16'h7800, $sformatf("learned %h, want 27.0 - 12.0 = 15.0 (7800)", width));
    // down: 5.00002 no step, 5.0 a step; learned with the other sign
    tick();
    set_int(fx(5.0) + 21'd1);
    ticks(4);
    check(n_step == 3 && cb == 7'd63, "5.00002: no step");
    set_int(fx(5.0));
    tick();
    check(n_step == 4 && cb == 7'd62 && m_int == fx(20.0),
          $sformatf("5.0: step down, cb %0d want 62, integral %h want 5.0 + 15.0", cb, m_int));
    through_holdoff(fx(20.25));
    check(width == 16'h7A00, $sformatf("learned %h, want 20.25 - 5.0 = 15.25 (7A00)", width));
    tick();
    set_int(fx(5.0));
    tick();
    check(n_step == 5 && cb == 7'd61 && m_int == fx(20.25), "step down with the width 15.25");
    through_holdoff(fx(6.0) - 21'd1);  // 5.99998: outside
    ticks(2);
    set_int(fx(5.0));
    ticks(3);
    check(n_step == 5, "not re-armed at 5.99998: no step at 5.0");
    set_int(fx(6.0));
    tick();
    set_int(fx(5.0));
    tick();
    check(n_step == 6 && cb == 7'd60, "re-armed at 6.0: a step down at 5.0");
    check(m_lock && n_drop == 0 && n_acq == 0 && n_clr == 0 && n_rstb_low == 0 && state == S_RUN,
          "six drift steps: LOCK kept, no drop, no restart, no relock");
    through_holdoff(fx(16.0));
    tick();

    // --- drift: saturation of the moved integral, learned-width saturation, no-step conditions ------
    begin_case("drift_limits", "moved integral saturated to [3, 29]; width saturated to [1, 31]; no step off tracking");
    write_width(16'hD000);  // 26.0
    mark();
    set_int(fx(27.0));
    tick();
    check(n_step == 1 && m_int == fx(3.0), $sformatf("27.0 - 26.0 saturates to 3.0 (%h)", m_int));
    through_holdoff(fx(26.75));  // learn |27 - 26.75| = 0.25 -> 1.0
    check(width == 16'h0800, $sformatf("learned 0.25 saturates to 1.0 (%h)", width));
    set_int(fx(16.0));
    tick();
    write_width(16'hD000);
    set_int(fx(5.0));
    tick();
    check(n_step == 2 && m_int == fx(29.0), $sformatf("5.0 + 26.0 saturates to 29.0 (%h)", m_int));
    through_holdoff(fx(16.0));
    tick();
    set_int(fx(31.5));  // >= 27: a step from 31.5
    tick();
    check(n_step == 3, "step from 31.5");
    through_holdoff(fx(0.25));  // learn 31.25 -> 31.0
    check(width == 16'hF800, $sformatf("learned 31.25 saturates to 31.0 (%h)", width));
    // a lol during the hold-off cancels the learn
    set_int(fx(16.0));
    tick();
    write_width(16'h6C00);
    set_int(fx(27.0));
    tick();
    check(n_step == 4, "step before the cancelled learn");
    ticks(3);
    pulse_lol();
    set_int(fx(20.0));
    ticks(30);
    check(width == 16'h6C00, $sformatf("lol in the hold-off: no learn (%h)", width));
    // no step: LOCK 0, settling gear, holding, band end
    mark();
    set_int(fx(27.0));
    ticks(3);
    check(n_step == 0, "no step with LOCK 0 in acquisition");
    pulse_qual();  // LOCK 1, settling
    set_int(fx(27.0));
    ticks(3);
    check(n_step == 0 && m_gear == 2'd1 && m_lock, "no step in settling");
    pulse_qual();  // tracking
    ticks(1);
    check(n_step == 1, "step once in tracking");
    set_int(fx(27.0));
    ticks(5);
    check(n_step == 1 && holding, "no second step while holding");
    through_holdoff(fx(16.0));
    tick();  // re-armed
    // gear 3 acts as tracking
    m_gear = 2'd3;
    set_int(fx(27.0));
    tick();
    check(n_step == 2, "gear 3: a step");
    // LOCK 0 in a tracking gear, holding in a tracking gear (gear override): no step
    through_holdoff(fx(16.0));
    tick();  // re-armed
    m_gear = 2'd2;
    m_lock = 1'b0;
    set_int(fx(27.0));
    ticks(3);
    check(n_step == 2, "no step with LOCK 0 in tracking");
    m_lock = 1'b1;
    tick();
    check(n_step == 3, "a step once LOCK is 1");
    through_holdoff(fx(16.0));
    tick();
    hold_force = 1'b1;
    set_int(fx(27.0));
    ticks(3);
    check(n_step == 3 && m_gear == 2'd2, "no step while holding, in tracking");
    hold_force = 1'b0;
    tick();
    check(n_step == 4, "a step once holding is 0");

    do_reset();
    begin_case("drift_ends", "at band 127 (>= 27.0) and band 0 (<= 5.0) no step");
    foreach (end_cb[i]) begin
      do_reset();
      search_dis = 1'b1;
      man_cb = end_cb[i];
      pin_cycles = 8'd200;
      tick();
      to_run();
      to_track();
      mark();
      set_int(end_cb[i] == 7'd0 ? fx(5.0) : fx(27.0));
      ticks(10);
      check(n_step == 0 && cb == end_cb[i] && state == S_RUN,
            $sformatf("band %0d: no drift step outward", end_cb[i]));
      set_int(end_cb[i] == 7'd0 ? fx(27.0) : fx(5.0));
      tick();
      check(n_step == 1 && cb == (end_cb[i] == 7'd0 ? 7'd1 : 7'd126),
            $sformatf("band %0d: a drift step inward", end_cb[i]));
    end

    // --- width_wr ---------------------------------------------------------------------------------
    do_reset();
    begin_case("width_wr", "a WIDTH write sets width at its edge");
    tick();
    width_wr = 1'b1;
    width_wdata = 16'h1234;
    check(width == 16'h6C00, "before the edge: 13.5");
    tick();
    width_wr = 1'b0;
    check(width == 16'h1234, $sformatf("after the edge: %h want 1234", width));
    ticks(3);
    check(width == 16'h1234, "held");

    // --- EN = 0 in every state --------------------------------------------------------------------
    begin_case("en_off", "EN = 0 in each state: IDLE at the next edge");
    for (int s = 0; s < 8; s++) begin
      do_reset();
      settle_cycles = (s == 1) ? 16'd20 : 16'd0;
      search_dis = (s >= 3 && s <= 5);
      restart_dis = 1'b0;
      man_cb = 7'd21;
      man_ft = 16'h4800;  // 9.0
      bs_fail_cfg = (s == 6);
      bs_result = (s == 6) ? 7'd0 : 7'd90;
      pin_cycles = 8'd2;
      tick();
      en = 1'b1;
      case (s)
        0: ;  // IDLE: EN dropped at once below
        1: wait_state(S_SETTLE, 5, took);
        2: begin
          wait_state(S_SEARCH, 5, took);
          ticks(5);
        end
        3: wait_state(S_RESTART, 5, took);  // RSTB low phase
        4: begin
          wait_state(S_RESTART, 5, took);
          tick();  // pulse phase
        end
        5: begin
          wait_state(S_RUN, 10, took);
          ticks(3);
        end
        6: wait_state(S_FAIL, 300, took);
        default: begin  // RUN after a search, locked
          wait_state(S_RUN, 300, took);
          pulse_qual();
        end
      endcase
      mark();
      en = 1'b0;
      tick();
      check(state == S_IDLE && cb == 7'd21 && m_int == fx(9.0) && !cal_fail && rstb == 1'b0,
            $sformatf("EN = 0 in case %0d: state %0d cb %0d integral %h cal_fail %b", s, state, cb,
                      m_int, cal_fail));
      if (s >= 1) begin
        tick();
        check(n_drop == 1 && !m_lock, $sformatf("EN = 0 from case %0d: one ld_drop, LOCK 0", s));
      end
    end

    // --- a search left running by EN = 0 is waited out ------------------------------------------
    do_reset();
    begin_case("search_wait", "EN = 0 mid-search, EN = 1: start only once the old search ends, its done ignored");
    bs_t = 10;
    bs_result = 7'd20;
    fol_on = 1'b0;
    tick();
    en = 1'b1;
    wait_state(S_SEARCH, 5, took);
    ticks(20);
    en = 1'b0;
    tick();
    en = 1'b1;
    mark();
    bs_result = 7'd100;  // the old search (already on its path) still ends on its own band
    tick();
    check(state == S_SEARCH && !search_start, "SEARCH waits while the old search is busy");
    cnt = 0;
    while (bs_busy && cnt < 200) begin
      cnt++;
      check(!search_start, "no start while busy");
      tick();
    end
    tick();
    check(n_start == 1, $sformatf("one start after the old search ended (%0d)", n_start));
    wait_state(S_RESTART, 200, took);
    check(cb == 7'd100, $sformatf("the new search's band (cb %0d)", cb));

    // --- every cycle -------------------------------------------------------------------------------
    begin_case("every_cycle", "X-free outputs, ld_active = lf_run");
    check(x_bad == 0, $sformatf("outputs X-free at every cycle out of reset (%0d bad of %0d)", x_bad,
                                x_cycles));
    check(act_bad == 0, $sformatf("ld_active equals lf_run at every cycle (%0d bad)", act_bad));

    $display("%0d passed, %0d failed", passed, failed);
`ifdef __ICARUS__
    $finish_and_return(failed != 0);
`else
    if (failed != 0) $fatal(1);
    $finish;
`endif
  end

endmodule
