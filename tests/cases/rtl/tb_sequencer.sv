`timescale 1ns / 1ps
// tb_sequencer: self-checking bench of the sequencer alone (Icarus, iverilog -g2012).
//   iverilog -g2012 -Wall -o build/tb_sequencer tests/cases/rtl/tb_sequencer.sv rtl/sequencer.sv
//   vvp -n build/tb_sequencer
// The bench models, from the interfaces of the calibration logic, what the other modules would
// answer: band_search (start -> busy for 7 trials of bs_t cycles, the SAR path of a chosen
// result -> done with band and fail), pll_lf (an integral loaded by lf_load, held otherwise,
// set by the bench between edges; int_lo/int_hi = integral at 3.0/29.0), lock_detect (LOCK set
// by a qual pulse with lock_en = 1, cleared by lol or ld_drop; qual pulses whatever lock_en)
// and gear_shift as pll_ctrl wires it (start_acq, step with a hold-off, its first m_stp cycles
// in the step gear 3, qual & lock_en shifts down). It also holds its own model of the
// sequencer, written from the rules of the rtl/sequencer.sv header, compared with the DUT just
// before every rise out of reset (each case ends with one check of it). Stimuli change and
// checks are made just after REFB's fall; "edge k" is the k-th REFB rise.
// Directed cases with known answers: asynchronous reset and IDLE codes; SETTLE 0, 1, 2, 7, 512
// cycles exactly; MANUAL and SEARCH_DIS starts; automatic start (band taken at done, not the
// last trial; 16.0) with the restart's edges (RSTB rise R, pulses at R+1, first run at R+2);
// RESTART_DIS; search fail at both ends; walks up and down, each in RUN with its known answers
// (walk_ticks: no divider restart, band and loaded integral at W, the pulses at W+1, the first
// run at W+1; PIN-1 and PIN, a change of clamp, width move and its saturation, the pin count
// restarted at the walk, PIN 1 and 0, pinned with LOCK, RESTART_DIS); walks at the band ends;
// MAX_WALKS and MAX_WALKS+1 (search, or FAIL with SEARCH_DIS) counted from each start; lol
// relock; a walk as a relock in place (a lol in its next cycle is not a relock, no drift step
// in its next cycle, a pending learn cancelled, the drift rule armed); relk (a walk after a
// relock in place and before the next qual goes through RESTART: relk_ticks, RSTB low W..W+1,
// the pulses at W+2, RUN from W+2 with the width learn pending unless GEAR_OVR; up and down;
// RESTART_DIS; the walk counted; MAX_WALKS and the band ends first; cleared at a qual, at
// RESTART, at EN off and on and at a search, kept by a qual in the relock's own cycle; not set
// by a lol in the cycle after a walk nor by one whose relock a pin overrides); drift steps at
// 26.99998/27.0 and 5.00002/5.0, learned width of both signs at the end of the hold-off,
// re-arm at 26.00002/26.0 and 5.99998/6.0, saturations, the LOCK, gear, holding and band-end
// gates; WIDTH writes; EN = 0 in every state; a search left running;
// the width learn before LOCK (lock_en 0 from RUN entry to the learn's end; the first qual
// steps to the neighbour band towards the nearer end, 16.0 and 15.99998 deciding the side,
// integral -+ width, the second learns |integral on the first band - integral on the
// neighbour| and goes back to the first band's integral; where neither side lands inside the
// clamps, a step towards the nearer end all the same (the other side where the nearer is past a
// band end), the landing saturated to [3.0, 29.0]; a pin on the neighbour aborts it, back
// without a width, and is no walk, the step and the return each restarting the pin count (a
// band end at its clamp: the saturated landing at the same clamp pins, back, FAIL); a qual with
// no learn running moves nothing and the pin count goes on through it; a walk before the first
// qual keeps it pending; GEAR_OVR at RUN entry skips it; every RUN entry learns again, a relock
// does not);
// the drift landing gate (a step only where it lands inside [6.0, 26.0]: on the bounds and one
// LSB outside); the pin count kept within a code of its clamp (>= 28.0, <= 4.0; 27.99998 and
// 4.00002 break it) in the acquisition gear only (both clamps in settling and tracking), the
// walk only on a cycle at the clamp; a drift step's hold-off in the step gear.
// Then 40000 cycles of random stimulus against the model (fixed seed: EN off and on with a new
// start, registers, WIDTH writes, the search's result, the hold-off, resets; qual and lol; the
// integral at the clamps, near them, on each threshold and landing bound and one LSB either
// side), with a count of each rule the model took (each at least 5 times). X-free outputs at
// every cycle. Cases other than the learn's run with GEAR_OVR = 1 (no learn), so that their
// first qual sets LOCK as before. One line a case; each failed check prints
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
  logic gear_ovr, lock_en;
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
    else if (m_qual && lock_en) m_lock <= 1'b1;
  end
  assign lock = m_lock;
  assign qual = m_qual;
  assign lol  = m_lol;

  // --- gear_shift model ----------------------------------------------------------------------
  logic [1:0] m_gear;
  int m_hcnt;
  int holdoff = 20;
  int m_stp = 0;  // the hold-off's first cycles in the step gear (16 x STP_LEN)
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m_gear <= 2'd0;
      m_hcnt <= 0;
    end else if (gs_start_acq) begin
      m_gear <= 2'd0;
      m_hcnt <= 0;
    end else if (gs_step) begin
      m_gear <= (m_stp > 0) ? 2'd3 : 2'd1;
      m_hcnt <= holdoff;
    end else if (m_hcnt != 0) begin
      m_hcnt <= m_hcnt - 1;
      if (m_hcnt == 1) m_gear <= 2'd2;
      else if (holdoff - m_hcnt + 1 == m_stp) m_gear <= 2'd1;
    end else if (m_qual && lock_en && m_gear < 2'd2) m_gear <= m_gear + 2'd1;
  end
  assign gear = m_gear;
  logic hold_force = 1'b0;  // the bench holds holding high where a case needs it
  assign holding = (m_hcnt != 0) || hold_force;

  int cyc = 0;  // REFB rises since the bench began
  always @(posedge clk) cyc <= cyc + 1;

  // --- the bench's model of the sequencer (the rules of the rtl/sequencer.sv header) ----------
  // Written from the header, not from the RTL. Just before every REFB rise out of reset, in
  // the directed cases and the random stimulus alike, it decides the cycle from its own state
  // and the inputs of the cycle: lf_run, ld_active, lf_load and the loaded value are compared
  // then, with the flops it holds for the cycle (STATE, CB, RSTB, CAL_FAIL, WIDTH, the pulses,
  // lock_en); then it takes its next state. Integrals in 5.16 as longint.
  localparam longint F = 64'd1 << 16;  // 1.0 in 5.16
  localparam logic [1:0] L_NONE = 2'd0, L_PEND = 2'd1, L_NB = 2'd2;
  typedef struct packed {
    logic [4:0] st;
    logic [6:0] cb;
    logic rstb, calf;
    logic [15:0] w;       // WIDTH, 5.11
    logic [16:0] settle;  // SETTLE cycles left
    logic [8:0] pin;      // consecutive counted cycles (saturated at 511)
    logic side;           // the clamp counted: 1 int_hi
    logic nr;             // the count includes a cycle near the clamp (coverage only)
    logic [8:0] walks;
    logic rph;            // RESTART: 1 from the cycle of the pulses
    logic sph;            // SEARCH: the start is given
    logic armed, pend;    // drift rule armed; drift step made, width not learned yet
    logic [20:0] pre;     // integral before the drift step
    logic [20:0] keep;    // the width learn's integral on the first band
    logic [1:0] lrn;      // width learn: none, pending, on the neighbour
    logic lup;            // the learn went to CB + 1
    logic relk;           // relocked in place after a lol, no qual since
    logic lolq;           // lol one cycle late
    logic walked;         // the cycle after a walk in RUN
    logic start, acq, clr, step, drop;  // the pulses, high in this cycle
  } sq_t;
  sq_t sq, sqn;
  bit sq_on = 1'b0;
  bit d_run, d_load;
  logic [20:0] d_val;
  int sq_bad = 0, sq_case_bad = 0, sq_cycles = 0;
  string sq_first = "";
  // coverage: how often the model took each rule
  localparam int CV_WALK = 0, CV_RWALK = 1, CV_END = 2, CV_OVER = 3, CV_RELOCK = 4,
      CV_LN_PREF = 5, CV_LN_OTHER = 6, CV_LN_SAT = 7, CV_LN_BACK = 8, CV_ABORT = 9,
      CV_DR_UP = 10, CV_DR_DN = 11, CV_GATE_UP = 12, CV_GATE_DN = 13, CV_DR_LEARN = 14,
      CV_REARM = 15, CV_NEAR_WALK = 16, CV_SEARCH = 17, CV_SFAIL = 18, CV_RUN_ENTRY = 19,
      CV_RELK_QUAL = 20, CV_LN_SAT_END = 21, CV_QUAL_PIN = 22, CV_N = 23;
  int cv[CV_N];
  string cv_name[CV_N] = '{"walk in RUN", "walk through RESTART (relk)", "FAIL at a band end",
                           "walks > MAX_WALKS", "relock in place", "learn step, nearer side",
                           "learn step, other side", "learn step, neither lands (saturated)",
                           "learn: width, back",
                           "learn aborted by a pin", "drift up", "drift down",
                           "drift up gated by its landing", "drift down gated by its landing",
                           "drift width learned", "drift re-armed", "walk on a count with near cycles",
                           "search started", "search failed", "RUN entry", "relk cleared by a qual",
                           "learn step, neither lands, the nearer side past a band end",
                           "a qual in a counted cycle, no learn"};

  function automatic logic [20:0] sq_sat(input longint v);  // to the clamps [3.0, 29.0]
    sq_sat = (v < 3 * F) ? 21'(3 * F) : (v > 29 * F) ? 21'(29 * F) : 21'(v);
  endfunction

  function automatic logic [15:0] sq_wlearn(input longint a, input longint b);  // 5.11, [1, 31]
    longint d;
    d = ((a >= b) ? a - b : b - a) >> 5;
    sq_wlearn = (d < 64'h0800) ? 16'h0800 : (d > 64'hF800) ? 16'hF800 : 16'(d);
  endfunction

  task automatic sq_to_search();
    sqn.st = S_SEARCH;
    sqn.walks = 9'd0;
    sqn.rstb = restart_dis;
    d_load = 1'b1;
    d_val = 21'(16 * F);
    sqn.start = !search_busy;
    sqn.sph = !search_busy;
    cv[CV_SEARCH]++;
  endtask

  task automatic sq_to_restart();
    sqn.st = S_RESTART;
    sqn.rstb = restart_dis;
    sqn.rph = restart_dis;  // RESTART_DIS: one cycle, the pulses'
    sqn.acq = restart_dis;
    sqn.clr = restart_dis;
  endtask

  task automatic sq_to_fail(input bit top);
    sqn.st = S_FAIL;
    sqn.cb = top ? 7'd127 : 7'd0;
    d_load = 1'b1;
    d_val = top ? 21'h1FFFFF : 21'd0;
    sqn.rstb = restart_dis;
    sqn.calf = 1'b1;
  endtask

  task automatic sq_to_run();
    sqn.st = S_RUN;
    sqn.rstb = 1'b1;
    sqn.armed = 1'b1;
    sqn.pend = 1'b0;
    sqn.lrn = gear_ovr ? L_NONE : L_PEND;
    cv[CV_RUN_ENTRY]++;
  endtask

  task automatic sq_run();
    longint i, w;
    int plim, pnow;
    bit clamp, pinned, near, up_ok, dn_ok, pref, up, dr_base;
    i = longint'(integ);
    w = longint'(sq.w) << 5;
    sqn.rstb = 1'b1;
    if (qual && sq.relk) cv[CV_RELK_QUAL]++;
    if (qual) sqn.relk = 1'b0;  // cleared at a qual (a relock in this cycle sets it below)
    // pin count: a clamp, or in acquisition a cycle within a code of the clamp counted
    plim = (pin_cycles == 8'd0) ? 1 : int'(pin_cycles);
    clamp = int_hi || int_lo;
    near = !clamp && gear == 2'd0 && sq.pin != 0 && (sq.side ? i >= 28 * F : i <= 4 * F);
    if (clamp) pnow = (sq.pin != 0 && sq.side != int_hi) ? 1 : int'(sq.pin) + 1;
    else if (near) pnow = int'(sq.pin) + 1;
    else pnow = 0;
    if (pnow > 511) pnow = 511;
    sqn.pin = 9'(pnow);
    if (clamp) sqn.side = int_hi;
    sqn.nr = (pnow <= 1 && !near) ? 1'b0 : (sq.nr || near);
    pinned = clamp && pnow >= plim;
    if (qual && sq.lrn == L_NONE && !pinned && pnow != 0) cv[CV_QUAL_PIN]++;
    if (pinned) begin
      sqn.pin = 9'd0;
      sqn.nr = 1'b0;
      if (sq.nr) cv[CV_NEAR_WALK]++;
      if (sq.lrn == L_NB) begin  // the neighbour can't hold it: back, no width, no walk
        sqn.cb = sq.lup ? sq.cb - 7'd1 : sq.cb + 7'd1;
        d_load = 1'b1;
        d_val = sq.keep;
        sqn.acq = 1'b1;
        sqn.clr = 1'b1;
        sqn.lrn = L_NONE;
        cv[CV_ABORT]++;
      end else if (int_hi ? sq.cb == 7'd127 : sq.cb == 7'd0) begin
        sq_to_fail(int_hi);
        cv[CV_END]++;
      end else if (int'(sq.walks) + 1 > int'(max_walks)) begin
        if (search_dis) sq_to_fail(int_hi);
        else sq_to_search();
        cv[CV_OVER]++;
      end else begin
        sqn.cb = int_hi ? sq.cb + 7'd1 : sq.cb - 7'd1;
        d_load = 1'b1;
        d_val = sq_sat(int_hi ? i - w : i + w);
        sqn.walks = sq.walks + 9'd1;
        if (sq.relk) begin  // after a lol, before a qual: the divider restarted
          sq_to_restart();
          cv[CV_RWALK]++;
        end else begin
          sqn.acq = 1'b1;
          sqn.clr = 1'b1;
          sqn.drop = 1'b1;
          sqn.armed = 1'b1;
          sqn.pend = 1'b0;
          sqn.walked = 1'b1;
          cv[CV_WALK]++;
        end
      end
    end else if (sq.lolq && !sq.walked) begin  // relock in place
      d_run = 1'b1;
      sqn.acq = 1'b1;
      sqn.clr = 1'b1;
      sqn.walks = 9'd0;
      sqn.armed = 1'b1;
      sqn.pend = 1'b0;
      sqn.relk = 1'b1;
      cv[CV_RELOCK]++;
    end else if (qual && sq.lrn == L_PEND) begin  // the learn's step to the neighbour
      up_ok = sq.cb != 7'd127 && i - w >= 3 * F;
      dn_ok = sq.cb != 7'd0 && i + w <= 29 * F;
      pref = i >= 16 * F;
      if (pref ? up_ok : dn_ok) begin
        up = pref;
        cv[CV_LN_PREF]++;
      end else if (pref ? dn_ok : up_ok) begin
        up = !pref;
        cv[CV_LN_OTHER]++;
      end else if (pref ? sq.cb != 7'd127 : sq.cb != 7'd0) begin  // neither lands inside
        up = pref;
        cv[CV_LN_SAT]++;
      end else begin  // neither lands, the nearer side past a band end: the other side
        up = !pref;
        cv[CV_LN_SAT_END]++;
      end
      sqn.pin = 9'd0;
      sqn.nr = 1'b0;
      sqn.cb = up ? sq.cb + 7'd1 : sq.cb - 7'd1;
      d_load = 1'b1;
      d_val = sq_sat(up ? i - w : i + w);  // saturated to the clamps where neither lands
      sqn.keep = integ;
      sqn.lup = up;
      sqn.acq = 1'b1;
      sqn.clr = 1'b1;
      sqn.lrn = L_NB;
    end else if (qual && sq.lrn == L_NB) begin  // settled on the neighbour: width, back
      sqn.pin = 9'd0;
      sqn.nr = 1'b0;
      sqn.w = sq_wlearn(longint'(sq.keep), i);
      sqn.cb = sq.lup ? sq.cb - 7'd1 : sq.cb + 7'd1;
      d_load = 1'b1;
      d_val = sq.keep;
      sqn.acq = 1'b1;
      sqn.clr = 1'b1;
      sqn.lrn = L_NONE;
      cv[CV_LN_BACK]++;
    end else begin
      dr_base = lock && gear >= 2'd2 && !holding && sq.armed && !sq.walked;
      if (dr_base && i >= 27 * F && sq.cb != 7'd127 && i - w >= 6 * F) begin
        sqn.pin = 9'd0;
        sqn.nr = 1'b0;
        sqn.cb = sq.cb + 7'd1;
        d_load = 1'b1;
        d_val = 21'(i - w);
        sqn.step = 1'b1;
        sqn.pre = integ;
        sqn.armed = 1'b0;
        sqn.pend = 1'b1;
        cv[CV_DR_UP]++;
      end else if (dr_base && i <= 5 * F && sq.cb != 7'd0 && i + w <= 26 * F) begin
        sqn.pin = 9'd0;
        sqn.nr = 1'b0;
        sqn.cb = sq.cb - 7'd1;
        d_load = 1'b1;
        d_val = 21'(i + w);
        sqn.step = 1'b1;
        sqn.pre = integ;
        sqn.armed = 1'b0;
        sqn.pend = 1'b1;
        cv[CV_DR_DN]++;
      end else begin
        if (dr_base && i >= 27 * F && sq.cb != 7'd127) cv[CV_GATE_UP]++;
        if (dr_base && i <= 5 * F && sq.cb != 7'd0) cv[CV_GATE_DN]++;
        d_run = 1'b1;
        if (sq.pend && !sq.step && !holding) begin  // the hold-off's end: learn
          sqn.w = sq_wlearn(longint'(sq.pre), i);
          sqn.pend = 1'b0;
          cv[CV_DR_LEARN]++;
        end else if (!sq.armed && !sq.pend && i >= 6 * F && i <= 26 * F) begin
          sqn.armed = 1'b1;
          cv[CV_REARM]++;
        end
      end
    end
  endtask

  task automatic sq_eval();
    sqn = sq;
    {sqn.start, sqn.acq, sqn.clr, sqn.step, sqn.drop, sqn.walked} = 6'd0;
    sqn.lolq = lol;
    sqn.pin = 9'd0;  // counts in RUN only
    sqn.nr = 1'b0;
    d_run = 1'b0;
    d_load = 1'b0;
    d_val = 21'd0;
    if (!en) begin
      sqn.st = S_IDLE;
      sqn.cb = man_cb;
      d_load = 1'b1;
      d_val = {man_ft, 5'd0};
      sqn.rstb = restart_dis;
      sqn.calf = 1'b0;
      sqn.walks = 9'd0;
    end else
      case (sq.st)
        S_IDLE: begin
          sqn.cb = man_cb;
          d_load = 1'b1;
          d_val = manual ? {man_ft, 5'd0} : 21'(16 * F);
          sqn.rstb = restart_dis;
          sqn.calf = 1'b0;
          sqn.walks = 9'd0;
          if (settle_cycles != 16'd0) begin
            sqn.st = S_SETTLE;
            sqn.settle = 17'(settle_cycles);
          end else if (manual || search_dis) sq_to_restart();
          else sq_to_search();
        end
        S_SETTLE: begin
          sqn.rstb = restart_dis;
          sqn.settle = sq.settle - 17'd1;
          if (sqn.settle == 17'd0) begin
            if (manual || search_dis) sq_to_restart();
            else sq_to_search();
          end
        end
        S_SEARCH: begin
          sqn.rstb = restart_dis;
          d_load = 1'b1;
          d_val = 21'(16 * F);
          if (!sq.sph) begin
            if (!search_busy) begin
              sqn.start = 1'b1;
              sqn.sph = 1'b1;
            end
          end else if (!sq.start) begin
            if (search_done) begin
              if (search_fail) begin
                sq_to_fail(search_band[6]);
                cv[CV_SFAIL]++;
              end else begin
                sqn.cb = search_band;
                sq_to_restart();
              end
            end else if (search_busy) sqn.cb = search_band;
          end
        end
        S_RESTART:
        if (!sq.rph) begin
          sqn.rph = 1'b1;
          sqn.rstb = 1'b1;
          sqn.acq = 1'b1;
          sqn.clr = 1'b1;
        end else sq_to_run();
        S_RUN: sq_run();
        S_FAIL: begin
          sqn.rstb = restart_dis;
          d_load = 1'b1;
          d_val = sq.cb[6] ? 21'h1FFFFF : 21'd0;
        end
        default: sqn.st = S_IDLE;
      endcase
    if (sq.st == S_RUN && sqn.st != S_RUN) begin  // leaving RUN: LOCK dropped, no learn, no relk
      sqn.drop = 1'b1;
      sqn.pend = 1'b0;
      sqn.lrn = L_NONE;
      sqn.relk = 1'b0;
    end
    if (!en) begin
      sqn.pend = 1'b0;
      sqn.lrn = L_NONE;
    end
    if (sqn.st != sq.st && (sqn.st == S_IDLE || sqn.st == S_FAIL)) sqn.drop = 1'b1;
    if (width_wr) sqn.w = width_wdata;
  endtask

  task automatic sq_compare();
    bit ok;
    ok = state === sq.st && cb === sq.cb && rstb === sq.rstb && cal_fail === sq.calf &&
         width === sq.w && search_start === sq.start && gs_start_acq === sq.acq &&
         ld_clear === sq.clr && gs_step === sq.step && ld_drop === sq.drop &&
         lock_en === (sq.lrn == L_NONE) && lf_run === d_run && ld_active === d_run &&
         lf_load === d_load && (!d_load || lf_load_val === d_val);
    sq_cycles++;
    if (!ok) begin
      sq_bad++;
      sq_case_bad++;
      if (sq_case_bad == 1)
        sq_first = $sformatf(
            "before edge %0d: DUT state %0d cb %0d rstb %b cal_fail %b width %h start/acq/clr/step/drop %b%b%b%b%b lock_en %b run %b load %b %h; model %0d %0d %b %b %h %b%b%b%b%b %b %b %b %h",
            cyc + 1, state, cb, rstb, cal_fail, width, search_start, gs_start_acq, ld_clear,
            gs_step, ld_drop, lock_en, lf_run, lf_load, lf_load_val, sq.st, sq.cb, sq.rstb,
            sq.calf, sq.w, sq.start, sq.acq, sq.clr, sq.step, sq.drop, sq.lrn == L_NONE, d_run,
            d_load, d_val);
    end
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (rst_n === 1'b0) begin
      sq = '0;
      sq.st = S_IDLE;
      sq.cb = 7'd64;
      sq.w = 16'h6C00;
      sq.armed = 1'b1;
      sq.pre = 21'(16 * F);
      sq.keep = 21'(16 * F);
      sq_on = 1'b1;
    end else if (sq_on && rst_n === 1'b1) begin
      sq_eval();
      sq_compare();
      sq = sqn;
    end
  end

  // any output bit X or Z (bit by bit: Icarus 13 gave $isunknown of a concatenation wrong)
  function automatic bit outs_x();
    logic [59:0] v;
    v = {search_start, lf_run, lf_load, lf_load_val, ld_active, ld_clear, ld_drop, gs_start_acq,
         gs_step, cb, rstb, cal_fail, state, width, lock_en};
    outs_x = 1'b0;
    for (int i = 0; i < 60; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) outs_x = 1'b1;
  endfunction

  // --- event monitor (just after each fall) ---------------------------------------------------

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

  // the model's cycles that differed since the last case began, as one check of that case
  task automatic sq_flush();
    if (cname != "")
      check(sq_case_bad == 0, $sformatf("the bench's model agrees at every cycle (%0d differ; first %s)",
                                        sq_case_bad, sq_first));
    sq_case_bad = 0;
    sq_first = "";
  endtask

  task automatic begin_case(input string name, input string what);
    sq_flush();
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

  // Inputs at the registers' reset values (except EN = 0, and GEAR_OVR = 1: no width learn; the
  // learn's cases set it to 0), models idle, reset pulsed.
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
    m_stp = 0;
    gear_ovr = 1'b1;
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

  // A walk through RESTART (relk: after a relock in place, before the next qual). The bench is
  // in RUN with the integral at a clamp; the walk is decided in the n-th cycle from now (the
  // one that ends at edge W: pinned, lf_run 0, the integral loaded with wint), as a walk: cb and
  // the integral are wcb and wint from W. Leaving RUN pulses ld_drop in W..W+1 (LOCK 0 at W+1).
  // RESTART from W (R-1 = W): RSTB low in W..W+1, high from W+1; gs_start_acq and ld_clear high
  // in W+1..W+2 only; RUN from W+2, acquisition gear, lock_en wen (0: the learn pending); the
  // filter held (no run, no load) from W to W+2, its first run at W+3. RESTART_DIS: RSTB stays
  // 1, RESTART in W..W+1 with the three pulses, RUN from W+1, first run at W+2. The bench runs
  // on to just after RUN's entry edge. w_at = W.
  task automatic relk_ticks(input int n, input logic [6:0] wcb, input logic [20:0] wint,
                            input bit wen, input string what);
    logic [6:0] c0;
    int pre_bad, held_bad, n_a, n_c, n_d, n_low, rd;
    bit dec_ok, r1_ok, r2_ok, run_ok;
    rd = restart_dis ? 1 : 2;  // RESTART cycles
    c0 = cb;
    pre_bad = 0;
    held_bad = 0;
    n_a = 0;
    n_c = 0;
    n_d = 0;
    n_low = 0;
    r2_ok = 1'b1;
    #1;  // the decode settles after a set_int of this cycle
    for (int k = 1; k < n; k++) begin
      if (!(state == S_RUN && cb == c0 && lf_run && !lf_load)) pre_bad++;
      tick();
    end
    dec_ok = state == S_RUN && cb == c0 && !lf_run && lf_load && lf_load_val == wint;
    tick();
    w_at = cyc;
    for (int k = 1; k <= rd; k++) begin  // the RESTART cycles: W + k - 1 .. W + k
      if (!(state == S_RESTART && cb == wcb && m_int == wint && !lf_run && !lf_load && lock_en))
        held_bad++;
      if (gs_start_acq) n_a++;
      if (ld_clear) n_c++;
      if (ld_drop) n_d++;
      if (!rstb) n_low++;
      if (k == 1) r1_ok = ld_drop && rstb == restart_dis && gs_start_acq == restart_dis &&
                          ld_clear == restart_dis;
      if (k == 2) r2_ok = rstb && gs_start_acq && ld_clear && !ld_drop && !m_lock;
      tick();
    end
    run_ok = state == S_RUN && cb == wcb && m_int == wint && rstb && lf_run && !lf_load &&
             !gs_start_acq && !ld_clear && !ld_drop && m_gear == 2'd0 && !m_lock &&
             lock_en == wen;
    check(pre_bad == 0, $sformatf("%s: no walk in the %0d cycles before the walk's (%0d bad)",
                                  what, n - 1, pre_bad));
    check(dec_ok, $sformatf("%s: the walk's cycle: RUN, lf_run 0, integral loaded %h (want %h)",
                            what, lf_load_val, wint));
    check(held_bad == 0, $sformatf("%s: RESTART for %0d cycles from W, cb %0d want %0d, integral %h want %h held, lock_en 1 (%0d bad)",
                                   what, rd, cb, wcb, m_int, wint, held_bad));
    check(r1_ok && r2_ok, $sformatf("%s: %s", what, restart_dis ?
          "RESTART_DIS: rstb 1, ld_drop, gs_start_acq and ld_clear in W..W+1" :
          "rstb low and ld_drop in W..W+1; rstb high, gs_start_acq and ld_clear in W+1..W+2, LOCK 0"));
    check(n_a == 1 && n_c == 1 && n_d == 1 && n_low == rd - 1,
          $sformatf("%s: gs_start_acq, ld_clear, ld_drop once each (%0d %0d %0d), rstb low %0d cycles (want %0d)",
                    what, n_a, n_c, n_d, n_low, rd - 1));
    check(run_ok, $sformatf("%s: RUN from W+%0d: cb %0d, integral %h, first run, acquisition gear (%0d), LOCK 0 (%b), lock_en %b want %b",
                            what, rd, cb, m_int, m_gear, m_lock, lock_en, wen));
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

  // A move of the width learn: the bench in RUN with the learn pending or on the neighbour, a
  // qual in this cycle. In it: lock_en 0, the integral loaded with wint, no run. From its edge:
  // RUN, cb wcb, integral wint, width ww, gs_start_acq and ld_clear high (no ld_drop, no
  // gs_step), rstb 1, LOCK 0 (the qual did not set it), lock_en wen. A cycle later: the pulses
  // over, acquisition gear, LOCK 0.
  task automatic learn_move(input logic [6:0] wcb, input logic [20:0] wint, input logic [15:0] ww,
                            input bit wen, input string what);
    bit dec_ok, e_ok, after_ok;
    logic [20:0] lv;
    m_qual = 1'b1;
    #1;
    lv = lf_load_val;
    dec_ok = state == S_RUN && !lock_en && lf_load && !lf_run && !ld_active && lv == wint;
    tick();
    m_qual = 1'b0;
    e_ok = state == S_RUN && cb == wcb && m_int == wint && width == ww && gs_start_acq &&
           ld_clear && !ld_drop && !gs_step && rstb && !m_lock && lock_en == wen;
    check(dec_ok, $sformatf("%s: the qual's cycle: lock_en 0 (%b), integral loaded %h want %h, no run",
                            what, lock_en, lv, wint));
    check(e_ok, $sformatf("%s: from its edge: cb %0d want %0d, integral %h want %h, width %h want %h, pulses %b%b%b%b, LOCK %b, lock_en %b want %b",
                          what, cb, wcb, m_int, wint, width, ww, gs_start_acq, ld_clear, ld_drop,
                          gs_step, m_lock, lock_en, wen));
    tick();
    after_ok = state == S_RUN && cb == wcb && !gs_start_acq && !ld_clear && m_gear == 2'd0 &&
               !m_lock && lock_en == wen;
    check(after_ok, $sformatf("%s: a cycle later: pulses over, acquisition gear (%0d), LOCK 0 (%b)",
                              what, m_gear, m_lock));
  endtask

  // A qual with no learn running (lock_en 1) in a cycle the pin rule does not take: no move,
  // the filter runs; from its edge LOCK 1, no pulse.
  task automatic qual_still(input string what);
    logic [6:0] c0;
    logic [20:0] i0;
    logic [15:0] w0;
    bit dec_ok, e_ok;
    c0 = cb;
    i0 = m_int;
    w0 = width;
    m_qual = 1'b1;
    #1;
    dec_ok = state == S_RUN && lock_en && !lf_load && lf_run;
    tick();
    m_qual = 1'b0;
    e_ok = state == S_RUN && cb == c0 && m_int == i0 && width == w0 && !gs_start_acq && !ld_clear &&
           m_lock && lock_en;
    check(dec_ok, $sformatf("%s: the qual's cycle: lock_en 1, no load, the filter runs", what));
    check(e_ok, $sformatf("%s: no move (cb %0d, integral %h), no pulse, LOCK 1 (%b)", what, cb, m_int,
                          m_lock));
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
  // learn_dir: band, integral, width; the neighbour's band and integral; the integral set on
  // the neighbour and the width learned from it. 0, 7 to 11: neither side lands inside the
  // clamps, the landing saturated (16.0 and 15.99998 deciding the side; 7 and 9: the nearer
  // side past a band end, so the other; 10 and 11: at a band end with the nearer side inside)
  logic [6:0] ln_cb[12] = '{7'd50, 7'd50, 7'd50, 7'd50, 7'd50, 7'd127, 7'd0, 7'd127, 7'd50, 7'd0,
                            7'd127, 7'd0};
  logic [20:0] ln_int[12] = '{21'h10_0000, 21'h10_0000, 21'h0F_FFFF, 21'h10_8000, 21'h0F_8000,
                              21'h14_0000, 21'h0A_0000, 21'h19_0000, 21'h0F_FFFF, 21'h06_0000,
                              21'h0F_FFFF, 21'h10_0000};
  logic [15:0] ln_w[12] = '{16'h6C00, 16'h6800, 16'h6800, 16'h6C00, 16'h6C00, 16'h2800, 16'h2800,
                            16'h2800, 16'h6C00, 16'h2800, 16'hF800, 16'hF800};
  logic [6:0] ln_ncb[12] = '{7'd51, 7'd51, 7'd49, 7'd51, 7'd49, 7'd126, 7'd1, 7'd126, 7'd49, 7'd1,
                             7'd126, 7'd1};
  logic [20:0] ln_nint[12] = '{21'h03_0000, 21'h03_0000, 21'h1C_FFFF, 21'h03_0000, 21'h1D_0000,
                               21'h19_0000, 21'h05_0000, 21'h1D_0000, 21'h1D_0000, 21'h03_0000,
                               21'h1D_0000, 21'h03_0000};
  logic [20:0] ln_at[12] = '{21'h04_8000, 21'h10_0000, 21'h1B_8000, 21'h04_0000, 21'h1C_0000,
                             21'h18_0000, 21'h06_0000, 21'h1B_0000, 21'h1B_0000, 21'h04_8000,
                             21'h18_0000, 21'h09_0000};
  logic [15:0] ln_wl[12] = '{16'h5C00, 16'h0800, 16'h5C00, 16'h6400, 16'h6400, 16'h2000, 16'h2000,
                             16'h1000, 16'h5800, 16'h0C00, 16'h4000, 16'h3800};
  // --- random stimulus: xorshift32 from a fixed seed ----------------------------------------
  logic [31:0] rs = 32'h6a09_e667;
  function automatic logic [31:0] rnd();
    rs = rs ^ (rs << 13);
    rs = rs ^ (rs >> 17);
    rs = rs ^ (rs << 5);
    rnd = rs;
  endfunction

  logic ran_last = 1'b0;  // the filter ran at the last edge: its integral may move
  always @(posedge clk) ran_last <= lf_run && !lf_load;

  // an integral for the random stimulus: the clamps, near them, each threshold and landing
  // bound (the width in use) on it and one LSB either side, or anywhere in [3.0, 29.0]
  function automatic logic [20:0] pick_int(input logic [31:0] r);
    longint w, v, d;
    w = longint'(width) << 5;
    d = (r[5:4] == 2'd0) ? -1 : (r[5:4] == 2'd1) ? 1 : 0;
    case (r[3:0])
      4'd0, 4'd1: v = 29 * F;
      4'd2, 4'd3: v = 3 * F;
      4'd4, 4'd5: v = 16 * F + (r[31] ? 1 : -1) * longint'(r[30:8]) % (13 * F);
      4'd6: v = r[6] ? 28 * F + d : 28 * F + longint'(r[21:7]);
      4'd7: v = r[6] ? 4 * F + d : 4 * F - longint'(r[21:7]);
      4'd8:
      case (r[7:6])
        2'd0: v = 27 * F + d;
        2'd1: v = 5 * F + d;
        2'd2: v = 27 * F + longint'(r[21:8]) * 8;
        default: v = 5 * F - longint'(r[21:8]) * 8;
      endcase
      4'd9: v = r[6] ? 6 * F + d : 26 * F + d;
      4'd10: v = 16 * F + d;
      4'd11: v = r[6] ? 6 * F + w + d : 26 * F - w + d;
      4'd12: v = r[6] ? 3 * F + w + d : 29 * F - w + d;
      default: v = 3 * F + longint'(r[31:8]) % (26 * F + 1);
    endcase
    pick_int = (v < 3 * F || v > 29 * F) ? 21'(16 * F) : 21'(v);
  endfunction

  logic [7:0] pin_list[8] = '{8'd0, 8'd1, 8'd2, 8'd2, 8'd3, 8'd3, 8'd5, 8'd8};
  logic [15:0] wr_list[8] = '{16'h0000, 16'h0800, 16'h6C00, 16'hA800, 16'hA801, 16'hD000,
                              16'hF800, 16'hFFFF};
  int cv0[CV_N];
  int rnd_n = 40000;
  int sq_bad0;
  logic [1:0] imode = 2'd0;
  string cv_line;
  bit cv_ok;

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
    gear_ovr = 1'b0;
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
    check(lock_en, "reset: lock_en 1 (no learn running)");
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
    begin_case("lol", "lol: gs_start_acq and ld_clear, stay in RUN, no restart, walks 0; the next walk through RESTART");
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
    set_int(fx(29.0));  // walks back to 0: two walks again, the first through RESTART (relk)
    relk_ticks(2, 7'd73, fx(15.5), 1'b1, "walk 1 after relock, before a qual: through RESTART");
    set_int(fx(29.0));
    walk_ticks(2, 7'd74, fx(15.5), "walk 2 after relock: in RUN (relk cleared on leaving RUN)");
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

    // --- relk: a walk after a lol and before the next qual goes through RESTART ----------------
    do_reset();
    begin_case("relk", "a walk after a relock in place and before a qual: through RESTART (RSTB low, the pulses, RUN entry); without a lol, after a qual, after RESTART: in RUN");
    search_dis = 1'b1;
    man_cb = 7'd70;
    pin_cycles = 8'd2;
    max_walks = 8'd8;
    hold_force = 1'b1;  // no drift step at 29.0 with LOCK
    tick();
    to_run();
    to_track();
    set_int(fx(29.0));
    walk_ticks(2, 7'd71, fx(15.5), "pinned with LOCK, no lol before it: a walk in RUN");
    to_track();
    set_int(fx(15.0));
    ticks(2);
    mark();
    pulse_lol();
    ticks(2);
    check(n_acq == 1 && n_drop == 0 && state == S_RUN && rstb && !m_lock,
          "lol: a relock in place (one gs_start_acq, no ld_drop, RUN, rstb 1, LOCK 0)");
    set_int(fx(29.0));
    relk_ticks(2, 7'd72, fx(15.5), 1'b1, "pinned after the relock, no qual: a walk through RESTART");
    set_int(fx(29.0));
    walk_ticks(2, 7'd73, fx(15.5), "the next walk (relk cleared on leaving RUN): in RUN");
    to_track();
    set_int(fx(15.0));
    pulse_lol();
    ticks(2);
    pulse_qual();
    check(m_lock && state == S_RUN, "lol, relock, then a qual: LOCK 1");
    set_int(fx(29.0));
    walk_ticks(2, 7'd74, fx(15.5), "pinned after the qual (relk cleared at it): a walk in RUN");
    // a qual in the cycle of the relock: the relock sets relk
    to_track();
    set_int(fx(15.0));
    pulse_lol();
    m_qual = 1'b1;  // lol_q in this cycle: the relock
    tick();
    m_qual = 1'b0;
    tick();
    check(gs_start_acq == 1'b0 && state == S_RUN && m_gear == 2'd0, "the relock with a qual in its cycle");
    set_int(fx(29.0));
    relk_ticks(2, 7'd75, fx(15.5), 1'b1, "a qual in the relock's cycle leaves relk set: through RESTART");
    // down, with LOCK 0 since the lol: integral + width
    write_width(16'h5200);  // 10.25
    pulse_qual();
    pulse_lol();
    ticks(2);
    set_int(fx(3.0));
    relk_ticks(2, 7'd74, fx(13.25), 1'b1, "walk down after a relock: through RESTART, 3.0 + 10.25");

    do_reset();
    begin_case("relk_walks", "the walk through RESTART counts a walk; MAX_WALKS and the band end come first");
    search_dis = 1'b1;
    man_cb = 7'd70;
    pin_cycles = 8'd2;
    max_walks = 8'd1;
    tick();
    to_run();
    to_track();
    pulse_lol();
    ticks(2);
    set_int(fx(29.0));
    relk_ticks(2, 7'd71, fx(15.5), 1'b1, "walk 1 after a relock (MAX_WALKS 1): through RESTART");
    set_int(fx(29.0));
    ticks(2);
    check(state == S_FAIL && cb == 7'd127 && cal_fail,
          $sformatf("walk 2 > MAX_WALKS 1: FAIL (SEARCH_DIS): the walk through RESTART counted (state %0d)", state));
    do_reset();
    manual = 1'b1;
    man_cb = 7'd70;
    pin_cycles = 8'd2;
    max_walks = 8'd0;
    bs_result = 7'd100;
    tick();
    to_run();
    to_track();
    pulse_lol();
    ticks(2);
    mark();
    set_int(fx(29.0));
    ticks(2);
    check(state == S_SEARCH && search_start && n_start == 1 && rstb == 1'b0 && m_int == fx(16.0),
          $sformatf("after a relock, walk 1 > MAX_WALKS 0: SEARCH, not RESTART (state %0d)", state));
    wait_state(S_RUN, 300, took);
    check(cb == 7'd100, "RUN on the search's band");
    foreach (end_cb[i]) begin
      do_reset();
      search_dis = 1'b1;
      man_cb = end_cb[i];
      pin_cycles = 8'd2;
      max_walks = 8'd8;
      tick();
      to_run();
      to_track();
      pulse_lol();
      ticks(2);
      set_int(end_cb[i] == 7'd0 ? fx(3.0) : fx(29.0));
      ticks(2);
      check(state == S_FAIL && cb == end_cb[i] && cal_fail,
            $sformatf("after a relock at band %0d, pinned outward: FAIL, not RESTART (state %0d)",
                      end_cb[i], state));
    end

    do_reset();
    begin_case("relk_restart_dis", "RESTART_DIS: the walk through RESTART keeps RSTB 1, one RESTART cycle with the pulses");
    search_dis = 1'b1;
    restart_dis = 1'b1;
    man_cb = 7'd70;
    pin_cycles = 8'd3;
    max_walks = 8'd8;
    tick();
    to_run();
    to_track();
    pulse_lol();
    ticks(2);
    mark();
    set_int(fx(3.0));
    relk_ticks(3, 7'd69, fx(16.5), 1'b1, "RESTART_DIS: walk down after a relock");
    check(n_rstb_low == 0, "RESTART_DIS: rstb never low");
    set_int(fx(3.0));
    walk_ticks(3, 7'd68, fx(16.5), "RESTART_DIS: the next walk in RUN");

    do_reset();
    begin_case("relk_learn", "RUN entry after the walk through RESTART: the width learn pending with GEAR_OVR 0, none with GEAR_OVR 1");
    gear_ovr = 1'b0;
    search_dis = 1'b1;
    man_cb = 7'd50;
    pin_cycles = 8'd2;
    max_walks = 8'd8;
    tick();
    to_run();
    set_int(fx(20.0));
    tick();
    learn_move(7'd51, fx(6.5), 16'h6C00, 1'b0, "start: first qual");
    set_int(fx(7.25));
    tick();
    learn_move(7'd50, fx(20.0), 16'h6600, 1'b1, "start: second qual, width 12.75");
    to_track();
    pulse_lol();
    ticks(2);
    check(lock_en && state == S_RUN && cb == 7'd50, "the relock in place: no learn (lock_en 1)");
    set_int(fx(29.0));
    relk_ticks(2, 7'd51, fx(16.25), 1'b0, "GEAR_OVR 0: the walk through RESTART, RUN entry with the learn pending");
    set_int(fx(20.0));
    tick();
    learn_move(7'd52, fx(7.25), 16'h6600, 1'b0, "the first qual after that RUN entry: the learn's step to band 52");
    set_int(fx(8.0));
    tick();
    learn_move(7'd51, fx(20.0), 16'h6000, 1'b1, "the second: width |20.0 - 8.0| = 12.0, back to band 51");
    to_track();
    gear_ovr = 1'b1;
    pulse_lol();
    ticks(2);
    set_int(fx(29.0));
    relk_ticks(2, 7'd52, fx(17.0), 1'b1, "GEAR_OVR 1: the walk through RESTART, RUN entry without the learn");
    mark();
    set_int(fx(20.0));
    pulse_qual();
    check(m_lock && cb == 7'd52 && n_acq == 0 && width == 16'h6000, "GEAR_OVR 1: the first qual sets LOCK, no learn");

    do_reset();
    begin_case("relk_only_relock", "relk is set by a relock in place only: not by a lol in the cycle after a walk, nor by one whose relock a pin overrides");
    search_dis = 1'b1;
    man_cb = 7'd80;
    pin_cycles = 8'd2;
    max_walks = 8'd8;
    hold_force = 1'b1;  // no drift step at 29.0 with LOCK
    tick();
    to_run();
    to_track();
    mark();
    set_int(fx(29.0));
    tick();
    m_lol = 1'b1;  // lol in the walk's cycle: lol_q high in the cycle after the walk
    tick();
    m_lol = 1'b0;
    check(state == S_RUN && cb == 7'd81 && ld_drop, "a walk with a lol in its cycle");
    ticks(2);
    check(n_acq == 1, "no relock in the cycle after the walk");
    set_int(fx(29.0));
    walk_ticks(2, 7'd82, fx(15.5), "that lol set no relk: the next walk in RUN");
    to_track();
    mark();
    set_int(fx(29.0));
    m_lol = 1'b1;  // lol in the first cycle at the clamp: lol_q in the second, the pinned one
    tick();
    m_lol = 1'b0;
    #1;
    check(state == S_RUN && lf_load && !lf_run && lf_load_val == fx(15.5),
          "lol_q in the pinned cycle: the pin wins (integral loaded, no run)");
    tick();
    check(state == S_RUN && cb == 7'd83 && rstb && ld_drop && gs_start_acq,
          "a walk in RUN, no relock");
    ticks(2);
    check(n_acq == 1 && state == S_RUN, "one gs_start_acq: the lol's relock was overridden");
    set_int(fx(29.0));
    walk_ticks(2, 7'd84, fx(15.5), "no relk from that lol: the next walk in RUN");

    do_reset();
    begin_case("relk_leave", "relk cleared on leaving RUN: after EN off and on, and after a search, the walk stays in RUN");
    manual = 1'b1;
    man_cb = 7'd40;
    pin_cycles = 8'd2;
    max_walks = 8'd2;
    bs_result = 7'd100;
    tick();
    to_run();
    to_track();
    pulse_lol();
    ticks(2);
    en = 1'b0;
    tick();
    check(state == S_IDLE, "EN = 0 after the relock: IDLE");
    to_run();
    check(cb == 7'd40, "RUN at band 40 again");
    set_int(fx(29.0));
    walk_ticks(2, 7'd41, fx(15.5), "after a relock, EN off and on: the walk in RUN");
    to_track();
    set_int(fx(15.0));
    pulse_lol();
    ticks(2);
    max_walks = 8'd0;
    set_int(fx(29.0));
    ticks(2);
    check(state == S_SEARCH, "after a relock, pinned with MAX_WALKS 0: SEARCH");
    wait_state(S_RUN, 300, took);
    max_walks = 8'd2;
    set_int(fx(29.0));
    walk_ticks(2, 7'd101, fx(15.5), "after the relock and a search: the walk in RUN");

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
    begin_case("drift_limits", "a step only where it lands inside [6.0, 26.0], at the exact bounds; width saturated to [1, 31]; no step off tracking");
    // The landing gate leaves no drift move to saturate at the clamps: 27.0 - width >= 6.0 up,
    // 5.0 + width <= 26.0 down. One width LSB (5.11) is 32 LSB of the integral (5.16).
    write_width(16'hA801);  // 21.0005
    mark();
    set_int(fx(27.0));
    ticks(3);
    check(n_step == 0 && cb == 7'd60 && n_load == 0,
          $sformatf("27.0 - 21.0005 lands below 6.0: no step (%0d steps, cb %0d)", n_step, cb));
    set_int(fx(27.0) + 21'd31);  // 27.00047 - 21.0005 = 5.99998
    ticks(3);
    check(n_step == 0 && cb == 7'd60 && n_load == 0,
          $sformatf("27.00047 - 21.0005 lands on 5.99998: no step (%0d steps)", n_step));
    set_int(fx(27.0) + 21'd32);  // 27.0005 - 21.0005 = 6.0
    tick();
    check(n_step == 1 && cb == 7'd61 && m_int == fx(6.0),
          $sformatf("27.0005 - 21.0005 lands on 6.0: a step (cb %0d, integral %h)", cb, m_int));
    through_holdoff(fx(26.75) + 21'd32);  // learn |27.0005 - 26.7505| = 0.25 -> 1.0
    check(width == 16'h0800, $sformatf("learned 0.25 saturates to 1.0 (%h)", width));
    set_int(fx(16.0));
    tick();  // re-armed
    write_width(16'hA801);
    set_int(fx(5.0));
    ticks(3);
    check(n_step == 1 && cb == 7'd61 && m_int == fx(5.0),
          $sformatf("5.0 + 21.0005 lands above 26.0: no step (%0d steps)", n_step));
    set_int(fx(5.0) - 21'd31);  // 4.99953 + 21.0005 = 26.00002
    ticks(3);
    check(n_step == 1 && cb == 7'd61,
          $sformatf("4.99953 + 21.0005 lands on 26.00002: no step (%0d steps)", n_step));
    set_int(fx(5.0) - 21'd32);  // 4.9995 + 21.0005 = 26.0
    tick();
    check(n_step == 2 && cb == 7'd60 && m_int == fx(26.0),
          $sformatf("4.9995 + 21.0005 lands on 26.0: a step down (cb %0d, integral %h)", cb, m_int));
    through_holdoff(fx(16.0));
    tick();
    write_width(16'h6C00);  // 13.5: 31.5 lands on 18.0
    set_int(fx(31.5));  // >= 27: a step from 31.5
    tick();
    check(n_step == 3 && m_int == fx(18.0), "step from 31.5 to 18.0");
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

    // --- width learn before LOCK: up, back, LOCK after it ----------------------------------------
    do_reset();
    begin_case("learn_up", "GEAR_OVR 0: lock_en 0 from RUN entry; first qual up a band, second learns and goes back; LOCK from the next qual");
    gear_ovr = 1'b0;
    search_dis = 1'b1;
    man_cb = 7'd50;
    pin_cycles = 8'd200;
    tick();
    check(lock_en && state == S_IDLE, "IDLE: lock_en 1");
    en = 1'b1;
    tick();
    check(state == S_RESTART && lock_en, "RESTART: lock_en 1");
    wait_state(S_RUN, 10, took);
    check(!lock_en, "from the RUN entry edge: lock_en 0 (learn pending)");
    mark();
    set_int(fx(20.0));
    ticks(5);
    check(!lock_en && cb == 7'd50 && n_load == 0 && n_run == 5 && n_acq == 0,
          "learn pending, no qual: no move, the filter runs every cycle");
    learn_move(7'd51, fx(6.5), 16'h6C00, 1'b0, "first qual at 20.0: band 51, 20.0 - 13.5");
    set_int(fx(7.25));
    ticks(10);
    check(!lock_en && cb == 7'd51 && !m_lock && m_gear == 2'd0 && n_drop == 0 && width == 16'h6C00,
          "on the neighbour: learn running, LOCK 0, width kept");
    learn_move(7'd50, fx(20.0), 16'h6600, 1'b1,
               "second qual at 7.25: width |20.0 - 7.25| = 12.75, back to band 50 at 20.0");
    check(n_drop == 0 && n_step == 0 && n_acq == 2 && n_clr == 2 && n_rstb_low == 0,
          $sformatf("the learn: two relocks in place, no ld_drop, no drift step, no restart (%0d %0d %0d %0d)",
                    n_drop, n_step, n_acq, n_clr));
    pulse_qual();
    check(m_lock && m_gear == 2'd1 && lock_en && cb == 7'd50 && m_int == fx(20.0) && n_acq == 2,
          "the next qual: LOCK 1, settling, no move");
    pulse_qual();
    pulse_qual();
    check(m_lock && m_gear == 2'd2 && cb == 7'd50 && width == 16'h6600 && n_acq == 2,
          "more quals: tracking, no move, width kept");

    do_reset();
    begin_case("learn_dn", "below 16.0: the learn goes down a band, integral + width");
    gear_ovr = 1'b0;
    search_dis = 1'b1;
    man_cb = 7'd50;
    pin_cycles = 8'd200;
    tick();
    to_run();
    set_int(fx(12.0));
    tick();
    learn_move(7'd49, fx(25.5), 16'h6C00, 1'b0, "first qual at 12.0: band 49, 12.0 + 13.5");
    set_int(fx(24.0));
    tick();
    learn_move(7'd50, fx(12.0), 16'h6000, 1'b1,
               "second qual at 24.0: width |12.0 - 24.0| = 12.0, back to band 50 at 12.0");
    pulse_qual();
    check(m_lock && lock_en && cb == 7'd50, "the next qual: LOCK 1");

    // --- the learn's direction, its bounds and the band ends --------------------------------------
    begin_case("learn_dir", "towards the nearer end if it lands inside [3.0, 29.0] (exact bounds), else the other side if it does, else the nearer end all the same (the other side past a band end), the landing saturated");
    foreach (ln_cb[i]) begin
      do_reset();
      gear_ovr = 1'b0;
      search_dis = 1'b1;
      man_cb = ln_cb[i];
      pin_cycles = 8'd200;
      tick();
      write_width(ln_w[i]);
      to_run();
      set_int(ln_int[i]);
      tick();
      learn_move(ln_ncb[i], ln_nint[i], ln_w[i], 1'b0,
                 $sformatf("band %0d, integral %h, width %h: first qual", ln_cb[i], ln_int[i], ln_w[i]));
      set_int(ln_at[i]);
      tick();
      learn_move(ln_cb[i], ln_int[i], ln_wl[i], 1'b1,
                 $sformatf("band %0d, integral %h on the neighbour %h: learn and back", ln_cb[i],
                           ln_int[i], ln_at[i]));
      pulse_qual();
      check(m_lock && lock_en && cb == ln_cb[i],
            $sformatf("band %0d, integral %h: LOCK 1 at the qual after the learn", ln_cb[i], ln_int[i]));
    end

    // --- a pin on the neighbour aborts the learn --------------------------------------------------
    do_reset();
    begin_case("learn_pin", "pinned on the neighbour: back to the first band and integral, no width, no walk; at band 127 no FAIL");
    gear_ovr = 1'b0;
    search_dis = 1'b1;
    man_cb = 7'd50;
    pin_cycles = 8'd4;
    max_walks = 8'd1;
    tick();
    to_run();
    set_int(fx(20.0));
    tick();
    learn_move(7'd51, fx(6.5), 16'h6C00, 1'b0, "first qual at 20.0");
    mark();
    set_int(fx(3.0));
    ticks(2);
    check(state == S_RUN && cb == 7'd51 && n_load == 0 && !lock_en, "int_lo PIN-1 cycles on the neighbour: no move");
    tick();
    #1;
    check(lf_load && !lf_run && lf_load_val == fx(20.0),
          $sformatf("the PIN-th cycle: the first band's integral loaded (%h), no run", lf_load_val));
    tick();
    check(state == S_RUN && cb == 7'd50 && m_int == fx(20.0) && width == 16'h6C00 && lock_en &&
          gs_start_acq && ld_clear && !ld_drop && !m_lock && rstb,
          $sformatf("abort: band 50 (%0d), integral 20.0 (%h), width kept (%h), lock_en 1, gs_start_acq and ld_clear, no ld_drop",
                    cb, m_int, width));
    tick();
    check(m_gear == 2'd0 && !gs_start_acq && n_drop == 0 && n_acq == 1, "acquisition gear, one relock");
    pulse_qual();
    check(m_lock && cb == 7'd50, "the next qual: LOCK 1, no new learn");
    set_int(fx(29.0));
    walk_ticks(4, 7'd51, fx(15.5), "walk 1 after the abort (MAX_WALKS 1): the abort was no walk");
    set_int(fx(29.0));
    ticks(4);
    check(state == S_FAIL, "walk 2 > MAX_WALKS 1: FAIL (SEARCH_DIS)");
    do_reset();
    gear_ovr = 1'b0;
    search_dis = 1'b1;
    man_cb = 7'd126;
    pin_cycles = 8'd3;
    max_walks = 8'd0;
    tick();
    write_width(16'h2800);  // 5.0
    to_run();
    set_int(fx(20.0));
    tick();
    learn_move(7'd127, fx(15.0), 16'h2800, 1'b0, "band 126 at 20.0: up to band 127, 15.0");
    set_int(fx(29.0));
    ticks(3);
    check(state == S_RUN && cb == 7'd126 && m_int == fx(20.0) && !cal_fail && lock_en && width == 16'h2800,
          $sformatf("int_hi on band 127 during the learn: back to band 126 at 20.0, no FAIL (state %0d cb %0d)",
                    state, cb));

    // --- a saturated landing the neighbour can't hold: it pins and goes back ------------------
    // At a band end at its clamp (band 0 at 3.0, band 127 at 29.0) neither side lands inside and
    // the nearer side is past the end: the step goes the other way, its landing saturated to the
    // same clamp. The step restarts the pin count (no abort in the 1st cycle on the neighbour),
    // the neighbour pins at its PIN-th cycle and goes back, the return restarts it again (FAIL at
    // the band end on the PIN-th cycle after the return, not at once).
    foreach (end_cb[i]) begin
      do_reset();
      begin_case($sformatf("learn_sat_pin_%0d", end_cb[i]), "neither side lands: the saturated landing pins on the neighbour, back, the pin count restarted at the step and at the return");
      gear_ovr = 1'b0;
      search_dis = 1'b1;
      man_cb = end_cb[i];
      pin_cycles = 8'd3;
      max_walks = 8'd8;
      tick();
      to_run();
      set_int(end_cb[i] == 7'd0 ? fx(3.0) : fx(29.0));
      tick();  // the 1st cycle at the clamp on the first band
      learn_move(end_cb[i] == 7'd0 ? 7'd1 : 7'd126, end_cb[i] == 7'd0 ? fx(3.0) : fx(29.0),
                 16'h6C00, 1'b0,
                 $sformatf("band %0d at its clamp, width 13.5: a qual in the 2nd cycle at it: to band %0d, the landing saturated to the same clamp",
                           end_cb[i], end_cb[i] == 7'd0 ? 1 : 126));
      #1;
      check(state == S_RUN && cb == (end_cb[i] == 7'd0 ? 7'd1 : 7'd126) && lf_run && !lf_load,
            "the 2nd cycle at the clamp on the neighbour (PIN 3): no move, the filter runs");
      tick();
      #1;
      check(state == S_RUN && lf_load && !lf_run && lf_load_val == (end_cb[i] == 7'd0 ? fx(3.0) : fx(29.0)),
            $sformatf("the 3rd: pinned on the neighbour, the first band's integral loaded (load %b run %b %h)",
                      lf_load, lf_run, lf_load_val));
      tick();
      check(state == S_RUN && cb == end_cb[i] && m_int == (end_cb[i] == 7'd0 ? fx(3.0) : fx(29.0)) &&
            width == 16'h6C00 && lock_en && gs_start_acq && ld_clear && !ld_drop && !cal_fail,
            $sformatf("back on band %0d (%0d) at its clamp (%h), width kept (%h), lock_en 1, gs_start_acq and ld_clear, no ld_drop",
                      end_cb[i], cb, m_int, width));
      #1;
      check(lf_run && !lf_load, "the 1st cycle at the clamp after the return: no pin");
      tick();
      #1;
      check(state == S_RUN && lf_run && !lf_load, "the 2nd: no pin");
      tick();
      #1;
      check(state == S_RUN && lf_load && !lf_run && lf_load_val == (end_cb[i] == 7'd0 ? 21'd0 : 21'h1FFFFF),
            $sformatf("the 3rd: pinned at the band end, FAIL's integral loaded (load %b run %b %h)",
                      lf_load, lf_run, lf_load_val));
      tick();
      check(state == S_FAIL && cal_fail && cb == end_cb[i], $sformatf("FAIL from that cycle's edge (state %0d)", state));
    end

    // --- a qual with no learn running moves nothing: the pin count goes on through it ----------
    do_reset();
    begin_case("learn_none_pin", "a qual while no learn runs (GEAR_OVR 1, or after the learn's end) moves nothing: the pin count goes on through it (FAIL at a band end on the PIN-th counted cycle)");
    search_dis = 1'b1;  // GEAR_OVR 1: no learn from the RUN entry
    man_cb = 7'd127;
    pin_cycles = 8'd3;
    max_walks = 8'd8;
    tick();
    to_run();
    set_int(fx(29.0));
    tick();  // the 1st cycle at int_hi
    qual_still("band 127, GEAR_OVR 1: a qual in the 2nd cycle at int_hi");
    #1;
    check(state == S_RUN && lf_load && !lf_run && lf_load_val == 21'h1FFFFF,
          $sformatf("the 3rd cycle at int_hi (PIN 3): pinned at band 127, FAIL's integral loaded (load %b run %b %h)",
                    lf_load, lf_run, lf_load_val));
    tick();
    check(state == S_FAIL && cal_fail && cb == 7'd127, $sformatf("FAIL from that cycle's edge (state %0d)", state));
    do_reset();
    gear_ovr = 1'b0;
    search_dis = 1'b1;
    man_cb = 7'd0;
    pin_cycles = 8'd3;
    max_walks = 8'd8;
    tick();
    write_width(16'h2800);  // 5.0
    to_run();
    set_int(fx(10.0));
    tick();
    learn_move(7'd1, fx(5.0), 16'h2800, 1'b0, "band 0 at 10.0: the learn's step up to band 1, 5.0");
    set_int(fx(8.0));
    tick();
    learn_move(7'd0, fx(10.0), 16'h1000, 1'b1, "at 8.0: width 2.0, back to band 0 at 10.0, the learn over");
    set_int(fx(3.0));
    tick();  // the 1st cycle at int_lo
    set_int(fx(4.0));  // within a code of int_lo in acquisition: counted
    qual_still("band 0 after the learn: a qual in the 2nd counted cycle, at 4.0");
    set_int(fx(3.0));
    #1;
    check(state == S_RUN && lf_load && !lf_run && lf_load_val == 21'd0,
          $sformatf("the 3rd counted cycle, at int_lo (PIN 3): pinned at band 0, FAIL's integral loaded (load %b run %b %h)",
                    lf_load, lf_run, lf_load_val));
    tick();
    check(state == S_FAIL && cal_fail && cb == 7'd0, $sformatf("FAIL from that cycle's edge (state %0d)", state));

    // --- a walk before the first qual keeps the learn pending; the learn's moves are no walks ------
    do_reset();
    begin_case("learn_walk", "a walk while the learn is pending keeps it; the learn neither counts nor clears walks");
    gear_ovr = 1'b0;
    search_dis = 1'b1;
    man_cb = 7'd50;
    pin_cycles = 8'd2;
    max_walks = 8'd2;
    tick();
    to_run();
    set_int(fx(29.0));
    walk_ticks(2, 7'd51, fx(15.5), "walk 1 with the learn pending");
    check(!lock_en, "after the walk: lock_en 0, the learn still pending");
    set_int(fx(20.0));
    tick();
    learn_move(7'd52, fx(6.5), 16'h6C00, 1'b0, "first qual after the walk: band 52");
    set_int(fx(7.25));
    tick();
    learn_move(7'd51, fx(20.0), 16'h6600, 1'b1, "second qual: learn 12.75, back to band 51");
    set_int(fx(29.0));
    walk_ticks(2, 7'd52, fx(16.25), "walk 2 after the learn: 29.0 - 12.75");
    set_int(fx(29.0));
    ticks(2);
    check(state == S_FAIL, $sformatf("walk 3 > MAX_WALKS 2: FAIL (state %0d)", state));

    // --- every RUN entry learns; a relock does not ----------------------------------------------------
    do_reset();
    begin_case("learn_again", "after a lol no learn; after a search and after EN off and on the learn again");
    gear_ovr = 1'b0;
    manual = 1'b1;
    man_cb = 7'd40;
    pin_cycles = 8'd2;
    max_walks = 8'd0;
    bs_result = 7'd100;
    tick();
    to_run();
    set_int(fx(20.0));
    tick();
    learn_move(7'd41, fx(6.5), 16'h6C00, 1'b0, "start: first qual");
    set_int(fx(7.25));
    tick();
    learn_move(7'd40, fx(20.0), 16'h6600, 1'b1, "start: second qual");
    pulse_qual();
    check(m_lock && lock_en, "LOCK 1");
    mark();
    pulse_lol();
    ticks(3);
    check(n_acq == 1 && lock_en && cb == 7'd40, "lol: relock in place, lock_en still 1");
    pulse_qual();
    check(m_lock && cb == 7'd40 && n_acq == 1, "after the relock the first qual sets LOCK: no learn");
    set_int(fx(29.0));
    ticks(2);
    check(state == S_SEARCH && lock_en, "walk 1 > MAX_WALKS 0: SEARCH, lock_en 1");
    wait_state(S_RUN, 300, took);
    check(cb == 7'd100 && !lock_en, $sformatf("RUN after the search: band 100, lock_en 0 (%b)", lock_en));
    set_int(fx(20.0));
    tick();
    learn_move(7'd101, fx(7.25), 16'h6600, 1'b0, "after the search: first qual with the width 12.75");
    en = 1'b0;
    tick();
    check(state == S_IDLE && lock_en, "EN = 0 in the learn: IDLE, lock_en 1");
    to_run();
    check(cb == 7'd40 && !lock_en, "EN on again: RUN, lock_en 0");

    // --- GEAR_OVR at RUN entry skips the learn ----------------------------------------------------
    do_reset();
    begin_case("learn_ovr", "GEAR_OVR 1 at RUN entry: no learn, lock_en 1; its value at the entry decides");
    search_dis = 1'b1;
    man_cb = 7'd50;
    pin_cycles = 8'd200;
    tick();
    to_run();
    check(lock_en, "GEAR_OVR 1: lock_en 1 in RUN");
    gear_ovr = 1'b0;
    set_int(fx(20.0));
    mark();
    pulse_qual();
    check(m_lock && cb == 7'd50 && n_acq == 0 && width == 16'h6C00,
          "GEAR_OVR 1 at the entry, 0 since: the first qual sets LOCK, no move");
    en = 1'b0;
    tick();
    to_run();
    check(!lock_en, "GEAR_OVR 0 at the entry: lock_en 0");
    gear_ovr = 1'b1;
    set_int(fx(20.0));
    tick();
    learn_move(7'd51, fx(6.5), 16'h6C00, 1'b0, "GEAR_OVR 0 at the entry, 1 since: the learn runs");

    // --- a WIDTH write in the learn's cycle wins -----------------------------------------------------
    do_reset();
    begin_case("learn_width_wr", "a WIDTH write in the cycle of the learn's second qual wins");
    gear_ovr = 1'b0;
    search_dis = 1'b1;
    man_cb = 7'd50;
    pin_cycles = 8'd200;
    tick();
    to_run();
    set_int(fx(20.0));
    tick();
    learn_move(7'd51, fx(6.5), 16'h6C00, 1'b0, "first qual");
    set_int(fx(7.25));
    width_wr = 1'b1;
    width_wdata = 16'h1234;
    learn_move(7'd50, fx(20.0), 16'h1234, 1'b1, "second qual with a WIDTH write: the written width");
    width_wr = 1'b0;

    // --- the pin count within a code of its clamp in acquisition -------------------------------------
    do_reset();
    begin_case("pin_near", "acquisition: >= 28.0 (<= 4.0) keeps a count of int_hi (int_lo); a walk only at the clamp; not in settling or tracking");
    search_dis = 1'b1;
    man_cb = 7'd50;
    pin_cycles = 8'd5;
    max_walks = 8'd200;
    tick();
    to_run();
    mark();
    for (int k = 0; k < 2; k++) begin
      set_int(fx(29.0));
      tick();
      set_int(fx(28.0));
      tick();
    end
    check(state == S_RUN && cb == 7'd50 && n_load == 0, "29, 28, 29, 28 (PIN 5): no walk");
    set_int(fx(29.0));
    walk_ticks(1, 7'd51, fx(15.5), "29, 28, 29, 28, 29: the 5th counted cycle, at the clamp: walk up");
    tick();
    for (int k = 0; k < 2; k++) begin
      set_int(fx(3.0));
      tick();
      set_int(fx(4.0));
      tick();
    end
    check(cb == 7'd51, "3, 4, 3, 4 (PIN 5): no walk");
    set_int(fx(3.0));
    walk_ticks(1, 7'd50, fx(16.5), "3, 4, 3, 4, 3: walk down");
    set_int(fx(16.0));
    tick();
    mark();
    set_int(fx(29.0));
    tick();
    set_int(fx(28.0) - 21'd1);  // 27.99998 breaks the count
    tick();
    set_int(fx(29.0));
    ticks(4);
    check(cb == 7'd50, "29, 27.99998, then 29 x4: no walk (the count restarted)");
    walk_ticks(1, 7'd51, fx(15.5), "then a 5th 29: walk");
    set_int(fx(3.0));
    tick();
    set_int(fx(4.0) + 21'd1);  // 4.00002 breaks the count
    tick();
    set_int(fx(3.0));
    ticks(4);
    check(cb == 7'd51, "3, 4.00002, then 3 x4: no walk");
    walk_ticks(1, 7'd50, fx(16.5), "then a 5th 3: walk");
    set_int(fx(16.0));
    tick();
    mark();
    set_int(fx(28.0));  // a near cycle starts no count
    ticks(2);
    set_int(fx(29.0));
    ticks(4);
    check(cb == 7'd50, "28, 28, then 29 x4: no walk (near counts only after the clamp)");
    walk_ticks(1, 7'd51, fx(15.5), "then a 5th 29: walk");
    set_int(fx(29.0));
    tick();
    set_int(fx(3.5));  // near the other clamp: not the side counted
    tick();
    set_int(fx(29.0));
    ticks(4);
    check(cb == 7'd51, "29, 3.5, then 29 x4: no walk (3.5 is not within a code of int_hi)");
    walk_ticks(1, 7'd52, fx(15.5), "then a 5th 29: walk");
    // the count reaches PIN on a near cycle: the walk waits for the clamp
    pin_cycles = 8'd3;
    set_int(fx(16.0));
    tick();
    mark();
    set_int(fx(29.0));
    tick();
    set_int(fx(28.5));
    ticks(3);
    check(cb == 7'd52 && n_load == 0 && state == S_RUN, "29, 28.5 x3 (PIN 3): no walk off the clamp");
    set_int(fx(29.0));
    walk_ticks(1, 7'd53, fx(15.5), "then 29: walk at once");
    // settling and tracking: a near cycle ends the count
    pin_cycles = 8'd5;
    set_int(fx(16.0));
    tick();
    pulse_qual();
    check(m_lock && m_gear == 2'd1, "settling");
    mark();
    for (int k = 0; k < 3; k++) begin
      set_int(fx(29.0));
      ticks(2);
      set_int(fx(28.5));
      tick();
    end
    check(cb == 7'd53 && n_load == 0, "settling: (29, 29, 28.5) x3: no walk");
    for (int k = 0; k < 3; k++) begin
      set_int(fx(29.0));
      ticks(2);
      set_int(fx(28.0));
      tick();
    end
    check(cb == 7'd53 && n_load == 0, "settling: (29, 29, 28.0) x3: no walk");
    for (int k = 0; k < 3; k++) begin
      set_int(fx(3.0));
      ticks(2);
      set_int(fx(4.0));
      tick();
    end
    check(cb == 7'd53 && n_load == 0, "settling: (3, 3, 4.0) x3: no walk");
    hold_force = 1'b1;  // no drift step at 28.5
    pulse_qual();
    check(m_lock && m_gear == 2'd2, "tracking");
    for (int k = 0; k < 3; k++) begin
      set_int(fx(29.0));
      ticks(2);
      set_int(fx(28.5));
      tick();
    end
    check(cb == 7'd53 && n_load == 0 && n_step == 0, "tracking: (29, 29, 28.5) x3: no walk");
    for (int k = 0; k < 3; k++) begin
      set_int(fx(3.0));
      ticks(2);
      set_int(fx(4.0));
      tick();
    end
    check(cb == 7'd53 && n_load == 0 && n_step == 0, "tracking: (3, 3, 4.0) x3: no walk");
    set_int(fx(29.0));
    walk_ticks(5, 7'd54, fx(15.5), "tracking: 29 x5: walk");
    hold_force = 1'b0;

    // --- a drift step's hold-off in the step gear ---------------------------------------------------
    do_reset();
    begin_case("drift_step_gear", "hold-off in the step gear (3), then settling: lock_en 1, no step while holding, learn at its end");
    search_dis = 1'b1;
    man_cb = 7'd60;
    m_stp = 5;
    tick();
    to_run();
    to_track();
    mark();
    set_int(fx(27.0));
    tick();
    check(n_step == 1 && gs_step && cb == 7'd61 && m_int == fx(13.5), "step at 27.0: band 61, 13.5");
    tick();
    check(m_gear == 2'd3 && holding && m_lock && lock_en, "the step gear, holding, LOCK 1, lock_en 1");
    set_int(fx(27.0));  // disarmed until the learn: no second step in the hold-off
    cnt = 1;
    k_a = 0;
    while (holding && cnt < 100) begin
      if (n_step != 1 || !lock_en || !m_lock || width != 16'h6C00 || m_gear != (cnt <= 5 ? 2'd3 : 2'd1)) k_a++;
      tick();
      cnt++;
    end
    check(k_a == 0 && cnt == 21 && m_gear == 2'd2,
          $sformatf("20 hold-off cycles, 5 in the step gear then settling: no step, LOCK and lock_en 1, width kept (%0d bad, %0d cycles)",
                    k_a, cnt));
    set_int(fx(14.0));
    tick();
    check(width == 16'h6800 && n_step == 1, $sformatf("learned at the hold-off's end: 27.0 - 14.0 = 13.0 (%h)", width));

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

    // --- random stimulus against the bench's model --------------------------------------------
    do_reset();
    begin_case("random", "random registers, EN, integral, qual and lol against the bench's model at every cycle");
    fol_on = 1'b0;  // EN off mid-search leaves a search that the next SEARCH waits out
    pin_cycles = 8'd2;
    max_walks = 8'd3;
    holdoff = 6;
    m_stp = 2;
    tick();
    en = 1'b1;
    for (int i = 0; i < CV_N; i++) cv0[i] = cv[i];
    sq_bad0 = sq_bad;
    for (int k = 0; k < rnd_n; k++) begin
      logic [31:0] r, r2;
      r = rnd();
      if (!en) en = (r[2:0] == 3'd0);  // EN off for a few cycles, now and then: a new start
      else if (r[31:24] == 8'd0) begin
        en = 1'b0;
        r2 = rnd();
        manual = (r2[1:0] == 2'd0);
        search_dis = (r2[3:2] == 2'd0);
        gear_ovr = r2[4] && r2[5];  // the learn at 3 starts in 4
        man_cb = (r2[6:5] == 2'd0) ? 7'd0 : (r2[6:5] != 2'd3) ? 7'd127 : 7'(r2[13:7]);
        man_ft = r2[31:16];
        r2 = rnd();
        bs_result = (r2[1:0] == 2'd0) ? 7'd0 : (r2[1:0] == 2'd1) ? 7'd127 : 7'(r2[8:2]);
        bs_fail_cfg = (r2[11:9] == 3'd0);
      end
      width_wr = 1'b0;
      r = rnd();
      if (r[7:0] < 8'd6) begin  // a register or a setting of the other blocks, now and then
        r2 = rnd();
        case (r[11:8])
          4'd0: manual = r2[0];
          4'd1: search_dis = r2[0];
          4'd2: restart_dis = r2[0];
          4'd3, 4'd4: gear_ovr = r2[0];
          4'd5: man_cb = (r2[1:0] == 2'd0) ? 7'd0 : (r2[1:0] == 2'd1) ? 7'd127 : 7'(r2[8:2]);
          4'd6: man_ft = r2[31:16];
          4'd7: settle_cycles = 16'(r2[1:0]);
          4'd8: pin_cycles = pin_list[r2[2:0]];
          4'd9: max_walks = 8'(r2[2:0]);
          4'd10, 4'd11: begin
            width_wr = 1'b1;
            width_wdata = r2[3] ? (r2[4] ? r2[31:16] : 16'(r2[29:16])) : wr_list[r2[2:0]];
          end
          4'd12: begin
            bs_result = r2[1] ? (r2[0] ? 7'd127 : 7'd0) : 7'(r2[8:2]);
            bs_fail_cfg = r2[1] && r2[9];
          end
          4'd13: begin
            holdoff = 1 + int'(r2[3:0]);
            m_stp = int'(r2[5:4]);
          end
          4'd14: if (!bs_busy) bs_t = 1 + int'(r2[1:0]);
          default:
          if (r2[3:0] == 4'd0) begin  // an asynchronous reset between edges
            rst_n = 1'b0;
            #1;
            rst_n = 1'b1;
            p_rstb = 1'b0;
          end
        endcase
      end
      r = rnd();
      m_qual = (r[3:0] == 4'd0);
      m_lol = m_lock && (r[9:4] == 6'd0);
      r = rnd();
      if (r[31:27] == 5'd0) imode = r[26:25];  // hold (0, 3), toggle at int_hi (1), int_lo (2)
      if (ran_last) begin  // the integral moves only where the filter ran
        if (imode == 2'd1)
          m_int = (m_int == fx(29.0)) ? (r[0] ? fx(28.0) - 21'd1 : fx(28.0) + 21'(r[15:1])) : fx(29.0);
        else if (imode == 2'd2)
          m_int = (m_int == fx(3.0)) ? (r[0] ? fx(4.0) + 21'd1 : fx(4.0) - 21'(r[15:1])) : fx(3.0);
        else if (r[2:1] == 2'd0) m_int = pick_int(rnd());
      end
      tick();
    end
    m_qual = 1'b0;
    m_lol = 1'b0;
    width_wr = 1'b0;
    check(sq_bad == sq_bad0, $sformatf("%0d random cycles: every output equals the model's at every cycle (%0d differ)",
                                       rnd_n, sq_bad - sq_bad0));
    cv_line = "";
    cv_ok = 1'b1;
    for (int i = 0; i < CV_N; i++) begin
      cv_line = {cv_line, $sformatf("%s%s %0d", (i == 0) ? "" : ", ", cv_name[i], cv[i] - cv0[i])};
      if (cv[i] - cv0[i] < 5) cv_ok = 1'b0;
    end
    check(cv_ok, $sformatf("the random stimulus takes every rule at least 5 times: %s", cv_line));
    $display("  rules taken: %s", cv_line);

    // --- every cycle -------------------------------------------------------------------------------
    begin_case("every_cycle", "X-free outputs, ld_active = lf_run");
    check(x_bad == 0, $sformatf("outputs X-free at every cycle out of reset (%0d bad of %0d)", x_bad,
                                x_cycles));
    check(act_bad == 0, $sformatf("ld_active equals lf_run at every cycle (%0d bad)", act_bad));
    check(sq_cycles > rnd_n, $sformatf("the bench's model compared at every cycle out of reset (%0d; its disagreements are each case's)",
                                       sq_cycles));
    sq_flush();

    $display("%0d passed, %0d failed", passed, failed);
`ifdef __ICARUS__
    $finish_and_return(failed != 0);
`else
    if (failed != 0) $fatal(1);
    $finish;
`endif
  end

endmodule
