`timescale 1ns / 1ps
// sequencer: start-up and run-time state machine of the PLL's calibration (REFB domain).
//
// It drives the coarse code CB, the divider release RSTB, the loop filter's run and load, and
// pulses to the band search, the lock detector and the gear shift (architecture, "Loop";
// design review R4, R6, R8, R9, R11, L7). Fixed point as pll_lf: integral unsigned 5.16,
// "5.11" = 16 bits = integral >> 5 (16.0 = 16'h8000). A code bit at 1 adds capacitance:
// band +1 = lower frequency, a larger integral = lower frequency.
//
// STATE (status register, STATUS[15:11]):
//   0 IDLE     EN = 0 (and after reset until EN is seen): CB <= MAN_CB and the filter loaded
//              with MAN_FT every cycle, no run, CAL_FAIL cleared
//   1 SETTLE   bias settle (L7): codes held for exactly SETTLE cycles (0: state skipped)
//   2 SEARCH   band search: one start pulse, CB follows the band under trial, integral 16.0
//   3 RESTART  divider restart after a search or a start without one: RSTB low one cycle,
//              then high; filter held
//   4 RUN      filter and lock detector run; walk, drift step, relock (none leaves RUN)
//   5 FAIL     CAL_FAIL = 1, CB and FT at one end, until EN = 0
//
// Rules, by state:
//   - EN = 0 in any state: IDLE at the next edge.
//   - ld_drop (LOCK 0) pulses after every entry to IDLE or FAIL, every exit from RUN and
//     every walk.
//   - IDLE, EN seen: start codes CB = MAN_CB, integral = MAN_FT (MANUAL) or 16.0; walks = 0;
//     SETTLE if SETTLE != 0, else as at SETTLE's end.
//   - SETTLE's end: RESTART when MANUAL or SEARCH_DIS, else SEARCH.
//   - IDLE, SETTLE, SEARCH, FAIL hold the divider: RSTB = RESTART_DIS ? 1 : 0.
//   - SEARCH: search_start is pulsed once the search is not busy (a search left running by
//     EN = 0 is waited out, its done ignored); CB <= search_band while busy (CB is a flop: one
//     cycle behind the band under trial, inside the search's 11-cycle BAND_WAIT, so the bank waits 10); integral
//     loaded 16.0 every cycle (also at the edge that enters SEARCH).
//     search_done: search_fail -> FAIL at the end search_band[6] gives; else CB <= search_band,
//     integral 16.0, RESTART. walks = 0 on entry.
//   - RESTART (entered at edge R-1): RSTB low from R-1, high from R; gs_start_acq and ld_clear
//     high in the cycle R..R+1 (gear acquisition and counts 0 at R+1); RUN from R+1, so the
//     filter's first run is at edge R+2 on the decision captured at R+1.
//     RESTART_DIS: RSTB stays 1, RESTART lasts one cycle (the pulses), RUN from the next edge.
//   - RUN: lf_run = ld_active = 1 unless the filter is loaded this cycle; RSTB = 1.
//     Priority: pin rule, then lol, then drift.
//     * pin: int_hi (or int_lo) in PIN consecutive RUN cycles (PIN 0 acts as 1), whatever LOCK
//       (the count restarts on a change of clamp, and at RUN entry, a walk, a drift move and
//       the width learn's step and return);
//       in the acquisition gear a cycle within a code of the clamp being counted (integral
//       >= 28.0 or <= 4.0) also counts, so a target that the proportional step alone holds
//       past the clamp still walks; the walk (or abort) is taken at a cycle at the clamp:
//       - in the width learn's neighbour band: back to the first band with the integral it
//         settled at, no walk counted, the learn over (width unchanged);
//       - band at its end (127 with int_hi, 0 with int_lo): FAIL;
//       - else walks + 1 > MAX_WALKS: SEARCH, or FAIL with SEARCH_DIS (end: 127 for int_hi,
//         0 for int_lo);
//       - else walk, in RUN, the divider running (the DCO's frequency, and so the phase,
//         kept): CB +1 and integral - width (int_hi), CB -1 and integral + width (int_lo),
//         saturated to [3.0, 29.0], loaded in this cycle (no run; the filter runs from the
//         next); walks + 1; RSTB stays 1 (RESTART_DIS or not); gs_start_acq, ld_clear and
//         ld_drop pulsed (acquisition gear, counts 0, LOCK 0: a relock in place on the new
//         band; pinned with LOCK = 1 is a loss of lock); drift re-armed, a pending learn
//         cancelled. In the cycle after a walk (ld_drop high; LOCK and gear drop at its end)
//         neither lol nor drift acts: the walk made the relock, and walks is kept.
//       - but a walk after a loss of lock and before the next qual (relk) goes through
//         RESTART (CB, integral and walks as a walk, the divider restarted: the phase the
//         slip left is dropped rather than slewed out on the new band; RUN entry as after a
//         search).
//       Leaving RUN (SEARCH, FAIL) pulses ld_drop (LOCK 0).
//     * lol (taken through a flop, so acted on in the next cycle, when LOCK is already 0), but
//       not in the cycle after a walk: relock in place: gs_start_acq and ld_clear pulsed,
//       walks = 0, drift re-armed, relk set (cleared at a later qual and on leaving RUN; a
//       qual in the relock's own cycle leaves it set).
//     * width learn before LOCK (N18; lock_en = 0 while it runs, so no qual sets LOCK and the
//       gear stays in acquisition): pending from RUN entry unless GEAR_OVR. At the first qual:
//       a step to the neighbour band towards the band's nearer end (integral >= 16.0: CB +1,
//       integral - width; else CB -1, integral + width), or the other side where that side's
//       landing would leave the clamps [3.0, 29.0] or the band ends and the other side's lands
//       inside; where neither lands inside, towards the nearer end all the same (the other side
//       at a band end), the landing saturated to the clamps (a mid-band target with a width a
//       few codes off: the neighbour may still hold it; where it can't, it pins and goes back);
//       the integral kept, gs_start_acq and ld_clear pulsed. At the next qual (settled
//       on the neighbour): width <= |integral kept - integral now| >> 5, saturated to
//       [1.0, 31.0], and back to the first band with the kept integral (gs_start_acq,
//       ld_clear); LOCK may rise from the next qual.
//     * drift (R6): LOCK = 1, gear 2 or 3, holding = 0, armed, not the cycle after a walk, and
//       integral >= 27.0 with CB < 127 and integral - width >= 6.0 (CB +1, integral - width), or
//       integral <= 5.0 with CB > 0 and integral + width <= 26.0 (CB -1, integral + width): a
//       step only where it lands inside the re-arm window (N13); gs_step pulsed; the
//       integral before the move kept; disarmed. Learn: at the first RUN cycle after the step
//       pulse with holding = 0 (the end of the hold-off), width <= |integral before -
//       integral now| >> 5, saturated to [1.0, 31.0]. Re-arm: after that, once the integral is
//       inside [6.0, 26.0].
//       A lol, a walk or leaving RUN cancels a pending learn. RUN entry, a walk and relock arm
//       the rule.
//   - FAIL: CAL_FAIL = 1; CB 0 with integral 0.0 (FT 0), or CB 127 with integral
//     21'h1FFFFF (31.99998, FT 32), loaded every cycle; no run.
//   - width: reset 13.5 (16'h6C00); width_wr loads width_wdata (wins over a learn that cycle).
//
// Timing: CB, RSTB, CAL_FAIL, STATE, width are flops. search_start, gs_start_acq, gs_step,
// ld_clear and ld_drop are flops too (one-cycle pulses, the cycle after the decision), and
// lol is taken through a flop, so no combinational path runs through this module from
// lock_detect back to lock_detect or gear_shift. A walk decided in the cycle that ends at edge
// W (pinned: lf_run 0, lf_load 1): CB and the loaded integral from W, STATE RUN throughout,
// RSTB 1; gs_start_acq, ld_clear and ld_drop high in the cycle W..W+1 (acquisition gear,
// counts 0 and LOCK 0 from W+1); lf_run 1 in that cycle, so the filter's first run on the new
// band is at edge W+1. lf_run, lf_load, lf_load_val and ld_active are decoded in the cycle (the
// filter and CB move on the same edge) from this module's flops, the registers,
// integ/int_lo/int_hi, lock, qual, gear, holding and search_done/search_fail/search_band
// (flop outputs of the REFB domain).
module sequencer (
    input  logic        clk,            // REFB, rising edge
    input  logic        rst_n,          // asynchronous, active low
    input  logic        en,             // CTRL.EN
    input  logic        manual,         // CTRL.MANUAL: start at MAN_CB/MAN_FT, no search
    input  logic        search_dis,     // CTRL.SEARCH_DIS: start at MAN_CB/16.0, no search
    input  logic        restart_dis,    // CTRL.RESTART_DIS: RSTB held 1, no divider restart
    input  logic [ 6:0] man_cb,         // manual/idle coarse band
    input  logic [15:0] man_ft,         // manual/idle integral, 5.11
    input  logic [15:0] settle_cycles,  // bias settle, reference cycles
    input  logic [ 7:0] pin_cycles,     // cycles at a clamp before a walk
    input  logic [ 7:0] max_walks,      // walks before a new search
    input  logic        width_wr,       // bus write to WIDTH (1-cycle pulse)
    input  logic [15:0] width_wdata,    // its data, 5.11
    output logic        search_start,   // 1-cycle pulse: begin a band search
    input  logic        search_busy,
    input  logic        search_done,    // 1-cycle pulse
    input  logic        search_fail,    // with done: no band reaches the target
    input  logic [ 6:0] search_band,    // band under trial (busy), chosen band (after done)
    output logic        lf_run,         // filter takes this cycle's decision
    output logic        lf_load,        // filter integral <= lf_load_val (wins over run)
    output logic [20:0] lf_load_val,    // 5.16
    input  logic [20:0] integ,          // filter integral, 5.16
    input  logic        int_lo,         // integral == 3.0
    input  logic        int_hi,         // integral == 29.0
    output logic        ld_active,      // lock detector counts this cycle
    output logic        ld_clear,       // 1-cycle pulse: lock counts to 0
    output logic        ld_drop,        // 1-cycle pulse: LOCK to 0
    input  logic        lock,
    input  logic        lol,            // 1-cycle pulse: loss of lock
    input  logic        qual,           // 1-cycle pulse: lock_cnt good cycles counted
    input  logic        gear_ovr,       // CTRL.GEAR_OVR: no width learn
    output logic        lock_en,        // LOCK may rise (no width learn running)
    output logic        gs_start_acq,   // 1-cycle pulse: acquisition gear
    output logic        gs_step,        // 1-cycle pulse: drift step (settling, hold-off)
    input  logic [ 1:0] gear,           // gear in use: 0 acq, 1 settling, 2/3 tracking
    input  logic        holding,        // drift hold-off running
    output logic [ 6:0] cb,             // coarse code
    output logic        rstb,           // divider release (low holds the divider)
    output logic        cal_fail,
    output logic [ 4:0] state,
    output logic [15:0] width           // learned transition width, 5.11
);
  localparam logic [4:0] S_IDLE = 5'd0;
  localparam logic [4:0] S_SETTLE = 5'd1;
  localparam logic [4:0] S_SEARCH = 5'd2;
  localparam logic [4:0] S_RESTART = 5'd3;
  localparam logic [4:0] S_RUN = 5'd4;
  localparam logic [4:0] S_FAIL = 5'd5;

  localparam int FRAC = 16;
  localparam logic [20:0] I_MID = 21'(16 << FRAC);  // mid-scale, 16.0
  localparam logic [20:0] I_CLO = 21'(3 << FRAC);  // filter clamps
  localparam logic [20:0] I_CHI = 21'(29 << FRAC);
  localparam logic [20:0] I_DHI = 21'(27 << FRAC);  // drift thresholds
  localparam logic [20:0] I_DLO = 21'(5 << FRAC);
  localparam logic [20:0] I_NHI = 21'(28 << FRAC);  // within a code of the clamps
  localparam logic [20:0] I_NLO = 21'(4 << FRAC);
  localparam logic [20:0] I_AHI = 21'(26 << FRAC);  // re-arm window
  localparam logic [20:0] I_ALO = 21'(6 << FRAC);
  localparam logic [20:0] I_END = 21'h1F_FFFF;  // FAIL at band 127: 31.99998
  localparam logic [15:0] W_MIN = 16'h0800;  // 1.0 (5.11)
  localparam logic [15:0] W_MAX = 16'hF800;  // 31.0
  localparam logic [15:0] W_RST = 16'h6C00;  // 13.5
  localparam logic [6:0] CB_TOP = 7'd127;
  // width learn before LOCK (N18): none, pending (waits for the first qual), on the neighbour
  localparam logic [1:0] L_NONE = 2'd0;
  localparam logic [1:0] L_PEND = 2'd1;
  localparam logic [1:0] L_NB = 2'd2;

  // --- flops -----------------------------------------------------------------------------
  logic [4:0] st;
  logic [15:0] settle_cnt;  // SETTLE cycles left after this one
  logic [7:0] pin_cnt;  // consecutive RUN cycles at a clamp so far
  logic pin_side;  // the clamp pin_cnt counts: 1 int_hi, 0 int_lo
  logic [7:0] walks;
  logic rph;  // RESTART: 0 RSTB low cycle, 1 pulse cycle
  logic sph;  // SEARCH: 0 waiting to start, 1 started
  logic armed;  // drift rule armed
  logic pend;  // drift step made, width not learned yet
  logic [20:0] int_pre;  // integral before the drift move, or the learn's first band
  logic [1:0] lrn;  // width learn
  logic lrn_up;  // the learn went to CB + 1
  logic start_q, acq_q, clr_q, step_q, drop_q;
  logic lol_q;  // lol one cycle late (LOCK is already 0 then)

  // --- next values -----------------------------------------------------------------------
  logic [4:0] st_d;
  logic [6:0] cb_d;
  logic rstb_d, cal_fail_d;
  logic [15:0] width_d, settle_d;
  logic [7:0] pin_d, walks_d;
  logic pin_side_d, rph_d, sph_d, armed_d, pend_d;
  logic [1:0] lrn_d;
  logic relk, relk_d;
  logic lrn_up_d;
  logic [20:0] int_pre_d;
  logic start_d, acq_d, clr_d, step_d, drop_d;

  // --- arithmetic (continuous assigns) -----------------------------------------------------
  // integral -+ width, saturated to the filter's clamps [3.0, 29.0]
  logic [21:0] w16, sum_up, lo_lim;
  logic [20:0] int_minus, int_plus;
  assign w16 = {1'b0, width, 5'd0};
  assign lo_lim = w16 + {1'b0, I_CLO};
  assign sum_up = {1'b0, integ} + w16;
  assign int_minus = ({1'b0, integ} < lo_lim) ? I_CLO : integ - w16[20:0];
  assign int_plus = (sum_up > {1'b0, I_CHI}) ? I_CHI : sum_up[20:0];

  // learned width: |int_pre - integral| in 5.11, saturated to [1.0, 31.0]
  logic [20:0] dint;
  logic [15:0] dw, w_learn;
  assign dint = (int_pre >= integ) ? int_pre - integ : integ - int_pre;
  assign dw = 16'(dint >> 5);
  assign w_learn = (dw < W_MIN) ? W_MIN : (dw > W_MAX) ? W_MAX : dw;

  // pin count including this cycle; a change of side restarts it at 1. In the acquisition
  // gear a cycle within a code of the clamp it counts keeps counting: a target between the
  // clamp and clamp + Kp is held by the proportional step alone, the integral leaves the clamp
  // for a cycle at each toggle, and the band must still walk (the lock count never fills there)
  logic clamp, pinned, near;
  logic [8:0] pin_now;
  assign clamp = int_hi | int_lo;
  assign near = (gear == 2'd0) && (pin_cnt != 8'd0) &&
                (pin_side ? (integ >= I_NHI) : (integ <= I_NLO));
  assign pin_now = clamp ? ((pin_cnt != 8'd0 && pin_side != int_hi) ? 9'd1 : {1'b0, pin_cnt} + 9'd1) :
                   near ? {1'b0, pin_cnt} + 9'd1 : 9'd0;
  assign pinned = clamp && (pin_now >= {1'b0, pin_cycles});

  logic [7:0] pin_sat;
  assign pin_sat = (pin_now > 9'd255) ? 8'd255 : pin_now[7:0];

  logic walks_over;
  logic [8:0] walks_inc;
  logic [7:0] walks_nx;
  assign walks_inc = {1'b0, walks} + 9'd1;
  assign walks_over = walks_inc > {1'b0, max_walks};
  assign walks_nx = walks_inc[7:0];

  // the band ends: a failed search's end, FAIL's end from CB
  logic sb_top, cb_top;
  assign sb_top = search_band[6];
  assign cb_top = cb[6];

  // walked: the cycle after a walk (ld_drop high in RUN), LOCK and gear not yet dropped
  logic walked;
  assign walked = drop_q;

  // a drift step only where it lands inside the re-arm window (N13: in a small overlap the
  // neighbour holds the target no nearer its middle)
  logic land_up_ok, land_dn_ok;
  assign land_up_ok = {1'b0, integ} >= w16 + {1'b0, I_ALO};
  assign land_dn_ok = sum_up <= {1'b0, I_AHI};

  logic drift_ok, drift_up, drift_dn, in_win;
  assign drift_ok = lock && (gear >= 2'd2) && !holding && armed && !walked;
  assign drift_up = drift_ok && (integ >= I_DHI) && (cb != CB_TOP) && land_up_ok;
  assign drift_dn = drift_ok && (integ <= I_DLO) && (cb != 7'd0) && land_dn_ok;

  // width learn's step: towards the nearer end of the band where the landing is inside the
  // clamps by the width in use, else the other side where it is; where neither is, towards the
  // nearer end all the same (the landing saturated: a width a few codes off still lands where
  // the neighbour holds the target, and a neighbour that can't hold it pins and goes back)
  logic ln_up_ok, ln_dn_ok, ln_up;
  assign ln_up_ok = (cb != CB_TOP) && ({1'b0, integ} >= lo_lim);
  assign ln_dn_ok = (cb != 7'd0) && (sum_up <= {1'b0, I_CHI});
  assign ln_up = (ln_up_ok || ln_dn_ok) ? ((integ >= I_MID) ? ln_up_ok : !ln_dn_ok) :
                 ((integ >= I_MID) ? (cb != CB_TOP) : (cb == 7'd0));
  assign in_win = (integ >= I_ALO) && (integ <= I_AHI);

  logic [6:0] cb_inc, cb_dec;
  assign cb_inc = cb + 7'd1;
  assign cb_dec = cb - 7'd1;

  logic [20:0] man_int;
  assign man_int = {man_ft, 5'd0};


  always_comb begin
    st_d = st;
    cb_d = cb;
    rstb_d = rstb;
    cal_fail_d = cal_fail;
    width_d = width;
    settle_d = settle_cnt;
    pin_d = 8'd0;
    pin_side_d = pin_side;
    walks_d = walks;
    rph_d = rph;
    sph_d = sph;
    armed_d = armed;
    pend_d = pend;
    int_pre_d = int_pre;
    lrn_d = lrn;
    relk_d = relk && !qual && (st == S_RUN);
    lrn_up_d = lrn_up;
    start_d = 1'b0;
    acq_d = 1'b0;
    clr_d = 1'b0;
    step_d = 1'b0;
    drop_d = 1'b0;
    lf_run = 1'b0;
    lf_load = 1'b0;
    lf_load_val = I_MID;

    if (!en) begin
      st_d = S_IDLE;
      cb_d = man_cb;
      lf_load = 1'b1;
      lf_load_val = man_int;
      rstb_d = restart_dis;
      cal_fail_d = 1'b0;
      walks_d = 8'd0;
      pend_d = 1'b0;
      lrn_d = L_NONE;
    end else begin
      case (st)
        S_IDLE: begin  // EN seen: start codes
          cb_d = man_cb;
          lf_load = 1'b1;
          lf_load_val = manual ? man_int : I_MID;
          rstb_d = restart_dis;
          cal_fail_d = 1'b0;
          walks_d = 8'd0;
          if (settle_cycles != 16'd0) begin
            st_d = S_SETTLE;
            settle_d = settle_cycles - 16'd1;
          end else st_d = (manual || search_dis) ? S_RESTART : S_SEARCH;
        end

        S_SETTLE: begin  // codes held
          rstb_d = restart_dis;
          if (settle_cnt == 16'd0) st_d = (manual || search_dis) ? S_RESTART : S_SEARCH;
          else settle_d = settle_cnt - 16'd1;
        end

        S_SEARCH: begin
          rstb_d = restart_dis;
          lf_load = 1'b1;
          lf_load_val = I_MID;
          if (!sph) begin
            if (!search_busy) begin
              start_d = 1'b1;
              sph_d = 1'b1;
            end
          end else if (!start_q) begin
            if (search_done) begin
              if (search_fail) begin
                st_d = S_FAIL;
                cb_d = sb_top ? CB_TOP : 7'd0;
                lf_load_val = sb_top ? I_END : 21'd0;
              end else begin
                st_d = S_RESTART;
                cb_d = search_band;
              end
            end else if (search_busy) cb_d = search_band;
          end
        end

        S_RESTART: begin
          if (!rph) begin  // edge R: release the divider, acquisition gear, counts cleared
            rph_d = 1'b1;
            rstb_d = 1'b1;
            acq_d = 1'b1;
            clr_d = 1'b1;
          end else st_d = S_RUN;
        end

        S_RUN: begin
          rstb_d = 1'b1;
          pin_d = pin_sat;
          pin_side_d = clamp ? int_hi : pin_side;
          if (pinned && lrn == L_NB) begin  // the neighbour can't hold it: back, no width
            pin_d = 8'd0;
            cb_d = lrn_up ? cb_dec : cb_inc;
            lf_load = 1'b1;
            lf_load_val = int_pre;
            acq_d = 1'b1;
            clr_d = 1'b1;
            lrn_d = L_NONE;
          end else if (pinned) begin
            pin_d = 8'd0;
            if (int_hi ? (cb == CB_TOP) : (cb == 7'd0)) begin
              st_d = S_FAIL;  // no band left that way
              lf_load = 1'b1;
              lf_load_val = int_hi ? I_END : 21'd0;
            end else if (walks_over) begin
              if (search_dis) begin
                st_d = S_FAIL;
                cb_d = int_hi ? CB_TOP : 7'd0;
                lf_load = 1'b1;
                lf_load_val = int_hi ? I_END : 21'd0;
              end else st_d = S_SEARCH;
            end else if (relk) begin  // walk after a loss of lock: the phase is gone, restart
              cb_d = int_hi ? cb_inc : cb_dec;
              lf_load = 1'b1;
              lf_load_val = int_hi ? int_minus : int_plus;
              walks_d = walks_nx;
              st_d = S_RESTART;
            end else begin  // walk: stays in RUN, no divider restart
              cb_d = int_hi ? cb_inc : cb_dec;
              lf_load = 1'b1;
              lf_load_val = int_hi ? int_minus : int_plus;
              walks_d = walks_nx;
              acq_d = 1'b1;
              clr_d = 1'b1;
              drop_d = 1'b1;
              armed_d = 1'b1;
              pend_d = 1'b0;
            end
          end else if (lol_q && !walked) begin  // relock in place
            lf_run = 1'b1;
            relk_d = 1'b1;
            acq_d = 1'b1;
            clr_d = 1'b1;
            walks_d = 8'd0;
            armed_d = 1'b1;
            pend_d = 1'b0;
          end else if (qual && lrn == L_PEND) begin  // settled: step to the neighbour
            pin_d = 8'd0;
            cb_d = ln_up ? cb_inc : cb_dec;
            lf_load = 1'b1;
            lf_load_val = ln_up ? int_minus : int_plus;
            int_pre_d = integ;
            lrn_up_d = ln_up;
            acq_d = 1'b1;
            clr_d = 1'b1;
            lrn_d = L_NB;
          end else if (qual && lrn == L_NB) begin  // settled on the neighbour: learn, back
            pin_d = 8'd0;
            width_d = w_learn;
            cb_d = lrn_up ? cb_dec : cb_inc;
            lf_load = 1'b1;
            lf_load_val = int_pre;
            acq_d = 1'b1;
            clr_d = 1'b1;
            lrn_d = L_NONE;
          end else if (drift_up || drift_dn) begin
            pin_d = 8'd0;
            cb_d = drift_up ? cb_inc : cb_dec;
            lf_load = 1'b1;
            lf_load_val = drift_up ? int_minus : int_plus;
            step_d = 1'b1;
            int_pre_d = integ;
            armed_d = 1'b0;
            pend_d = 1'b1;
          end else begin
            lf_run = 1'b1;
            if (pend && !step_q && !holding) begin  // hold-off over: learn
              width_d = w_learn;
              pend_d = 1'b0;
            end
            if (!armed && !pend && !step_q && !holding && in_win) armed_d = 1'b1;
          end
        end

        S_FAIL: begin
          rstb_d = restart_dis;
          lf_load = 1'b1;
          lf_load_val = cb_top ? I_END : 21'd0;
        end

        default: st_d = S_IDLE;
      endcase

      // entry actions
      if (st_d != st) begin
        case (st_d)
          S_SEARCH: begin
            walks_d = 8'd0;
            rstb_d = restart_dis;
            lf_load = 1'b1;
            lf_load_val = I_MID;
            start_d = !search_busy;
            sph_d = !search_busy;
          end
          S_RESTART: begin
            rph_d = restart_dis;
            rstb_d = restart_dis;
            acq_d = restart_dis;
            clr_d = restart_dis;
          end
          S_RUN: begin
            armed_d = 1'b1;
            pend_d = 1'b0;
            lrn_d = gear_ovr ? L_NONE : L_PEND;
          end
          S_FAIL: begin
            rstb_d = restart_dis;
            cal_fail_d = 1'b1;
          end
          default: ;
        endcase
      end
    end

    if (st == S_RUN && st_d != S_RUN) begin  // leaving RUN: LOCK dropped, no learn pending
      drop_d = 1'b1;
      pend_d = 1'b0;
      lrn_d = L_NONE;
    end
    if (st_d != st && (st_d == S_FAIL || st_d == S_IDLE)) drop_d = 1'b1;
    if (width_wr) width_d = width_wdata;
  end

  assign ld_active = lf_run;
  assign lock_en = (lrn == L_NONE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st         <= S_IDLE;
      cb         <= 7'd64;
      rstb       <= 1'b0;
      cal_fail   <= 1'b0;
      width      <= W_RST;
      settle_cnt <= 16'd0;
      pin_cnt    <= 8'd0;
      pin_side   <= 1'b0;
      walks      <= 8'd0;
      rph        <= 1'b0;
      sph        <= 1'b0;
      armed      <= 1'b1;
      pend       <= 1'b0;
      int_pre     <= I_MID;
      lrn        <= L_NONE;
      lrn_up     <= 1'b0;
      relk       <= 1'b0;
      start_q    <= 1'b0;
      acq_q      <= 1'b0;
      clr_q      <= 1'b0;
      step_q     <= 1'b0;
      drop_q     <= 1'b0;
      lol_q      <= 1'b0;
    end else begin
      st         <= st_d;
      cb         <= cb_d;
      rstb       <= rstb_d;
      cal_fail   <= cal_fail_d;
      width      <= width_d;
      settle_cnt <= settle_d;
      pin_cnt    <= pin_d;
      pin_side   <= pin_side_d;
      walks      <= walks_d;
      rph        <= rph_d;
      sph        <= sph_d;
      armed      <= armed_d;
      pend       <= pend_d;
      int_pre     <= int_pre_d;
      lrn        <= lrn_d;
      relk       <= relk_d;
      lrn_up     <= lrn_up_d;
      start_q    <= start_d;
      acq_q      <= acq_d;
      clr_q      <= clr_d;
      step_q     <= step_d;
      drop_q     <= drop_d;
      lol_q      <= lol;
    end
  end

  assign state        = st;
  assign search_start = start_q;
  assign gs_start_acq = acq_q;
  assign ld_clear     = clr_q;
  assign gs_step      = step_q;
  assign ld_drop      = drop_q;
endmodule
