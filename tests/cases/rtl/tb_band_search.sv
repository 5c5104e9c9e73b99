`timescale 1ns / 1ps
// tb_band_search: self-checking bench of band_search (Icarus: iverilog -g2012).
//   iverilog -g2012 -Wall -o tb_band_search.vvp tests/cases/rtl/tb_band_search.sv rtl/band_search.sv
//   vvp -n tb_band_search.vvp
// The bench models the DCO's CNT clock (750 MHz near the target): its period is real-valued
// (edges placed on an absolute real time, so rounding to 1 ps does not accumulate) and follows
// the band the search drives. CNT is gated by cnten, as div15_tspc does (one case runs it free).
// Two DCO models:
//   - line: count(band) = 1920 + k * (b0 - band), k ~ 2 counts a band, continuous phase not
//     aligned to REFB; the target band is the band whose count is nearest 1920.
//   - table: count(band) from a table; at every band change CNT's phase is set so that its
//     rises fall half a period from the window's edges, so each window holds exactly the
//     table's count (known answers for the rules at and beside each limit).
// Every search is checked trial by trial: the trial sequence follows the SAR rule on the counts
// the DUT read; BAND_WAIT (11), window (256) and read (4) in REFB cycles from the band change
// (through the DUT's window enable `win` and counter `ctr`); the count read equals the stopped
// counter, the bench's own count of CNT rises inside the window within 1 (exact in the table
// model); cnten == busy every cycle; done one cycle; the band and fail from the rules (best
// band, tie to the earlier trial, band-0 trial, fail at both ends); band and fail held after done.
// Last line: "N passed, M failed" (counts of checks); exit status 1 on a failure.
module tb_band_search;
  localparam int TARGET = 1920;
  localparam int TRIAL = 272;  // REFB cycles a trial: 11 + 256 + 4 + 1

  logic clk = 1'b0;
  always #5 clk = ~clk;  // REFB, 100 MHz, rises at 5 + 10n ns

  logic rst_n, start;
  logic cnt, cnt_raw;
  logic busy, done, fail, cnten;
  logic [6:0] band;
  logic [11:0] count;

  band_search dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cnt  (cnt),
      .start(start),
      .busy (busy),
      .done (done),
      .band (band),
      .fail (fail),
      .cnten(cnten)
  );
  assign count = dut.count;  // the last count read (internal)

  int passed = 0, failed = 0;
  string cname = "none";

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", cname, what);
    end
  endtask

  // An X or Z on any output. (Icarus 13 gives $isunknown of a concatenation as 1 whatever
  // its bits are, so the bench reduces the outputs with XOR instead.)
  function automatic bit outs_x();
    outs_x = ((^{busy, done, band, fail, cnten, count}) === 1'bx);
  endfunction

  function automatic real rabs(input real x);
    rabs = (x < 0.0) ? -x : x;
  endfunction

  function automatic int iabs(input int x);
    iabs = (x < 0) ? -x : x;
  endfunction

  // ---------------------------------------------------------------- DCO model (CNT)
  int  mode = 0;  // 0 line, 1 table
  real b0 = 64.0, kk = 2.0;  // line model
  int  tab[128];  // table model
  bit  gate = 1'b1;  // 1: CNT runs only while cnten is high
  real hp = 1280.0 / 1920.0;  // CNT half period, ns
  real t_next = 0.0;  // next CNT edge, ns (absolute)

  assign cnt = cnt_raw & (gate ? cnten : 1'b1);

  function automatic real count_nom(input int b);
    count_nom = (mode == 0) ? 1920.0 + kk * (b0 - b) : real'(tab[b]);
  endfunction

  // The generator wakes at t_wake and toggles CNT only if t_next still equals it; a new phase
  // moves t_next past the pending wake, which then only re-arms the wait.
  real t_wake = 0.0;
  initial begin
    cnt_raw = 1'b0;
    t_next  = 0.137;
    forever begin
      t_wake = t_next;
      if (t_wake > $realtime) #(t_wake - $realtime);
      if (t_next == t_wake) begin
        cnt_raw = ~cnt_raw;
        t_next  = t_next + hp;
      end
    end
  end

  // CNT for band b from t_ref (the REFB edge that drives b). Table model: a rise half a period
  // after t_ref + 100 ns (the window's start), so the window's edges are P/2 from CNT's rises;
  // the first new rise comes after the generator's pending wake.
  task automatic dco_set(input int b, input real t_ref);
    real p, t, after;
    hp = 1280.0 / count_nom(b);
    if (mode == 1) begin
      p = 2.0 * hp;
      after = (t_wake > $realtime) ? t_wake : $realtime;
      t = t_ref + 100.0 + p / 2.0;
      t = t - p * $floor((t - after) / p);
      if (t <= after) t = t + p;
      cnt_raw = 1'b0;
      t_next  = t;
    end
  endtask

  // Line model: a new phase, ph ns after the pending wake.
  task automatic dco_phase(input real ph);
    t_next = ((t_wake > $realtime) ? t_wake : $realtime) + ph;
  endtask

  always @(band) if ((^band) !== 1'bx) dco_set(int'(band), $realtime);

  // The bench's count: CNT rises while the DUT's window enable is high.
  int edges_in_win = 0;
  always @(posedge cnt) if (dut.win === 1'b1) edges_in_win++;
  always @(posedge dut.win) edges_in_win = 0;

  // The enable's two sync flops: the counter's first toggle is on the 3rd CNT rise after the
  // window opens, its last on the 2nd rise after it closes.
  int r_open = 0, r_close = 0, first_at = -1, last_at = -1;
  always @(posedge dut.win) begin
    r_open   = 0;
    first_at = -1;
  end
  always @(negedge dut.win) begin
    r_close = 0;
    last_at = -1;
  end
  always @(posedge cnt) begin
    r_open++;
    r_close++;
  end
  always @(dut.ctr) begin
    if (dut.win === 1'b1 && first_at < 0 && dut.ctr == 12'd1) first_at = r_open;
    if (dut.win === 1'b0 && dut.ctr_clr_n === 1'b1) last_at = r_close;
  end

  task automatic fill_line(input int bref, input int cref, input int slope);  // cref + s*(bref-b)
    for (int b = 0; b < 128; b++) tab[b] = cref + slope * (bref - b);
  endtask

  // Crossing between r and r+1: count(r) = T + d1, count(r+1) = T - d2, 3 counts a band beyond.
  task automatic fill_step(input int r, input int d1, input int d2);
    for (int b = 0; b < 128; b++)
      tab[b] = (b <= r) ? TARGET + d1 + 3 * (r - b) : TARGET - d2 - 3 * (b - r - 1);
  endtask

  // ---------------------------------------------------------------- one search
  int n_tr, s_len;
  int tr_band[10], tr_count[10];
  logic [6:0] s_band;
  logic s_fail;
  bit spur[0:4095];  // start pulses while busy, by REFB edge from the start
  int abort_at = -1;  // >= 0: return at this edge, search still running

  task automatic search();
    int cyc, t_band, t_rise, t_fall, ctr_stop, prev_count, bench_edges, last_band;
    int bad_cnten, bad_x, m_kept, m_bit, exp_trial, best_d, best_b, exp_band, c, b;
    bit in_win, m_end, m_extra;
    logic exp_fail;
    n_tr = 0;
    bad_cnten = 0;
    bad_x = 0;
    in_win = 1'b0;
    t_band = 0;
    t_rise = -1000;
    t_fall = -1000;
    ctr_stop = 0;
    m_kept = 0;
    m_bit = 6;
    m_extra = 1'b0;
    m_end = 1'b0;
    exp_trial = 64;
    best_d = 1 << 20;
    best_b = -1;
    exp_fail = 1'b0;

    @(negedge clk);
    check(busy === 1'b0 && cnten === 1'b0 && done === 1'b0,
          $sformatf("idle before start: busy 0 cnten 0 done 0, got %b %b %b", busy, cnten, done));
    dco_set(64, $realtime + 5.0);  // the start edge drives band 64
    start = 1'b1;
    @(posedge clk);
    #1;
    cyc = 0;
    check(busy === 1'b1 && cnten === 1'b1 && band === 7'd64 && done === 1'b0,
          $sformatf("edge after start: busy 1 cnten 1 band 64 done 0, got %b %b %0d %b", busy,
                    cnten, band, done));
    prev_count = int'(count);
    last_band = 64;
    while (cyc < 9 * TRIAL) begin
      @(negedge clk);
      start = spur[cyc+1];
      @(posedge clk);
      #1;
      cyc++;
      if (cnten !== busy) bad_cnten++;
      if (outs_x()) bad_x++;
      if (cyc == abort_at) return;
      if (done === 1'b1) break;
      if (busy !== 1'b1) begin
        check(1'b0, $sformatf("busy fell at edge %0d with no done", cyc));
        break;
      end
      if (int'(band) != last_band) begin
        t_band = cyc;
        last_band = int'(band);
      end
      if (dut.win === 1'b1 && !in_win) begin
        in_win = 1'b1;
        t_rise = cyc;
        check(t_rise - t_band == 11, $sformatf(
              "band %0d: window opens 11 REFB cycles after the band, got %0d", band, t_rise - t_band));
      end
      if (dut.win !== 1'b1 && in_win) begin
        in_win = 1'b0;
        t_fall = cyc;
        bench_edges = edges_in_win;
        check(t_fall - t_rise == 256, $sformatf(
              "band %0d: window 256 REFB cycles, got %0d", band, t_fall - t_rise));
      end
      if (cyc == t_fall + 1) ctr_stop = int'(dut.ctr);
      if (cyc == t_fall + 3) begin
        check(int'(dut.ctr) == ctr_stop, $sformatf(
              "band %0d: counter stopped 1 cycle after the window (%0d), got %0d at 3", band,
              ctr_stop, dut.ctr));
        check(int'(count) == prev_count, $sformatf(
              "band %0d: count not read before 4 cycles after the window: %0d, got %0d", band,
              prev_count, count));
      end
      if (cyc == t_fall + 4) begin  // the read
        c = int'(count);
        b = int'(band);
        prev_count = c;
        check(c == ctr_stop, $sformatf("band %0d: count read = stopped counter %0d, got %0d", b,
                                       ctr_stop, c));
        check(iabs(c - bench_edges) <= 1, $sformatf(
              "band %0d: count within 1 of the bench's CNT rises in the window %0d, got %0d", b,
              bench_edges, c));
        if (mode == 1) begin
          check(c == tab[b], $sformatf("band %0d: count = table %0d, got %0d", b, tab[b], c));
          check(first_at == 3 && last_at == 2, $sformatf(
                "band %0d: two sync flops: counter's first toggle on CNT rise 3 after %s, %0d %0d",
                b, "the window opens, last on rise 2 after it closes; got", first_at, last_at));
        end else
          check(rabs(real'(bench_edges) - count_nom(b)) <= 1.0, $sformatf(
                "band %0d: bench's CNT rises %0d within 1 of the line %.2f", b, bench_edges,
                count_nom(b)));
        check(!m_end && b == exp_trial, $sformatf(
              "trial %0d: band %0d by the SAR rule, got %0d", n_tr, m_end ? -1 : exp_trial, b));
        if (n_tr < 10) begin
          tr_band[n_tr]  = b;
          tr_count[n_tr] = c;
        end
        n_tr++;
        // the rules, on the counts the DUT read
        if (iabs(c - TARGET) < best_d) begin
          best_d = iabs(c - TARGET);
          best_b = b;
        end
        if (!m_extra) begin
          if (c > TARGET) m_kept = b;
          if (m_bit > 0) begin
            m_bit--;
            exp_trial = m_kept | (1 << m_bit);
          end else if (m_kept == 0) begin
            m_extra = 1'b1;
            exp_trial = 0;
          end else begin
            m_end = 1'b1;
            exp_fail = (m_kept == 127) && (c > TARGET + 2);
          end
        end else begin
          m_end = 1'b1;
          exp_fail = c < TARGET - 2;
        end
      end
    end
    s_len = cyc;
    s_band = band;
    s_fail = fail;
    exp_band = exp_fail ? (m_extra ? 0 : 127) : best_b;
    check(done === 1'b1 && busy === 1'b0 && cnten === 1'b0, $sformatf(
          "done edge: done 1 busy 0 cnten 0, got %b %b %b", done, busy, cnten));
    check(m_end, $sformatf("done when the rules end the search, got done after trial %0d", n_tr));
    check(cyc == t_fall + 5, $sformatf(
          "done one cycle after the last read (edge %0d), got edge %0d", t_fall + 5, cyc));
    check(n_tr == (m_extra ? 8 : 7), $sformatf("%0d trials, got %0d", m_extra ? 8 : 7, n_tr));
    check(s_len == n_tr * TRIAL, $sformatf("search %0d REFB cycles, got %0d", n_tr * TRIAL,
                                           s_len));
    check(s_band === 7'(exp_band) && s_fail === exp_fail, $sformatf(
          "rules on the read counts: band %0d fail %b, got %0d %b", exp_band, exp_fail, s_band,
          s_fail));
    // band and fail held after done, done one cycle
    for (int i = 0; i < 6; i++) begin
      @(negedge clk);
      start = 1'b0;
      @(posedge clk);
      #1;
      if (cnten !== busy) bad_cnten++;
      if (outs_x()) bad_x++;
      check(done === 1'b0 && busy === 1'b0 && band === s_band && fail === s_fail, $sformatf(
            "%0d cycles after done: done 0 busy 0 band %0d fail %b held, got %b %b %0d %b",
            i + 1, s_band, s_fail, done, busy, band, fail));
    end
    check(bad_cnten == 0, $sformatf("cnten == busy every cycle: %0d cycles differ", bad_cnten));
    check(bad_x == 0, $sformatf("no X on outputs: %0d cycles with X", bad_x));
    for (int i = 0; i < 4096; i++) spur[i] = 1'b0;
  endtask

  function automatic string trials();
    string s;
    s = "";
    for (int i = 0; i < n_tr && i < 10; i++) s = {s, $sformatf(" %0d:%0d", tr_band[i], tr_count[i])};
    return s;
  endfunction

  task automatic report(input string extra);
    $display("case %s: band %0d fail %0d, %0d trials, search %0d REFB cycles (%.2f us)%s", cname,
             s_band, s_fail, n_tr, s_len, s_len * 0.01, extra);
  endtask

  // ---------------------------------------------------------------- cases
  // Line model: the search ends within one band of the band whose count is nearest 1920.
  task automatic line_case(input real tb0, input real tk, input real ph);
    int tgt;
    real e, be;
    mode = 0;
    b0 = tb0;
    kk = tk;
    dco_phase(ph);
    tgt = 0;
    be = 1.0e9;
    for (int b = 0; b < 128; b++) begin
      e = rabs(count_nom(b) - TARGET);
      if (e < be) begin
        be = e;
        tgt = b;
      end
    end
    cname = $sformatf("line_b0_%.1f_k%.2f", tb0, tk);
    search();
    check(iabs(int'(s_band) - tgt) <= 1 && s_fail == 1'b0, $sformatf(
          "band within 1 of %0d, no fail, got %0d fail %b", tgt, s_band, s_fail));
    report($sformatf(", target %0d, trials band:count%s", tgt, trials()));
  endtask

  // Line model beyond an end: fail at that end.
  task automatic line_fail(input real tb0, input int exp_band);
    mode = 0;
    b0 = tb0;
    kk = 2.0;
    dco_phase(0.411);
    cname = $sformatf("line_fail_b0_%.1f", tb0);
    search();
    check(s_fail === 1'b1 && int'(s_band) == exp_band, $sformatf(
          "fail at band %0d, got band %0d fail %b", exp_band, s_band, s_fail));
    report($sformatf(", count at the end %0d", tr_count[n_tr-1]));
  endtask

  // Table model with known answers.
  task automatic table_case(input string name, input int exp_band, input logic exp_fail,
                            input int exp_trials, input int exp_second);
    mode = 1;
    cname = name;
    search();
    check(int'(s_band) == exp_band && s_fail === exp_fail && n_tr == exp_trials, $sformatf(
          "known answer band %0d fail %b %0d trials, got %0d %b %0d", exp_band, exp_fail,
          exp_trials, s_band, s_fail, n_tr));
    if (exp_second >= 0)
      check(tr_band[1] == exp_second, $sformatf("second trial band %0d, got %0d", exp_second,
                                                 tr_band[1]));
    report($sformatf(", trials band:count%s", trials()));
  endtask

  task automatic idle_cycles(input int n);
    repeat (n) begin
      @(negedge clk);
      start = 1'b0;
    end
  endtask

  initial begin
    start = 1'b0;
    rst_n = 1'b1;
    for (int i = 0; i < 4096; i++) spur[i] = 1'b0;

    // ---- reset: asynchronous, no X on outputs after it, reset values
    cname = "reset";
    #12.3;
`ifndef VERILATOR  // two-state: no X to see
    check(outs_x(), "before the first reset the outputs are X (the bench's X test sees them)");
`endif
    rst_n = 1'b0;
    #0.1;
    check(!outs_x(), $sformatf(
          "no X at once after reset (async), got busy %b done %b band %b fail %b cnten %b count %b",
          busy, done, band, fail, cnten, count));
    check(busy === 1'b0 && done === 1'b0 && band === 7'd64 && fail === 1'b0 && cnten === 1'b0 &&
          count === 12'd0 && dut.win === 1'b0 && dut.ctr === 12'd0 && dut.ctr_clr_n === 1'b0,
          $sformatf("%s, got %b %b %0d %b %b %0d %b %0d %b",
                    "reset values busy 0 done 0 band 64 fail 0 cnten 0 count 0 win 0 ctr 0 clr_n 0",
                    busy, done, band, fail, cnten, count, dut.win, dut.ctr, dut.ctr_clr_n));
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    begin
      int bad;
      bad = 0;
      repeat (8) begin
        @(posedge clk);
        #1;
        if (outs_x() || busy || done || cnten ||
            band != 7'd64)
          bad++;
      end
      check(bad == 0, $sformatf("8 cycles after release: idle, no X, band 64: %0d bad", bad));
    end
    $display("case reset: outputs 0 (band 64) and X-free from the reset's assertion, idle after release");

    // ---- the SAR's keep/clear rule at the target: count = TARGET clears, TARGET+1 keeps
    fill_line(64, TARGET, 2);  // count(64) = 1920
    table_case("sar_count_eq_target", 64, 1'b0, 7, 32);
    fill_line(64, TARGET + 1, 2);  // count(64) = 1921; count(65) = 1919 ties, earlier kept
    table_case("sar_count_target_plus1", 64, 1'b0, 7, 96);

    // ---- best of trials, unequal candidates in both orders, and the tie rule
    fill_step(63, 1, 2);  // 64 (d2) tried first, 63 (d1) last
    table_case("best_later_trial_nearer", 63, 1'b0, 7, 32);
    fill_step(63, 2, 1);  // 64 (d1) first, 63 (d2) last
    table_case("best_earlier_trial_nearer", 64, 1'b0, 7, 32);
    fill_step(64, 1, 2);  // 64 (d1) first, 65 (d2) last
    table_case("best_earlier_trial_nearer_up", 64, 1'b0, 7, 96);
    fill_step(64, 2, 1);  // 64 (d2) first, 65 (d1) last
    table_case("best_later_trial_nearer_up", 65, 1'b0, 7, 96);
    fill_step(63, 1, 1);  // tie: 64 first, 63 last -> 64
    table_case("tie_earlier_kept_above", 64, 1'b0, 7, 32);
    fill_step(64, 1, 1);  // tie: 64 first, 65 last -> 64
    table_case("tie_earlier_kept_below", 64, 1'b0, 7, 96);
    fill_step(37, 2, 1);  // 38 (d1) before 37 (d2) -> 38
    table_case("best_mid_range_38", 38, 1'b0, 7, 32);
    fill_step(90, 1, 2);  // 90 (d1) before 91 (d2) -> 90
    table_case("best_mid_range_90", 90, 1'b0, 7, 96);

    // ---- the extra band-0 trial, and the low end's fail limit (TARGET - 2)
    fill_line(0, TARGET - 1, 2);  // all cleared; band 0 1919 (d1), band 1 1917
    table_case("band0_trial_wins", 0, 1'b0, 8, 32);
    check(tr_band[7] == 0, $sformatf("eighth trial at band 0, got %0d", tr_band[7]));
    fill_line(1, TARGET, 3);  // band 1 1920 (d0); band 0 1923
    tab[0] = TARGET + 3;
    table_case("band0_trial_loses", 1, 1'b0, 8, 32);
    fill_line(0, TARGET - 2, 2);  // count(0) = 1918 = TARGET-2: no fail
    table_case("low_end_no_fail_at_T-2", 0, 1'b0, 8, 32);
    fill_line(0, TARGET - 3, 2);  // count(0) = 1917 = TARGET-3: fail
    table_case("low_end_fail_at_T-3", 0, 1'b1, 8, 32);
    fill_line(0, 1900, 0);  // flat: best would be 64 (first of ties); fail sets band 0
    table_case("low_end_fail_flat", 0, 1'b1, 8, 32);
    fill_line(0, 600, 0);  // far too slow
    table_case("low_end_fail_far", 0, 1'b1, 8, 32);

    // ---- the high end's fail limit (TARGET + 2)
    fill_line(127, TARGET + 2, 2);  // count(127) = 1922: no fail, band 127
    table_case("high_end_no_fail_at_T+2", 127, 1'b0, 7, 96);
    fill_line(127, TARGET + 3, 2);  // count(127) = 1923: fail
    table_case("high_end_fail_at_T+3", 127, 1'b1, 7, 96);
    fill_line(127, 3000, 0);  // flat 3000 (bit 11 of the counter): fail, band 127
    table_case("high_end_fail_flat_3000", 127, 1'b1, 7, 96);
    fill_line(127, TARGET + 2, 0);  // flat 1922: no fail; every trial d2 -> the first, 64
    table_case("high_end_flat_T+2_tie", 64, 1'b0, 7, 96);

    // ---- targets across the range, line model, phases not aligned to REFB
    line_case(0.0, 2.0, 0.137);
    line_case(1.0, 2.0, 0.291);
    line_case(63.0, 2.0, 0.519);
    line_case(64.0, 2.0, 0.777);
    line_case(126.0, 2.0, 1.013);
    line_case(127.0, 2.0, 0.333);
    line_case(5.3, 1.9, 0.601);
    line_case(17.8, 2.1, 0.222);
    line_case(31.2, 2.2, 0.900);
    line_case(42.0, 1.95, 0.048);
    line_case(77.6, 2.05, 0.455);
    line_case(90.1, 2.0, 1.201);
    line_case(100.4, 1.9, 0.707);
    line_case(111.9, 2.15, 0.365);
    line_case(120.0, 2.0, 0.812);
    line_fail(-2.0, 0);  // count(0) ~ 1916
    line_fail(129.0, 127);  // count(127) ~ 1924

    // ---- start ignored while busy: pulses in the wait, window, read and decide phases
    fill_line(64, TARGET, 2);
    spur[5] = 1'b1;
    spur[150] = 1'b1;
    spur[268] = 1'b1;
    spur[272] = 1'b1;
    spur[1000] = 1'b1;
    spur[1904] = 1'b1;
    mode = 1;
    cname = "start_ignored_while_busy";
    search();
    check(s_band == 7'd64 && tr_band[1] == 32 && n_tr == 7 && s_len == 7 * TRIAL, $sformatf(
          "as sar_count_eq_target: band 64, second 32, 7 trials, 1904 cycles; got %0d %0d %0d %0d",
          s_band, tr_band[1], n_tr, s_len));
    report(", start pulsed at edges 5 150 268 272 1000 1904 of the search");

    // ---- start taken in the cycle done is high (not busy)
    begin
      logic got;
      fill_line(64, TARGET, 2);
      mode = 1;
      cname = "start_in_done_cycle";
      abort_at = -1;
      @(negedge clk);
      dco_set(64, $realtime + 5.0);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      wait (done === 1'b1);
      @(negedge clk);
      start = 1'b1;  // sampled at the edge after done's
      @(posedge clk);
      #1;
      got = busy;
      @(negedge clk);
      start = 1'b0;
      check(got === 1'b1 && band === 7'd64 && done === 1'b0, $sformatf(
            "start in the done cycle begins a search: busy 1 band 64, got %b %0d", got, band));
      $display("case start_in_done_cycle: a start in the cycle done is high begins a search");
      // reset mid-search (asynchronous, between edges) with CNT free-running
      cname = "reset_mid_search";
      gate = 1'b0;
      repeat (150) @(posedge clk);
      #3.3;
      check(dut.win === 1'b1 && dut.ctr > 0, $sformatf(
            "counting in the window before the reset, got win %b ctr %0d", dut.win, dut.ctr));
      rst_n = 1'b0;
      #0.1;
      check(busy === 1'b0 && cnten === 1'b0 && done === 1'b0 && fail === 1'b0 && band === 7'd64 &&
            count === 12'd0 && dut.win === 1'b0 && dut.ctr === 12'd0, $sformatf(
            "idle at once, cnten 0, counter cleared; got busy %b cnten %b band %0d win %b ctr %0d",
            busy, cnten, band, dut.win, dut.ctr));
      repeat (3) @(posedge clk);
      @(negedge clk) rst_n = 1'b1;
      begin
        int bad;
        bad = 0;
        repeat (300) begin
          @(posedge clk);
          #1;
          if (busy !== 1'b0 || cnten !== 1'b0 || done !== 1'b0 || band !== 7'd64 ||
              dut.win !== 1'b0 || dut.ctr !== 12'd0)
            bad++;
        end
        check(bad == 0, $sformatf(
              "300 cycles after release: idle, cnten 0, counter clear (CNT free); %0d bad", bad));
      end
      $display("case reset_mid_search: idle at once in the window, cnten 0, counter clear %s",
               "while CNT runs free, 300 cycles idle after release");
    end

    // ---- after the reset, a search with CNT free-running (not gated) gives the same answer
    fill_line(64, TARGET, 2);
    table_case("after_reset_cnt_free", 64, 1'b0, 7, 32);
    gate = 1'b1;

    // ---- the window's length seen from the count alone: 256 cycles x 7.5 = 1920 exactly
    fill_line(64, TARGET, 0);  // flat 1920: every trial reads 1920, all cleared, band 0 trial
    table_case("flat_target_band0_trial", 64, 1'b0, 8, 32);

    $display("%0d passed, %0d failed", passed, failed);
`ifdef __ICARUS__
    $finish_and_return(failed != 0);
`else
    $finish;
`endif
  end
endmodule
