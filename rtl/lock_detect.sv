`timescale 1ns / 1ps
// lock_detect: lock flag, qualification pulses and loss of lock (REFB domain, 100 MHz).
//
// Rules (architecture, "Loop"; design review R6):
//   - Only cycles with active = 1 count; an inactive cycle changes nothing (count, run, sign).
//   - Decision valid when late_q != early_q; its sign is early_q (1 EARLY, 0 LATE).
//   - Run: a valid decision of the sign of the last valid one lengthens the run; of the other
//     sign (a toggle), or the first after reset or clear, the run restarts at 1. An invalid
//     decision leaves run and sign as they are.
//   - The run saturates at 65536, one past the largest limit, so a long run never wraps.
//   - Limit by gear: 0 run_acq, 1 run_set, 2 and 3 run_trk.
//   - The run of a cycle is the run after its decision. A good cycle: a valid decision, run <=
//     limit and neither int_lo nor int_hi. An invalid decision's cycle (no decision: a detector
//     not clocked or stalled) neither counts nor restarts the count, so that a detector giving
//     no decisions never declares lock.
//   - Toggle: a valid decision of the other sign than the last valid one (not the first after
//     reset or clear). The good cycles counted must hold one: `tog` is set by a toggle and
//     cleared whenever the count goes to 0, so that a slew of one sign shorter than the gear's
//     limit never declares lock, whatever lock_cnt is (with lock_cnt 16 and the acquisition
//     limit 16 the loop bench's slew did: docs/notes/loop-lock-flag.md). A count that reaches
//     lock_cnt without a toggle holds there until one comes (or a bad cycle).
//   - Good-cycle count: +1 on a good cycle, 0 on a bad one. When it reaches lock_cnt
//     (count + 1 >= lock_cnt; lock_cnt 0 acts as 1) with a toggle among them: qual pulses,
//     LOCK set (only with lock_en: the sequencer's width learn runs before LOCK may rise,
//     N18), count to 0.
//   - Loss of lock: LOCK = 1, active, holdoff = 0 and run > limit: lol pulses, LOCK to 0,
//     count to 0. Also on a slip, in the tracking gear (2): the third run in a row longer
//     than run_trk / 4 (at least 1) ending at a toggle, and each such run after it while the row goes on (a
//     loop slipping cycles with a frequency error whose half-slip is shorter than run_trk
//     toggles at every slip and never makes a run over it). The count of such runs (held at 3)
//     moves at every active toggle, drop cycles included, and clears on clear and at a toggle
//     ending a shorter run, or one ended outside the tracking gear. A held-off run still over
//     the limit at the first active cycle after holdoff falls (that cycle's decision of the
//     same sign) gives lol there.
//   - holdoff (a drift step) keeps LOCK: a long run then only restarts the count.
//   - The integral at a clamp is a bad cycle only; it never drops LOCK here (the sequencer's
//     pin rule does that through drop).
//   - clear: count 0, run 0 (sign forgotten), LOCK kept; the cycle's decision is not taken and
//     neither qual nor lol pulses.
//   - drop: LOCK 0, count 0, no qual or lol that cycle; the run follows its rule.
//   - qual and lol are flop outputs, high for the one cycle after the edge that decided them,
//     the same edge that sets or clears LOCK.
//   - Reset: LOCK 0, count 0, run 0, qual 0, lol 0.
module lock_detect (
    input  logic        clk,       // REFB, rising edge
    input  logic        rst_n,     // asynchronous, active low
    input  logic        active,    // the loop filter runs on real decisions this cycle
    input  logic        clear,     // 1-cycle pulse: count and run to 0, LOCK kept
    input  logic        late_q,    // captured LATE (FB late, DCO slow)
    input  logic        early_q,   // captured EARLY (FB early, DCO fast)
    input  logic        int_lo,    // integral at 3.0
    input  logic        int_hi,    // integral at 29.0
    input  logic [ 1:0] gear,      // 0 acquisition, 1 settling, 2 and 3 tracking
    input  logic [15:0] lock_cnt,  // good cycles to declare lock
    input  logic [ 7:0] run_acq,   // longest run of one sign in acquisition
    input  logic [ 7:0] run_set,   // in settling
    input  logic [15:0] run_trk,   // in tracking
    input  logic        holdoff,   // loss of lock held off (drift step)
    input  logic        drop,      // 1-cycle pulse: LOCK to 0
    input  logic        lock_en,   // a qual may set LOCK
    output logic        lock,      // LOCK flag
    output logic        qual,      // 1-cycle pulse: lock_cnt good cycles counted
    output logic        lol        // 1-cycle pulse: loss of lock
);
  localparam logic [16:0] RUN_MAX = 17'h10000;  // 65536: one past the largest limit

  logic [16:0] run;  // length of the current run of one sign, 0 = no valid decision yet
  logic sgn;  // sign of the last valid decision, 1 = EARLY
  logic [15:0] count;  // good cycles counted
  logic tog;  // a toggle among the good cycles counted
  logic [1:0] longs;  // runs in a row longer than limit / 4 that ended at a toggle

  logic valid;
  assign valid = late_q ^ early_q;

  // Run after this cycle's decision.
  logic [16:0] run_next;
  logic sgn_next;
  assign run_next = !valid ? run :
                    (run != 17'd0 && early_q == sgn) ? ((run == RUN_MAX) ? RUN_MAX : run + 17'd1) :
                    17'd1;
  assign sgn_next = valid ? early_q : sgn;
  logic toggle;  // this cycle's decision reverses the last valid one
  assign toggle = valid && run != 17'd0 && early_q != sgn;

  logic [16:0] limit;
  assign limit = (gear == 2'd0) ? {9'd0, run_acq} :
                 (gear == 2'd1) ? {9'd0, run_set} : {1'b0, run_trk};

  logic too_long, good, lose, full, long_end, slip;
  assign too_long = run_next > limit;
  logic [16:0] quarter;  // run_trk / 4, at least 1: a run of 1 (a toggle every cycle) is never long
  assign quarter = (run_trk[15:2] == 14'd0) ? 17'd1 : {3'b000, run_trk[15:2]};
  assign long_end = toggle && (gear == 2'd2) && (run > quarter);
  assign slip = long_end && longs[1];  // the third long run in a row, and every one after it
  assign good = !too_long && !int_lo && !int_hi;
  assign lose = lock && !holdoff && (too_long || slip);
  assign full = ({1'b0, count} + 17'd1) >= {1'b0, lock_cnt};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run   <= '0;
      sgn   <= 1'b0;
      count <= '0;
      tog   <= 1'b0;
      longs <= '0;
      lock  <= 1'b0;
      qual  <= 1'b0;
      lol   <= 1'b0;
    end else begin
      qual <= 1'b0;
      lol  <= 1'b0;
      if (clear) begin
        run   <= '0;
        count <= '0;
        tog   <= 1'b0;
        longs <= '0;
        if (drop) lock <= 1'b0;
      end else if (drop) begin
        count <= '0;
        tog   <= 1'b0;
        lock  <= 1'b0;
        if (active) begin
          run <= run_next;
          sgn <= sgn_next;
          if (toggle) longs <= long_end ? ((longs == 2'd3) ? longs : longs + 2'd1) : 2'd0;
        end
      end else if (active) begin
        run <= run_next;
        sgn <= sgn_next;
        if (toggle) longs <= long_end ? ((longs == 2'd3) ? longs : longs + 2'd1) : 2'd0;
        if (lose) begin
          lol   <= 1'b1;
          lock  <= 1'b0;
          count <= '0;
          tog   <= 1'b0;
        end else if (!valid) begin
          count <= count;  // no decision: the count holds
        end else if (!good) begin
          count <= '0;
          tog   <= 1'b0;
        end else if (full && (tog || toggle)) begin
          qual  <= 1'b1;
          lock  <= lock | lock_en;
          count <= '0;
          tog   <= 1'b0;
        end else if (full) begin
          count <= count;  // lock_cnt good cycles of one sign: no lock until a toggle
        end else begin
          count <= count + 16'd1;
          tog   <= tog | toggle;
        end
      end
    end
  end
endmodule
