`timescale 1ns / 1ps
// tb_lock_detect: self-checking bench of lock_detect (iverilog -g2012).
//   iverilog -g2012 -Wall -o tb.vvp tests/cases/rtl/tb_lock_detect.sv rtl/lock_detect.sv
//   vvp -n tb.vvp
// Directed cases with known answers (the cycle of each qual and lol counted from the stimulus),
// each limit on both sides (limit good, limit+1 bad), both signs, every gear; lock_en (a qual
// sets LOCK only with it); the slip (in the tracking gear only, the third run in a row longer
// than run_trk / 4, at least 1, ending at a toggle, and each one after it): at the quarter and
// one past it, the quarter's floor (run_trk 3), no slip in the
// acquisition, settling or step gear, the row broken by a short run, a clear or a gear change,
// through holdoff and with LOCK 0, and on a drop cycle; then random stimulus against the bench's
// own model of the rules (rtl/lock_detect.sv header). Outputs X-free at every cycle.
// Last line: "N passed, M failed"; exit status 1 on a failure.
module tb_lock_detect;
  logic clk = 1'b0;
  always #5 clk = ~clk;  // REFB, 100 MHz

  logic rst_n, active, clear, late_q, early_q, int_lo, int_hi, holdoff, drop, lock_en;
  logic [1:0] gear;
  logic [15:0] lock_cnt, run_trk;
  logic [7:0] run_acq, run_set;
  logic lock, qual, lol;

  lock_detect dut (
      .clk(clk),
      .rst_n(rst_n),
      .active(active),
      .clear(clear),
      .late_q(late_q),
      .early_q(early_q),
      .int_lo(int_lo),
      .int_hi(int_hi),
      .gear(gear),
      .lock_cnt(lock_cnt),
      .run_acq(run_acq),
      .run_set(run_set),
      .run_trk(run_trk),
      .holdoff(holdoff),
      .drop(drop),
      .lock_en(lock_en),
      .lock(lock),
      .qual(qual),
      .lol(lol)
  );

  int passed = 0, failed = 0, c_passed = 0, c_failed = 0;
  string cname = "none";
  int cycles = 0, x_bad = 0, model_bad = 0, pair_bad = 0;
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
  int m_run, m_count;
  bit m_tog;  // a toggle among the good cycles counted
  bit m_sgn, m_lock, m_qual, m_lol;
  int m_longs;  // runs in a row longer than run_trk / 4 ended at a toggle in tracking (held at 3)
  int m_slips;  // lol given by a slip alone (run within the limit), for the random coverage

  function automatic int lim(input logic [1:0] g);
    lim = (g == 2'd0) ? int'(run_acq) : (g == 2'd1) ? int'(run_set) : int'(run_trk);
  endfunction

  task automatic model_reset();
    m_run = 0;
    m_sgn = 0;
    m_count = 0;
    m_tog = 0;
    m_lock = 0;
    m_qual = 0;
    m_lol = 0;
    m_longs = 0;
  endtask

  task automatic model_edge();
    int rn;
    bit sg, too_long, good, tg, long_end, slip;
    if (!rst_n) begin
      model_reset();
      return;
    end
    m_qual = 0;
    m_lol = 0;
    rn = m_run;
    sg = m_sgn;
    tg = (late_q !== early_q) && m_run != 0 && early_q != m_sgn;  // a toggle
    if (late_q !== early_q) begin
      if (m_run != 0 && early_q == m_sgn) rn = (m_run >= 65536) ? 65536 : m_run + 1;
      else rn = 1;
      sg = early_q;
    end
    too_long = rn > lim(gear);
    good = !too_long && !int_lo && !int_hi;
    // a toggle ends the run before it: in the tracking gear (2) only, a long one past the
    // quarter of run_trk; the third long one in a row (two just before it) is a slip. A toggle
    // ending a shorter run, or ending one outside the tracking gear, clears the row.
    long_end = tg && (gear == 2'd2) && (m_run > ((int'(run_trk) / 4 > 1) ? int'(run_trk) / 4 : 1));
    slip = long_end && (m_longs >= 2);
    if (clear) begin
      m_run = 0;
      m_count = 0;
      m_tog = 0;
      m_longs = 0;
      if (drop) m_lock = 0;
    end else if (drop) begin
      m_count = 0;
      m_tog = 0;
      m_lock = 0;
      if (active) begin
        m_run = rn;
        m_sgn = sg;
        if (tg) m_longs = long_end ? ((m_longs >= 3) ? 3 : m_longs + 1) : 0;
      end
    end else if (active) begin
      m_run = rn;
      m_sgn = sg;
      if (tg) m_longs = long_end ? ((m_longs >= 3) ? 3 : m_longs + 1) : 0;
      if (m_lock && !holdoff && (too_long || slip)) begin
        if (!too_long) m_slips++;
        m_lol = 1;
        m_lock = 0;
        m_count = 0;
        m_tog = 0;
      end else if (late_q === early_q) m_count = m_count;  // no decision: the count holds
      else if (!good) begin
        m_count = 0;
        m_tog = 0;
      end else if (m_count + 1 >= int'(lock_cnt) && (m_tog || tg)) begin
        m_qual = 1;
        m_lock = m_lock | lock_en;
        m_count = 0;
        m_tog = 0;
      end else if (m_count + 1 >= int'(lock_cnt)) m_count = m_count;  // no toggle yet: held
      else begin
        m_count++;
        m_tog = m_tog | tg;
      end
    end
  endtask

  // --- one REFB cycle; counters over a marked stretch ---------------------------------------
  int seq_k, q_first, l_first, q_n, l_n, unlocked_n, q_last;
  int qpos[$];  // cycles (from the mark) after which qual was high

  task automatic mark();
    seq_k = 0;
    q_first = -1;
    l_first = -1;
    q_last = -1;
    q_n = 0;
    l_n = 0;
    unlocked_n = 0;
    qpos.delete();
  endtask

  // qual cycles since the mark, as text ("8 16 24")
  // (a local string and return: Icarus 13 leaves the function's own name empty here)
  function automatic string qs();
    string r;
    r = "";
    for (int i = 0; i < qpos.size(); i++) begin
      if (i == 0) r = $sformatf("%0d", qpos[i]);
      else r = $sformatf("%s %0d", r, qpos[i]);
    end
    return r;
  endfunction

  bit lk_before, en_at;
  task automatic tick();
    lk_before = lock;
    en_at = lock_en;
    model_edge();
    @(posedge clk);
    #1;
    cycles++;
    seq_k++;
    if ((^{lock, qual, lol}) === 1'bx) x_bad++;  // not $isunknown({..}): Icarus 13
    if ({lock, qual, lol} !== {m_lock, m_qual, m_lol}) begin
      model_bad++;
      if (model_bad == 1)
        first_bad = $sformatf("case %s cycle %0d: lock qual lol = %b%b%b, model %b%b%b", cname,
                              cycles, lock, qual, lol, m_lock, m_qual, m_lol);
    end
    if ((qual === 1'b1 && lock !== (lk_before | en_at)) || (lol === 1'b1 && lock !== 1'b0))
      pair_bad++;
    if (qual === 1'b1) begin
      q_n++;
      q_last = seq_k;
      qpos.push_back(seq_k);
      if (q_first < 0) q_first = seq_k;
    end
    if (lol === 1'b1) begin
      l_n++;
      if (l_first < 0) l_first = seq_k;
    end
    if (lock !== 1'b1) unlocked_n++;
  endtask

  // A valid decision: e = 1 EARLY, e = 0 LATE.
  task automatic dec(input bit e);
    late_q  = !e;
    early_q = e;
    tick();
  endtask

  // An invalid decision: both flops at v.
  task automatic inv(input bit v);
    late_q  = v;
    early_q = v;
    tick();
  endtask

  task automatic run_of(input bit e, input int n);
    for (int k = 0; k < n; k++) dec(e);
  endtask

  // Before a run of sign e: one decision of the other sign if the last one was e (the run
  // then starts at 1).
  int prepped;  // 1 when prep added a decision (a good cycle)
  task automatic prep(input bit e);
    prepped = 0;
    if (m_run != 0 && m_sgn == e) begin
      dec(!e);
      prepped = 1;
    end
  endtask

  // n decisions, each the other sign of the last (a run of 1 each).
  task automatic toggles(input int n);
    for (int k = 0; k < n; k++) dec((m_run == 0) ? 1'b0 : !m_sgn);
  endtask

  // k runs of n decisions, each of the other sign than the last decision: the first decision
  // of each ends the run before it at a toggle (the first of all after a restart is no toggle).
  task automatic runs(input int n, input int k);
    for (int i = 0; i < k; i++) run_of((m_run == 0) ? 1'b0 : !m_sgn, n);
  endtask

  // One decision of the other sign: ends the current run at a toggle.
  task automatic flip();
    dec(!m_sgn);
  endtask

  // After a set-up: one toggle if needed, so that the next runs() starts with sign e.
  task automatic lead(input bit e);
    if (m_run != 0 && m_sgn == e) dec(!e);
  endtask

  // One inactive cycle with clear and drop: count 0, run 0, LOCK 0.
  task automatic restart();
    active = 1'b0;
    clear = 1'b1;
    drop = 1'b1;
    late_q = 1'b0;
    early_q = 1'b0;
    tick();
    clear = 1'b0;
    drop = 1'b0;
    active = 1'b1;
    int_lo = 1'b0;
    int_hi = 1'b0;
    holdoff = 1'b0;
  endtask

  function automatic string sname(input bit e);
    if (e) return "EARLY";
    return "LATE";
  endfunction

  task automatic limits(input int a, input int s, input int t);
    run_acq = 8'(a);
    run_set = 8'(s);
    run_trk = 16'(t);
  endtask

  // restart, then lock_cnt toggles: LOCK at the last one.
  task automatic go_lock();
    restart();
    mark();
    toggles(int'(lock_cnt));
    check(lock === 1'b1 && q_first == int'(lock_cnt),
          $sformatf("set-up: lock after %0d toggles, got lock %b, qual at %0d", lock_cnt, lock,
                    q_first));
  endtask

  // --- limit cases --------------------------------------------------------------------------
  // Not locked: a run of L is L good cycles, a run of L+1 restarts the count at its last one.
  task automatic limit_unlocked(input logic [1:0] g, input bit e, input int lmt);
    string s;
    s = $sformatf("gear %0d %s run, limit %0d", g, sname(e), lmt);
    gear = g;
    lock_cnt = 16'(lmt + 3);
    restart();
    mark();
    run_of(e, lmt);
    toggles(3);
    check(q_first == lmt + 3 && q_n == 1,
          $sformatf("%s: run of %0d is good, qual at cycle %0d, got %0d (%0d pulses)", s, lmt,
                    lmt + 3, q_first, q_n));
    restart();
    mark();
    run_of(e, lmt + 1);
    toggles(lmt + 3);
    check(q_first == 2 * lmt + 4 && q_n == 1,
          $sformatf("%s: run of %0d is bad, qual at cycle %0d, got %0d (%0d pulses)", s, lmt + 1,
                    2 * lmt + 4, q_first, q_n));
  endtask

  // Locked: a run of L keeps LOCK, its (L+1)th decision pulses lol and clears LOCK.
  task automatic limit_locked(input logic [1:0] g, input bit e, input int lmt);
    string s;
    s = $sformatf("gear %0d %s run, limit %0d", g, sname(e), lmt);
    gear = g;
    lock_cnt = 16'd8;
    go_lock();
    prep(e);
    mark();
    run_of(e, lmt);
    check(l_n == 0 && lock === 1'b1 && unlocked_n == 0,
          $sformatf("%s: run of %0d keeps LOCK, got lock %b, %0d lol", s, lmt, lock, l_n));
    dec(e);
    check(lol === 1'b1 && lock === 1'b0 && l_n == 1,
          $sformatf("%s: decision %0d pulses lol and clears LOCK, got lol %b lock %b", s, lmt + 1,
                    lol, lock));
    dec(e);
    check(lol === 1'b0 && lock === 1'b0 && l_n == 1,
          $sformatf("%s: lol one cycle, LOCK stays 0, got lol %b lock %b", s, lol, lock));
  endtask

  logic [31:0] lfsr;
  function automatic logic [31:0] rnd();
    lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    rnd  = lfsr;
  endfunction

  int n1, q, sh;
  bit s;
  int trk_list[5] = '{160, 163, 384, 9, 3};  // 3: the quarter 0, taken as 1
  int gl_list[3] = '{0, 1, 3};
  int lc_list[4] = '{8, 256, 2, 3};

  initial begin
    model_reset();
    rst_n = 1'b0;
    active = 1'b0;
    clear = 1'b0;
    drop = 1'b0;
    late_q = 1'b0;
    early_q = 1'b0;
    int_lo = 1'b0;
    int_hi = 1'b0;
    holdoff = 1'b0;
    lock_en = 1'b1;  // every case but lock_en and the slip's: a qual sets LOCK
    gear = 2'd0;
    lock_cnt = 16'd256;
    limits(16, 48, 160);

    // --- reset -----------------------------------------------------------------------------
    begin_case("reset");
    #1;
    check((^{lock, qual, lol}) !== 1'bx && {lock, qual, lol} === 3'b000,
          $sformatf("asynchronous reset before any clock edge: lock qual lol 000, got %b%b%b",
                    lock, qual, lol));
    tick();
    tick();
    check({lock, qual, lol} === 3'b000, $sformatf("held in reset: 000, got %b%b%b", lock, qual,
                                                  lol));
    rst_n = 1'b1;
    active = 1'b1;
    lock_cnt = 16'd8;
    mark();
    toggles(8);
    check(lock === 1'b1 && q_first == 8, "set-up: lock after 8 toggles");
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check({lock, qual, lol} === 3'b000, $sformatf(
          "reset asserted between edges clears LOCK at once, got %b%b%b", lock, qual, lol));
    model_reset();
    tick();
    rst_n = 1'b1;
    mark();
    toggles(8);
    check(q_first == 8 && q_n == 1, $sformatf(
          "after reset the count starts at 0: qual at toggle 8, got %0d", q_first));
    end_case("asynchronous reset, outputs 000 and not X, count restarts");

    // --- lock after exactly lock_cnt good cycles --------------------------------------------
    begin_case("lock_exact");
    gear = 2'd0;
    limits(16, 48, 160);
    foreach (lc_list[i]) begin
      lock_cnt = 16'(lc_list[i]);
      restart();
      mark();
      toggles(lc_list[i] - 1);
      check(q_n == 0 && unlocked_n == lc_list[i] - 1 && lock === 1'b0, $sformatf(
            "lock_cnt %0d: no lock after %0d good cycles, got %0d qual, lock %b", lc_list[i],
            lc_list[i] - 1, q_n, lock));
      toggles(1);
      check(lock === 1'b1 && qual === 1'b1 && q_n == 1, $sformatf(
            "lock_cnt %0d: LOCK and qual at good cycle %0d, got lock %b qual %b", lc_list[i],
            lc_list[i], lock, qual));
      toggles(1);
      check(lock === 1'b1 && qual === 1'b0, $sformatf(
            "lock_cnt %0d: qual one cycle, LOCK stays, got lock %b qual %b", lc_list[i], lock,
            qual));
    end
    // lock_cnt 1 and 0 (0 acts as 1): qual at every good cycle that toggles (the first
    // decision after a restart is no toggle)
    for (int lc = 0; lc < 2; lc++) begin
      lock_cnt = 16'(lc);
      restart();
      mark();
      toggles(4);
      check(qs() == "2 3 4", $sformatf(
            "lock_cnt %0d: qual and LOCK at every toggling good cycle (2 3 4), got %0d pulses",
            lc, q_n));
    end
    end_case("LOCK and qual at good cycle lock_cnt (8, 256, 2, 3), not lock_cnt-1; 0 acts as 1");

    // --- qual every lock_cnt good cycles ----------------------------------------------------
    begin_case("qual_period");
    lock_cnt = 16'd8;
    for (int g = 0; g < 4; g++) begin
      gear = 2'(g);
      go_lock();
      mark();
      toggles(27);
      check(qs() == "8 16 24" && unlocked_n == 0 && l_n == 0, $sformatf(
            "gear %0d: qual after good cycles 8, 16, 24 of 27, LOCK kept, got %0d pulses (%0d..%0d)",
            g, q_n, q_first, q_last));
    end
    end_case("while locked, qual pulses every lock_cnt good cycles in every gear");

    // --- run limits, not locked -------------------------------------------------------------
    begin_case("limit_count");
    limits(5, 7, 9);
    for (int g = 0; g < 4; g++) begin
      limit_unlocked(2'(g), 1'b1, lim(2'(g)));
      limit_unlocked(2'(g), 1'b0, lim(2'(g)));
    end
    limits(16, 48, 160);
    for (int g = 0; g < 3; g++) begin
      limit_unlocked(2'(g), 1'b1, lim(2'(g)));
      limit_unlocked(2'(g), 1'b0, lim(2'(g)));
    end
    end_case(
        "run of limit good, limit+1 restarts the count; limits 5/7/9 and 16/48/160, gear 3 = tracking, both signs");

    // --- loss of lock -----------------------------------------------------------------------
    begin_case("lol");
    limits(5, 7, 9);
    for (int g = 0; g < 4; g++) begin
      limit_locked(2'(g), 1'b1, lim(2'(g)));
      limit_locked(2'(g), 1'b0, lim(2'(g)));
    end
    limits(16, 48, 160);
    for (int g = 0; g < 3; g++) begin
      limit_locked(2'(g), 1'b1, lim(2'(g)));
      limit_locked(2'(g), 1'b0, lim(2'(g)));
    end
    // after lol the count restarted: qual after exactly lock_cnt toggles
    mark();
    toggles(8);
    check(q_first == 8 && lock === 1'b1, $sformatf(
          "after lol the count starts at 0: relock at toggle 8, got %0d", q_first));
    end_case("locked: run of limit keeps LOCK, limit+1 pulses lol; every gear, both signs");

    // --- holdoff ----------------------------------------------------------------------------
    begin_case("holdoff");
    limits(5, 7, 9);
    lock_cnt = 16'd8;
    for (int g = 1; g < 3; g++) begin
      gear = 2'(g);
      go_lock();
      holdoff = 1'b1;
      prep(1'b1);
      mark();
      run_of(1'b1, 40);
      check(l_n == 0 && unlocked_n == 0, $sformatf(
            "gear %0d: a run of 40 under holdoff keeps LOCK, got %0d lol, %0d cycles unlocked", g,
            l_n, unlocked_n));
      n1 = (prepped + lim(gear)) / 8;
      check(q_n == n1 && (n1 == 0 || q_last == 8 - prepped), $sformatf(
            "gear %0d: %0d good cycles after lock, then bad: %0d qual, got %0d", g,
            prepped + lim(gear), n1, q_n));
      mark();
      toggles(8);
      check(qs() == "8" && unlocked_n == 0, $sformatf(
            "gear %0d: the long run restarted the count: qual at toggle 8, got %0d", g, q_first));
      holdoff = 1'b0;
      mark();
      toggles(3);
      check(l_n == 0 && lock === 1'b1, "holdoff falls after the run ended: no lol");
      // holdoff falls while the run is still too long: lol at the next active cycle
      holdoff = 1'b1;
      prep(1'b0);
      run_of(1'b0, 20);
      holdoff = 1'b0;
      mark();
      dec(1'b0);
      check(l_first == 1 && lock === 1'b0, $sformatf(
            "gear %0d: holdoff falls on a run still too long: lol at once, got lol at %0d", g,
            l_first));
    end
    // holdoff on a run of exactly limit+1: no lol; off at limit+1: lol
    gear = 2'd2;
    go_lock();
    holdoff = 1'b1;
    prep(1'b1);
    mark();
    run_of(1'b1, 10);
    check(l_n == 0 && lock === 1'b1, "tracking: holdoff at run 10 (limit 9 + 1): no lol");
    dec(1'b0);
    holdoff = 1'b0;
    mark();
    toggles(20);
    check(l_n == 0 && unlocked_n == 0, "tracking: toggles after the held-off run: LOCK kept");
    end_case("holdoff keeps LOCK over a long run; lol once holdoff falls on a run still too long");

    // --- integral at a clamp ----------------------------------------------------------------
    begin_case("clamp");
    lock_cnt = 16'd8;
    limits(16, 48, 160);
    gear = 2'd0;
    for (int c = 0; c < 3; c++) begin
      restart();
      mark();
      toggles(7);
      int_lo = (c != 1);
      int_hi = (c != 0);
      toggles(1);
      int_lo = 1'b0;
      int_hi = 1'b0;
      toggles(8);
      check(qs() == "16" && lock === 1'b1, $sformatf(
            "int_lo %b int_hi %b at good cycle 8: bad, qual 8 cycles later (16), got %0d",
            c != 1, c != 0, q_first));
    end
    go_lock();
    mark();
    int_hi = 1'b1;
    toggles(30);
    int_hi = 1'b0;
    int_lo = 1'b1;
    toggles(30);
    int_lo = 1'b0;
    check(q_n == 0 && l_n == 0 && unlocked_n == 0, $sformatf(
          "locked, 60 cycles at a clamp: LOCK kept, no qual, no lol, got %0d qual %0d lol", q_n, l_n));
    mark();
    toggles(8);
    check(qs() == "8", $sformatf("after the clamp: qual at toggle 8, got %0d", q_first));
    end_case("int_lo or int_hi makes a bad cycle (count to 0), never a loss of lock");

    // --- invalid decisions ------------------------------------------------------------------
    begin_case("invalid");
    lock_cnt = 16'd8;
    limits(5, 7, 9);
    for (int e = 0; e < 2; e++) begin
      for (int g = 0; g < 3; g++) begin
        gear = 2'(g);
        go_lock();
        prep(1'(e));
        mark();
        run_of(1'(e), lim(gear) - 1);
        inv(1'b0);
        inv(1'b0);
        inv(1'b1);
        inv(1'b1);
        inv(1'b0);
        dec(1'(e));
        check(l_n == 0 && lock === 1'b1, $sformatf(
              "gear %0d %s: run %0d, 5 invalid, 1 more = run %0d: no lol, got %0d lol", g,
              sname(1'(e)), lim(gear) - 1, lim(gear), l_n));
        inv(1'b1);
        dec(1'(e));
        check(l_first == lim(gear) + 7, $sformatf(
              "gear %0d %s: invalid decisions neither restart nor lengthen: lol at cycle %0d, got %0d",
              g, sname(1'(e)), lim(gear) + 7, l_first));
      end
    end
    // after clear the run is 0: invalid decisions leave it 0, the next valid one starts at 1
    gear = 2'd0;
    go_lock();
    prep(1'b1);
    active = 1'b0;
    clear = 1'b1;
    tick();
    clear = 1'b0;
    active = 1'b1;
    mark();
    inv(1'b0);
    inv(1'b1);
    run_of(1'b1, 5);
    check(l_n == 0 && lock === 1'b1, "after clear: 2 invalid, run of 5 (limit 5): no lol");
    dec(1'b1);
    check(l_first == 8, $sformatf("after clear: lol at the 6th EARLY (cycle 8), got %0d", l_first));
    // an invalid decision's cycle holds the count: neither good nor bad
    restart();
    mark();
    toggles(3);
    inv(1'b0);
    inv(1'b1);
    inv(1'b0);
    inv(1'b1);
    inv(1'b0);
    toggles(5);
    check(qs() == "13" && lock === 1'b1, $sformatf(
          "3 toggles, 5 invalid cycles (count held), 5 toggles: qual at cycle 13, got %0d",
          q_first));
    // ... also while the held run is over the limit: the run's bad cycle restarted the count
    restart();
    prep(1'b1);
    mark();
    run_of(1'b1, 6);
    inv(1'b0);
    inv(1'b1);
    toggles(8);
    check(qs() == "16", $sformatf(
          "run 6 > 5 then 2 invalid (count held at 0): qual at cycle 16, got %0d", q_first));
    end_case("late_q == early_q (00 and 11) neither toggles nor lengthens the run");

    // --- inactive cycles --------------------------------------------------------------------
    begin_case("inactive");
    lock_cnt = 16'd8;
    limits(5, 7, 9);
    gear = 2'd0;
    restart();
    mark();
    toggles(6);
    active = 1'b0;
    int_hi = 1'b1;
    int_lo = 1'b1;
    run_of(1'b1, 50);
    run_of(1'b0, 50);
    int_hi = 1'b0;
    int_lo = 1'b0;
    active = 1'b1;
    check(q_n == 0 && unlocked_n == 106, "6 good, 100 inactive: no qual, no LOCK");
    toggles(2);
    check(qs() == "108", $sformatf(
          "inactive cycles keep the count: qual at the 8th active good cycle (108), got %0d",
          q_first));
    // the run holds over inactive cycles, and no lol while inactive
    go_lock();
    prep(1'b1);
    mark();
    run_of(1'b1, 4);
    active = 1'b0;
    run_of(1'b1, 50);
    active = 1'b1;
    dec(1'b1);
    check(l_n == 0 && lock === 1'b1, "run 4, 50 inactive EARLY, 1 EARLY = run 5: no lol");
    dec(1'b1);
    check(l_first == 56 && lock === 1'b0, $sformatf(
          "lol at the 6th active EARLY (cycle 56), got %0d", l_first));
    go_lock();
    prep(1'b1);
    run_of(1'b1, 5);
    active = 1'b0;
    mark();
    run_of(1'b1, 20);
    check(l_n == 0 && unlocked_n == 0 && q_n == 0,
          "locked, run at its limit, 20 inactive EARLY: nothing happens");
    active = 1'b1;
    end_case("active = 0: count, run and LOCK held, no qual or lol");

    // --- drop -------------------------------------------------------------------------------
    begin_case("drop");
    lock_cnt = 16'd8;
    limits(5, 7, 9);
    gear = 2'd2;
    go_lock();
    toggles(3);
    drop = 1'b1;
    mark();
    toggles(1);
    drop = 1'b0;
    check(lock === 1'b0 && lol === 1'b0 && qual === 1'b0, $sformatf(
          "drop: LOCK 0 at once, no lol, no qual, got lock %b lol %b qual %b", lock, lol, qual));
    toggles(8);
    check(qs() == "9", $sformatf("drop sets the count to 0: qual 8 cycles after, got %0d",
                                  q_first));
    // drop on the cycle that would qualify: no qual, LOCK 0
    restart();
    mark();
    toggles(7);
    drop = 1'b1;
    toggles(1);
    drop = 1'b0;
    check(q_n == 0 && lock === 1'b0, "drop with the 8th good cycle: no qual, LOCK 0");
    toggles(7);
    check(q_n == 0 && lock === 1'b0, "and the count restarted: 7 more good cycles, no qual");
    toggles(1);
    check(qs() == "16", $sformatf("qual at the 8th good cycle after the drop, got %0d", q_first));
    // drop while inactive
    go_lock();
    active = 1'b0;
    drop = 1'b1;
    tick();
    drop = 1'b0;
    check(lock === 1'b0, "drop while inactive clears LOCK");
    active = 1'b1;
    end_case("drop clears LOCK and the count, no lol");

    // --- clear ------------------------------------------------------------------------------
    begin_case("clear");
    lock_cnt = 16'd8;
    limits(5, 7, 9);
    gear = 2'd0;
    go_lock();
    toggles(5);
    clear = 1'b1;
    mark();
    toggles(1);
    clear = 1'b0;
    check(lock === 1'b1 && qual === 1'b0 && lol === 1'b0, "clear keeps LOCK, no pulse");
    toggles(8);
    check(qs() == "9" && unlocked_n == 0, $sformatf(
          "clear sets the count to 0 (not 5 of 8): qual 8 cycles after, got %0d", q_first));
    // clear sets the run to 0, and the clear cycle's own decision is not taken
    prep(1'b1);
    run_of(1'b1, 4);
    late_q = 1'b0;
    early_q = 1'b1;
    clear = 1'b1;
    mark();
    tick();
    clear = 1'b0;
    run_of(1'b1, 5);
    check(l_n == 0 && lock === 1'b1, "run 4, clear (with an EARLY), 5 EARLY: run 5, no lol");
    dec(1'b1);
    check(l_first == 7 && lock === 1'b0, $sformatf(
          "after clear, lol at the 6th EARLY (cycle 7), got %0d", l_first));
    // clear while inactive
    go_lock();
    toggles(6);
    active = 1'b0;
    clear = 1'b1;
    tick();
    clear = 1'b0;
    active = 1'b1;
    mark();
    toggles(8);
    check(qs() == "8" && unlocked_n == 0, "clear while inactive: count 0, LOCK kept");
    end_case("clear: count and run to 0, LOCK kept");

    // --- a decision toggling every cycle ----------------------------------------------------
    begin_case("toggle_hold");
    lock_cnt = 16'd8;
    // limit 1: run_trk / 4 is 0, taken as 1: a run of 1 is never a long one
    limits(1, 1, 1);
    for (int g = 0; g < 3; g++) begin
      gear = 2'(g);
      go_lock();
      mark();
      toggles(2000);
      check(unlocked_n == 0 && l_n == 0 && q_n == 250, $sformatf(
            "gear %0d, limit 1: 2000 toggles keep LOCK, 250 qual, no lol (got %0d unlocked, %0d, %0d)",
            g, unlocked_n, q_n, l_n));
    end
    // limit 4, the smallest whose quarter (1) a run of 1 does not pass: no run is a long one
    limits(4, 4, 4);
    for (int g = 0; g < 4; g++) begin
      gear = 2'(g);
      go_lock();
      mark();
      toggles(2000);
      check(unlocked_n == 0 && l_n == 0 && q_n == 250, $sformatf(
            "gear %0d, limit 4: 2000 toggles keep LOCK, 250 qual, no lol (got %0d unlocked, %0d, %0d)",
            g, unlocked_n, q_n, l_n));
    end
    limits(16, 48, 160);
    lock_cnt = 16'd256;
    gear = 2'd2;
    go_lock();
    mark();
    toggles(2000);
    check(unlocked_n == 0 && l_n == 0 && q_n == 7, "tracking, reset values: 2000 toggles, LOCK kept");
    end_case("toggling at every cycle stays locked");

    // --- long runs: the run counter saturates -----------------------------------------------
    begin_case("saturate");
    gear = 2'd2;
    limits(16, 48, 65535);
    lock_cnt = 16'd65535;
    restart();
    mark();
    dec(1'b0);
    run_of(1'b1, 65535);
    check(qs() == "65535" && lock === 1'b1, $sformatf(
          "limit 65535: a LATE, then a run of 65535 EARLY (its first a toggle): qual at good cycle 65535, got %0d",
          q_first));
    dec(1'b1);
    check(lol === 1'b1 && lock === 1'b0, "run 65536 > 65535: lol");
    run_of(1'b1, 70000 - 65536);
    check(qs() == "65535" && l_n == 1, $sformatf(
          "run to 70000: no further qual or lol, got %0d qual %0d lol", q_n, l_n));
    // held off past 2^16 and 2^17: no wrap
    lock_cnt = 16'd8;
    go_lock();
    holdoff = 1'b1;
    prep(1'b1);
    mark();
    run_of(1'b1, 140000);
    check(unlocked_n == 0 && l_n == 0, "holdoff: a run of 140000 keeps LOCK");
    check(q_n <= 1, $sformatf(
          "holdoff: a run of one sign qualifies at most once (no toggle after its first decision), got %0d",
          q_n));
    holdoff = 1'b0;
    dec(1'b1);
    check(lol === 1'b1 && lock === 1'b0, "holdoff falls at run 140001: lol (the run did not wrap)");
    lock_cnt = 16'd8;
    limits(16, 48, 160);
    end_case("run of 70000 and 140000 at limit 65535: saturates, no wrap");

    // --- a slew of one sign within the limit ---------------------------------------------------
    begin_case("slew");
    gear = 2'd0;
    limits(16, 48, 160);
    lock_cnt = 16'd16;
    restart();
    mark();
    run_of(1'b0, 16);
    check(q_n == 0 && lock === 1'b0,
          "lock_cnt 16, limit 16: a run of 16 LATE (good cycles, no toggle) gives no LOCK");
    dec(1'b1);
    check(qs() == "17" && lock === 1'b1, $sformatf(
          "the first EARLY after it (a toggle): qual and LOCK at cycle 17, got %0d", q_first));
    restart();
    mark();
    run_of(1'b1, 16);
    check(q_n == 0 && lock === 1'b0, "the same with a run of 16 EARLY: no LOCK");
    lock_cnt = 16'd8;
    end_case("a slew of one sign within the gear's limit declares no lock, whatever lock_cnt is");

    // --- lock_en ----------------------------------------------------------------------------
    begin_case("lock_en");
    gear = 2'd0;
    limits(16, 48, 160);
    lock_cnt = 16'd8;
    lock_en = 1'b0;
    restart();
    mark();
    toggles(16);
    check(qs() == "8 16" && unlocked_n == 16 && lock === 1'b0, $sformatf(
          "lock_en 0: qual at good cycles 8 and 16, LOCK stays 0, got qual %s, lock %b", qs(),
          lock));
    toggles(3);
    lock_en = 1'b1;
    toggles(4);
    check(lock === 1'b0 && q_n == 2, $sformatf(
          "lock_en rises at cycle 20, between quals: no LOCK before the next qual, got lock %b",
          lock));
    toggles(1);
    check(lock === 1'b1 && qs() == "8 16 24", $sformatf(
          "lock_en 1: the next qual (24) sets LOCK, got lock %b, qual %s", lock, qs()));
    lock_en = 1'b0;
    toggles(16);
    check(lock === 1'b1 && qs() == "8 16 24 32 40" && unlocked_n == 23, $sformatf(
          "lock_en falls with LOCK 1: LOCK kept, qual goes on (32 40), got lock %b, qual %s",
          lock, qs()));
    // lock_en high at the qualifying cycle only, then only in the cycle before it
    restart();
    mark();
    toggles(7);
    lock_en = 1'b1;
    toggles(1);
    lock_en = 1'b0;
    check(lock === 1'b1 && qs() == "8", $sformatf(
          "lock_en high at the 8th good cycle only: qual and LOCK there, got lock %b, qual %s",
          lock, qs()));
    restart();
    mark();
    toggles(6);
    lock_en = 1'b1;
    toggles(1);
    lock_en = 1'b0;
    toggles(1);
    check(lock === 1'b0 && qs() == "8", $sformatf(
          "lock_en high at the 7th good cycle only: qual at the 8th, no LOCK, got lock %b, qual %s",
          lock, qs()));
    // LOCK 0 after a qual without lock_en: a run past the limit and a slip give no lol
    gear = 2'd2;
    limits(16, 48, 20);
    restart();
    toggles(8);
    prep(1'b1);
    mark();
    run_of(1'b1, 21);
    runs(6, 4);
    flip();
    check(l_n == 0 && unlocked_n == 46, $sformatf(
          "lock_en 0, LOCK 0: a run of 21 (limit 20) and a slip in tracking give no lol, got %0d",
          l_n));
    lock_en = 1'b1;
    gear = 2'd0;
    limits(16, 48, 160);
    end_case("a qual sets LOCK only with lock_en; LOCK kept when it falls; no lol without LOCK");

    // --- slip: the quarter and one past it, in tracking ---------------------------------------
    begin_case("slip");
    gear = 2'd2;
    lock_cnt = 16'd8;
    foreach (trk_list[i]) begin
      limits(16, 48, trk_list[i]);
      q = (trk_list[i] / 4 > 1) ? trk_list[i] / 4 : 1;
      for (int e = 0; e < 2; e++) begin
        go_lock();
        lead(1'(e));
        mark();
        runs(q, 6);
        flip();
        check(l_n == 0 && unlocked_n == 0, $sformatf(
              "run_trk %0d, %s first: 6 runs of %0d (the quarter) ended at toggles: no lol, got %0d",
              trk_list[i], sname(1'(e)), q, l_n));
        go_lock();
        lead(1'(e));
        mark();
        runs(q + 1, 3);
        check(l_n == 0 && unlocked_n == 0, $sformatf(
              "run_trk %0d, %s first: 3 runs of %0d, the third not ended: LOCK kept, got %0d lol",
              trk_list[i], sname(1'(e)), q + 1, l_n));
        flip();
        check(l_first == 3 * (q + 1) + 1 && lol === 1'b1 && lock === 1'b0 && l_n == 1, $sformatf(
              "run_trk %0d, %s first: the end of the third run of %0d is a slip: lol at %0d, got %0d",
              trk_list[i], sname(1'(e)), q + 1, 3 * (q + 1) + 1, l_first));
        dec(m_sgn);
        check(lol === 1'b0 && lock === 1'b0, $sformatf(
              "run_trk %0d: lol one cycle, LOCK stays 0, got lol %b lock %b", trk_list[i], lol,
              lock));
      end
    end
    end_case({"tracking: the third run in a row past run_trk / 4 (160, 163, 384, 9, 3) ending at ",
              "a toggle is a slip; runs of the quarter are not"});

    // --- no slip outside the tracking gear --------------------------------------------------
    begin_case("slip_gears");
    lock_cnt = 16'd8;
    limits(16, 48, 20);  // run_trk / 4 = 5; every limit above it
    for (int g = 0; g < 4; g++) begin
      gear = 2'(g);
      n1 = (g == 2) ? 3 : 12;
      go_lock();
      mark();
      runs(6, n1);
      flip();
      if (g == 2)
        check(l_first == 19 && l_n == 1 && lock === 1'b0, $sformatf(
              "tracking: runs of 6 (run_trk 20): slip at the end of the third, cycle 19, got %0d",
              l_first));
      else
        check(l_n == 0 && unlocked_n == 0, $sformatf(
              "gear %0d: 12 runs of 6 (past run_trk / 4) ended at toggles: no slip, got %0d lol",
              g, l_n));
      n1 = (g == 2) ? 3 : 8;
      go_lock();
      mark();
      runs(lim(gear), n1);
      flip();
      if (g == 2)
        check(l_first == 61 && l_n == 1 && lock === 1'b0, $sformatf(
              "tracking: runs of 20 (the limit): slip at the end of the third, cycle 61, got %0d",
              l_first));
      else
        check(l_n == 0 && unlocked_n == 0, $sformatf(
              "gear %0d: 8 runs of its limit %0d ended at toggles: no slip, got %0d lol",
              g, lim(gear), l_n));
    end
    limits(16, 48, 160);
    end_case({"no slip in the acquisition, settling or step gear (3), in runs past run_trk / 4 ",
              "or their own limit / 4"});

    // --- the row broken -----------------------------------------------------------------------
    begin_case("slip_break");
    gear = 2'd2;
    lock_cnt = 16'd8;
    limits(16, 48, 20);
    // a shorter run: of the quarter, and of 1
    for (int i = 0; i < 2; i++) begin
      sh = (i == 0) ? 5 : 1;
      go_lock();
      mark();
      runs(6, 2);
      runs(sh, 1);
      runs(6, 3);
      check(l_n == 0 && unlocked_n == 0, $sformatf(
            "runs 6 6 %0d 6 6 6: the short third breaks the row, no slip, got %0d lol", sh, l_n));
      flip();
      check(l_first == 31 + sh && l_n == 1, $sformatf(
            "... the third long run after the short one ends at cycle %0d: lol, got %0d", 31 + sh,
            l_first));
    end
    // clear, active, with the decision that would end the third long run
    go_lock();
    mark();
    runs(6, 3);
    clear = 1'b1;
    flip();
    clear = 1'b0;
    check(l_n == 0 && unlocked_n == 0, $sformatf(
          "3 runs of 6, clear with a toggle that would end the third: no lol, LOCK kept, got %0d",
          l_n));
    runs(6, 3);
    check(l_n == 0 && unlocked_n == 0, $sformatf(
          "3 more runs of 6 (the first after the clear no toggle), 2 ended: no lol, got %0d",
          l_n));
    flip();
    check(l_first == 38 && l_n == 1, $sformatf(
          "the third long run ended after the clear (cycle 38) is the slip, got %0d", l_first));
    // clear while inactive
    go_lock();
    mark();
    runs(6, 3);
    active = 1'b0;
    clear = 1'b1;
    tick();
    clear = 1'b0;
    active = 1'b1;
    runs(6, 3);
    flip();
    check(l_first == 38 && l_n == 1, $sformatf(
          "clear while inactive: the third long run ended after it (cycle 38) is the slip, got %0d",
          l_first));
    // the toggle ending the third long run in another gear
    foreach (gl_list[i]) begin
      go_lock();
      mark();
      runs(6, 3);
      gear = 2'(gl_list[i]);
      flip();
      gear = 2'd2;
      check(l_n == 0 && unlocked_n == 0, $sformatf(
            "3 runs of 6, the third ended in gear %0d: no slip, got %0d lol", gl_list[i], l_n));
      run_of(m_sgn, 5);
      runs(6, 2);
      check(l_n == 0 && unlocked_n == 0, $sformatf(
            "gear %0d broke the row: 2 more long runs ended in tracking give no lol, got %0d",
            gl_list[i], l_n));
      flip();
      check(l_first == 37 && l_n == 1, $sformatf(
            "gear %0d broke the row: the third long end in tracking after it (37) is a slip, got %0d",
            gl_list[i], l_first));
    end
    // a run that passed through another gear but ended in tracking counts
    foreach (gl_list[i]) begin
      go_lock();
      mark();
      runs(6, 2);
      s = !m_sgn;
      dec(s);
      gear = 2'(gl_list[i]);
      run_of(s, 3);
      gear = 2'd2;
      run_of(s, 2);
      flip();
      check(l_first == 19 && l_n == 1, $sformatf(
            "the third run of 6, 3 cycles of it in gear %0d, ended in tracking: slip at 19, got %0d",
            gl_list[i], l_first));
    end
    limits(16, 48, 160);
    end_case({"a short run, a clear (active or not) or a toggle outside tracking breaks the ",
              "row; the gear at the ending toggle counts"});

    // --- the row with LOCK 0, through holdoff, and past its third run -----------------------
    begin_case("slip_row");
    gear = 2'd2;
    limits(16, 48, 20);
    // LOCK 0: no lol, and the slip leaves the good-cycle count alone
    lock_cnt = 16'd30;
    restart();
    mark();
    runs(6, 5);
    check(qs() == "30" && l_n == 0 && lock === 1'b1, $sformatf(
          "LOCK 0: 5 runs of 6 (a slip at 19): no lol, the count goes on, LOCK at 30, got qual %s",
          qs()));
    lock_cnt = 16'd8;
    // holdoff over the first two long ends, off at the third: lol
    go_lock();
    holdoff = 1'b1;
    mark();
    runs(6, 2);
    s = !m_sgn;
    dec(s);
    holdoff = 1'b0;
    run_of(s, 5);
    check(l_n == 0 && unlocked_n == 0, "holdoff over 2 long ends, then off: no lol yet");
    flip();
    check(l_first == 19 && l_n == 1, $sformatf(
          "the row counts through holdoff: the third long end (19), after it, is a slip, got %0d",
          l_first));
    // the third under holdoff: no lol; the row then goes on: its fourth long end is a slip
    go_lock();
    holdoff = 1'b1;
    mark();
    runs(6, 3);
    flip();
    check(l_n == 0 && unlocked_n == 0, $sformatf(
          "the third long end under holdoff (19): no lol, LOCK kept, got %0d", l_n));
    holdoff = 1'b0;
    run_of(m_sgn, 5);
    check(l_n == 0, "holdoff off, no toggle yet: no lol");
    flip();
    check(l_first == 25 && l_n == 1, $sformatf(
          "holdoff off, the row goes on: its fourth long end (25) is a slip, got %0d lol, first %0d",
          l_n, l_first));
    // a run of 3 breaks the row: two long ends, the short one, then the third after it
    go_lock();
    mark();
    runs(6, 2);
    run_of(!m_sgn, 3);
    runs(6, 3);
    check(l_n == 0, $sformatf("long ends 7, 13, the short one at 16, 22, 28: no lol, got %0d", l_n));
    flip();
    check(l_first == 34 && l_n == 1, $sformatf(
          "a run of 3 breaks the row: the third long end after it (cycle 34) is a slip, got %0d",
          l_first));
    // LOCK back while the row goes on after a slip: each long end in lock is a slip again
    go_lock();
    mark();
    runs(6, 3);
    flip();
    run_of(m_sgn, 5);
    runs(6, 6);
    check(l_first == 19 && l_n == 4 && lock === 1'b0, $sformatf(
          "slip at 19, LOCK back 8 good cycles later (27), the next long end a slip (31), again at 43, 55: got %0d lol, first %0d",
          l_n, l_first));
    limits(16, 48, 160);
    end_case({"a slip with LOCK 0 or under holdoff gives no lol; the row counts through both; ",
              "its third run and each one after it is a slip"});

    // --- a drop cycle's toggle ----------------------------------------------------------------
    // drop: "the run follows its rule"; the row of long runs clears at a toggle ending a
    // shorter run and counts one ending a long run, whatever the cycle's drop
    begin_case("slip_drop");
    gear = 2'd2;
    limits(16, 48, 20);
    lock_cnt = 16'd8;
    go_lock();
    mark();
    runs(6, 2);
    s = !m_sgn;
    run_of(s, 3);
    drop = 1'b1;
    flip();
    drop = 1'b0;
    run_of(m_sgn, 5);
    runs(6, 2);
    flip();
    check(l_first == 34 && qs() == "8 24 32", $sformatf(
          {"runs 6 6 3, drop with the toggle ending the run of 3 (row cleared), LOCK back at ",
           "24, 3 long ends after it: slip at 34 (qual 8 24 32), got lol at %0d, qual %s"},
          l_first, qs()));
    go_lock();
    mark();
    runs(6, 1);
    drop = 1'b1;
    flip();
    drop = 1'b0;
    run_of(m_sgn, 5);
    runs(6, 1);
    flip();
    check(l_first == 19 && qs() == "15", $sformatf(
          {"a run of 6, drop with the toggle ending it (the row's first), LOCK back at 15, 2 ",
           "long ends after it: slip at 19 (qual 15), got lol at %0d, qual %s"},
          l_first, qs()));
    limits(16, 48, 160);
    end_case("a toggle on a drop cycle counts in the row of long runs");

    // --- random stimulus against the model --------------------------------------------------
    begin_case("random");
    lfsr = 32'h1d5c_a7e3;
    restart();
    n1 = model_bad;
    sh = m_slips;
    mark();
    for (int k = 0; k < 40000; k++) begin
      logic [31:0] r;
      r = rnd();
      if (r[31:28] == 4'd0) begin
        gear = r[1:0];
        lock_cnt = 16'(r[5:2]);
        limits(int'(r[9:6]) + 1, int'(r[12:10]) + 1, int'(r[16:13]) + 1);
      end
      active = (r[27:24] != 4'd0);
      clear = (r[23:18] == 6'd0);
      drop = (r[17:12] == 6'd1);
      holdoff = (k % 3000) > 2400;
      int_lo = (r[11:5] == 7'd0);
      int_hi = (r[11:5] == 7'd1);
      // decisions: runs of random length, invalid now and then
      if (r[20:17] == 4'd0) begin
        late_q  = r[21];
        early_q = r[21];
      end else if (r[4:2] == 3'd0) begin
        late_q  = !late_q;
        early_q = !late_q;
      end else if (late_q == early_q) begin
        late_q  = r[22];
        early_q = !r[22];
      end
      tick();
    end
    clear = 1'b0;
    drop = 1'b0;
    holdoff = 1'b0;
    active = 1'b1;
    check(model_bad == n1, $sformatf(
          "40000 random cycles: lock, qual, lol equal the model's at every cycle (%0d differ)",
          model_bad - n1));
    end_case($sformatf("random inputs against the bench's model, %0d qual, %0d lol, %0d by a slip",
                       q_n, l_n, m_slips - sh));
    begin_case("random_reach");
    check(q_n > 100 && l_n > 20, $sformatf(
          "the random stimulus reaches lock and loss of lock (%0d qual, %0d lol; want > 100, > 20)",
          q_n, l_n));
    check(m_slips - sh > 10, $sformatf(
          "the random stimulus reaches lol on a slip alone (%0d; want > 10)", m_slips - sh));
    end_case("what the random stimulus reached");

    // --- every cycle ------------------------------------------------------------------------
    begin_case("every_cycle");
    check(x_bad == 0, $sformatf("outputs X-free at every cycle after reset (%0d bad of %0d)",
                                x_bad, cycles));
    check(pair_bad == 0, $sformatf("qual only with LOCK 1, lol only with LOCK 0 (%0d bad)",
                                   pair_bad));
    end_case($sformatf("%0d cycles", cycles));
    begin_case("model_all");
    check(model_bad == 0, $sformatf("model agrees at every cycle (%0d bad) %s", model_bad,
                                    first_bad));
    end_case($sformatf("every cycle of every case against the model, %0d cycles", cycles));

    $display("%0d passed, %0d failed", passed, failed);
`ifdef __ICARUS__
    $finish_and_return(failed != 0);
`else
    if (failed != 0) $fatal(1);
    $finish;
`endif
  end
endmodule
