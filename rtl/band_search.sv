`timescale 1ns / 1ps
// band_search: coarse band search by counting CNT (REFB domain, 100 MHz; the counter on CNT).
//
// Rules (architecture, "Loop"; design review R9, R11, L7):
//   - Successive approximation over the 7-bit band, MSB first: trial = kept | (1 << b); after
//     the trial keep bit b when count > TARGET (DCO too fast: more capacitance), else clear it.
//     TARGET = 1920 = 7.5 CNT cycles a reference cycle x 256.
//   - Each trial: band driven at one REFB edge; BAND_WAIT = 11 REFB cycles (the bank's
//     off-plate bias recovers in ~70-100 ns); the window enable `win` high for exactly 256 REFB
//     cycles; the count read into `count` 4 REFB cycles after `win` falls; one more cycle to
//     decide and drive the next trial. A trial is 272 REFB cycles. The
//     sequencer's CB flop follows `band` one cycle late: the bank sees 10 cycles (100 ns) of wait.
//   - Best band: the trial with least |count - TARGET|; a tie keeps the earlier trial.
//   - SAR result 0 (band 0 never tried): one extra trial at band 0.
//   - fail = (SAR result 0 and count(0) < TARGET - 2) or (SAR result 127 and
//     count(127) > TARGET + 2); on fail, band = that end; else band = the best band.
//   - Search time: 7 x 272 = 1904 REFB cycles from start to done (19.0 us); 8 x 272 = 2176
//     (21.8 us) with the band-0 trial.
//
// Counter: 12-bit ripple counter. Bit 0 toggles on CNT's rise while the synchronised window
// enable is high; bit k toggles on bit k-1's fall. `win` (a REFB flop) crosses into CNT's
// domain through two flops on CNT's rise, so the counter counts the CNT rises inside the
// window within one. The counter is cleared asynchronously by `ctr_clr_n`, a REFB flop that
// is low (clear) except from the window's start to the read; `count` is read 4 REFB cycles
// after `win` falls, when the counter has stopped (2 CNT periods of sync + ripple, < 4 ns).
// 12 bits hold up to 4095 counts (CNT 1.6 GHz), over twice the target; no saturation. The read
// is exact while 2 CNT periods fit in the 4-cycle wait (CNT above ~50 MHz, a count above 128).
// Crossings: the sync flops reset on rst_n and the counter's clear releases while the enable
// is low, so neither release can toggle a CNT-domain flop. Each counter bit is its own
// variable (g_rip[k].q): a vector both clocking its bits and sampled on REFB trips lint.
// The module bench reads `win`, `ctr` and `ctr_clr_n` by name: keep them.
//
// Ports (choices where the interface is silent):
//   - start is taken in IDLE only (ignored while busy, taken in the cycle done is high).
//   - busy rises at the REFB edge that takes start and falls at the edge that raises done
//     (busy and done never overlap). cnten = busy: high exactly while busy (R11), a flop.
//   - band: 64 at reset; while busy the band under trial; from done the chosen band, held
//     until the next start.
//   - fail: 0 at reset and cleared at start; set with done, held until the next start.
//   - count (internal, read by the module bench): 0 at reset; the last count read (after done: the last trial's count, which is
//     band 0's after the extra trial), held until the next read.
//   - Reset (asynchronous, rst_n low): IDLE, busy/cnten/done/fail 0, window closed, counter
//     cleared.
module band_search (
    input  logic        clk,    // REFB, rising edge
    input  logic        rst_n,  // asynchronous reset, active low
    input  logic        cnt,    // CNT 750 MHz: clocks the ripple counter only
    input  logic        start,  // 1-cycle pulse: begin a search (ignored while busy)
    output logic        busy,   // from the cycle after start until done
    output logic        done,   // 1-cycle pulse: band and fail valid from here
    output logic [ 6:0] band,   // band under trial while busy; chosen band after done
    output logic        fail,   // with done: no band reaches the target
    output logic        cnten   // to div15_tspc: CNT runs while high (= busy)
);
  logic [11:0] count;  // the last count read (read by the module bench)
  localparam logic [11:0] TARGET = 12'd1920;  // 7.5 x 256
  localparam logic [8:0] BAND_WAIT = 9'd11;  // REFB cycles from band to window
  localparam logic [8:0] WINDOW = 9'd256;  // REFB cycles of counting
  localparam logic [8:0] READ_WAIT = 9'd4;  // REFB cycles from window end to read

  typedef enum logic [2:0] {
    S_IDLE,
    S_WAIT,    // band settles
    S_COUNT,   // window open
    S_READ,    // counter stopping
    S_DECIDE   // SAR and best-band update, next trial
  } state_t;

  state_t state;
  logic [8:0] tmr;  // REFB cycles in the state, 0..255
  logic [2:0] bitn;  // SAR bit under trial
  logic [6:0] kept;  // SAR bits decided so far
  logic extra;  // the band-0 trial is running
  logic [6:0] best_band;
  logic [11:0] best_diff;  // |count - TARGET| of best_band; all ones before the first trial
  logic win;  // window enable (REFB)
  logic ctr_clr_n;  // counter clear, low = clear (REFB)
  logic [11:0] ctr;  // ripple counter (CNT and its own bits)

  // ---- decision on the count just read (used in S_DECIDE)
  logic [11:0] diff;
  logic better, last;
  logic [6:0] kept_n, next_trial, pick;
  logic fail_n;
  assign diff = (count >= TARGET) ? count - TARGET : TARGET - count;
  assign better = diff < best_diff;  // strict: a tie keeps the earlier trial
  assign pick = better ? band : best_band;
  assign kept_n = extra ? kept : (count > TARGET) ? band : kept;  // band = kept | (1 << bitn)
  assign last = extra || (bitn == 3'd0);
  assign next_trial = kept_n | (7'd1 << (bitn - 3'd1));
  assign fail_n = extra ? (count < TARGET - 12'd2) :
                  ((kept_n == 7'd127) && (count > TARGET + 12'd2));

  // ---- sequence (REFB)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      tmr       <= '0;
      bitn      <= '0;
      kept      <= '0;
      extra     <= 1'b0;
      best_band <= '0;
      best_diff <= '1;
      win       <= 1'b0;
      ctr_clr_n <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      band      <= 7'd64;
      fail      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      tmr  <= tmr + 9'd1;
      case (state)
        S_IDLE: begin
          tmr <= '0;
          if (start) begin
            state     <= S_WAIT;
            bitn      <= 3'd6;
            kept      <= '0;
            extra     <= 1'b0;
            best_band <= '0;
            best_diff <= '1;
            busy      <= 1'b1;
            fail      <= 1'b0;
            band      <= 7'd64;  // first trial: bit 6
          end
        end
        S_WAIT:
        if (tmr == BAND_WAIT - 9'd1) begin
          state     <= S_COUNT;
          tmr       <= '0;
          win       <= 1'b1;
          ctr_clr_n <= 1'b1;
        end
        S_COUNT:
        if (tmr == WINDOW - 9'd1) begin
          state <= S_READ;
          tmr   <= '0;
          win   <= 1'b0;
        end
        S_READ:
        if (tmr == READ_WAIT - 9'd1) begin
          state     <= S_DECIDE;
          tmr       <= '0;
          count     <= ctr;
          ctr_clr_n <= 1'b0;
        end
        S_DECIDE: begin
          tmr <= '0;
          kept <= kept_n;
          if (better) begin
            best_band <= band;
            best_diff <= diff;
          end
          if (!last) begin  // next bit
            state <= S_WAIT;
            bitn  <= bitn - 3'd1;
            band  <= next_trial;
          end else if (!extra && kept_n == 7'd0) begin  // band 0 never tried
            state <= S_WAIT;
            extra <= 1'b1;
            band  <= 7'd0;
          end else begin  // done
            state <= S_IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
            fail  <= fail_n;
            band  <= fail_n ? (extra ? 7'd0 : 7'd127) : pick;
          end
        end
        default: state <= S_IDLE;
      endcase
    end
  end

  assign cnten = busy;

  // ---- window enable into CNT's domain: two flops on CNT's rise
  logic win_s1, win_s2;
  always_ff @(posedge cnt or negedge rst_n) begin
    if (!rst_n) begin
      win_s1 <= 1'b0;
      win_s2 <= 1'b0;
    end else begin
      win_s1 <= win;
      win_s2 <= win_s1;
    end
  end

  // ---- ripple counter: bit 0 on CNT's rise, bit k on bit k-1's fall, async clear. Each bit
  // is its own flop variable `q` (ctr is only their wires), so no variable is both a clock and
  // the data of the flop it clocks.
  for (genvar k = 0; k < 12; k++) begin : g_rip
    logic q;
    assign ctr[k] = q;
    if (k == 0) begin : g_b0
      always_ff @(posedge cnt or negedge ctr_clr_n) begin
        if (!ctr_clr_n) q <= 1'b0;
        else if (win_s2) q <= ~q;
      end
    end else begin : g_bk
      always_ff @(negedge ctr[k-1] or negedge ctr_clr_n) begin
        if (!ctr_clr_n) q <= 1'b0;
        else q <= ~q;
      end
    end
  end
endmodule
