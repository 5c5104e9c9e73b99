`timescale 1ns / 1ps
// registers: the PLL's register block (REFB domain, 100 MHz).
//
// Bus: we, addr[3:0], wdata[15:0] sampled on REFB's rise; rdata[15:0] is a combinational
// read of the register at addr (no clock between addr and rdata); a read has no side effect.
//
// Rules:
//   - A write takes effect at the REFB rise where we = 1: the field outputs change after
//     that edge, never before; we = 0 writes nothing.
//   - Every field output is a flop output; every flop has an asynchronous active-low reset
//     to the value in the table below.
//   - Unused bits of a writable register are not stored and read 0.
//   - STATUS (0xE) and FINE (0xF) are read-only: a write changes nothing; a read gives the
//     status inputs as they are this cycle (combinational, not retimed: they are flop
//     outputs of the same REFB domain).
//   - WIDTH (0xC) is not stored here: a write makes width_wr a one-cycle pulse (high for
//     the REFB cycle after the write's edge) with width_wdata = the written value (the
//     sequencer loads it at the next edge); a read gives the `width` input (the learned
//     value), so a read returns the written value from the second edge after the write.
//     width_wdata holds the last written value (reset 0x6C00) between writes.
//   - Writes while rst_n is low are lost (reset wins).
//
//   addr  name      bits (reset)
//   0x0   CTRL      [0] EN (1), [1] MANUAL, [2] SEARCH_DIS, [3] RESTART_DIS, [4] GEAR_OVR,
//                   [6:5] GEAR (all 0)
//   0x1   MAN_CB    [6:0] manual/idle coarse band (64)
//   0x2   MAN_FT    [15:0] manual/idle integral, 5.11 (0x8000 = 16.0)
//   0x3   SETTLE    [15:0] bias-settle wait, reference cycles (768: five of VBN's time constants at slow, 632, and margin)
//   0x4   GAIN_ACQ  [7:0] Kp, 1/64 code (192), [11:8] Ki shift (4)        0x04C0
//   0x5   GAIN_SET  Kp 32, Ki shift 7                                      0x0720
//   0x6   GAIN_TRK  Kp 9, Ki shift 9 (the model's noise run)                 0x0909
//   0x7   LOCK_CNT  [15:0] good cycles to declare lock (256)
//   0x8   RUN_LIM   [7:0] acquisition (16), [15:8] settling (48)          0x3010
//   0x9   RUN_TRK   [15:0] tracking (384: 1.5 x the longest run of the noise run in lock)
//   0xA   WALK      [7:0] cycles at a clamp before a walk (64), [15:8] walks before a new
//                   search (4)                                             0x0440
//   0xB   HOLDOFF   [15:0] cycles of hold-off after a drift step (512)
//   0xC   WIDTH     [15:0] transition width, 5.11: write -> width_wr/width_wdata, read <- width
//   0xD   GAIN_STEP [7:0] Kp (192), [11:8] Ki shift (3), [15:12] its cycles / 16 (4): the
//                   drift step's gear (gear 3) at the start of its hold-off (N15, N18)  0x43C0
//   0xE   STATUS    [0] LOCK, [1] CAL_FAIL, [3:2] GEAR, [10:4] BAND, [15:11] STATE (read-only)
//   0xF   FINE      [15:0] the integral, 5.11 (read-only)
module registers (
    input  logic        clk,            // REFB, rising edge
    input  logic        rst_n,          // asynchronous, active low
    input  logic        we,             // write enable
    input  logic [ 3:0] addr,           // register address
    input  logic [15:0] wdata,          // write data
    output logic [15:0] rdata,          // the register at addr, 0 where none
    // fields out
    output logic        en,             // CTRL[0]
    output logic        manual,         // CTRL[1]
    output logic        search_dis,     // CTRL[2]
    output logic        restart_dis,    // CTRL[3]
    output logic        gear_ovr,       // CTRL[4]
    output logic [ 1:0] gear_sel,       // CTRL[6:5]
    output logic [ 6:0] man_cb,         // MAN_CB[6:0]
    output logic [15:0] man_ft,         // MAN_FT, 5.11
    output logic [15:0] settle_cycles,  // SETTLE
    output logic [ 7:0] kp_acq,         // GAIN_ACQ[7:0]
    output logic [ 7:0] kp_set,         // GAIN_SET[7:0]
    output logic [ 7:0] kp_trk,         // GAIN_TRK[7:0]
    output logic [ 3:0] ki_acq,         // GAIN_ACQ[11:8]
    output logic [ 3:0] ki_set,         // GAIN_SET[11:8]
    output logic [ 3:0] ki_trk,         // GAIN_TRK[11:8]
    output logic [ 7:0] kp_stp,         // GAIN_STEP[7:0]
    output logic [ 3:0] ki_stp,         // GAIN_STEP[11:8]
    output logic [ 3:0] stp_len,        // GAIN_STEP[15:12], 16 cycles a unit
    output logic [15:0] lock_cnt,       // LOCK_CNT
    output logic [ 7:0] run_acq,        // RUN_LIM[7:0]
    output logic [ 7:0] run_set,        // RUN_LIM[15:8]
    output logic [15:0] run_trk,        // RUN_TRK
    output logic [ 7:0] pin_cycles,     // WALK[7:0]
    output logic [ 7:0] max_walks,      // WALK[15:8]
    output logic [15:0] holdoff,        // HOLDOFF
    output logic        width_wr,       // one-cycle pulse after a write to WIDTH
    output logic [15:0] width_wdata,    // the value written to WIDTH, 5.11
    // status in
    input  logic        lock,           // STATUS[0]
    input  logic        cal_fail,       // STATUS[1]
    input  logic [ 1:0] gear,           // STATUS[3:2]
    input  logic [ 6:0] band,           // STATUS[10:4]
    input  logic [ 4:0] state,          // STATUS[15:11]
    input  logic [15:0] fine,           // FINE, 5.11
    input  logic [15:0] width           // WIDTH read-back, 5.11
);
  localparam logic [3:0] A_CTRL = 4'h0;
  localparam logic [3:0] A_MAN_CB = 4'h1;
  localparam logic [3:0] A_MAN_FT = 4'h2;
  localparam logic [3:0] A_SETTLE = 4'h3;
  localparam logic [3:0] A_GAIN_ACQ = 4'h4;
  localparam logic [3:0] A_GAIN_SET = 4'h5;
  localparam logic [3:0] A_GAIN_TRK = 4'h6;
  localparam logic [3:0] A_LOCK_CNT = 4'h7;
  localparam logic [3:0] A_RUN_LIM = 4'h8;
  localparam logic [3:0] A_RUN_TRK = 4'h9;
  localparam logic [3:0] A_WALK = 4'hA;
  localparam logic [3:0] A_HOLDOFF = 4'hB;
  localparam logic [3:0] A_WIDTH = 4'hC;
  localparam logic [3:0] A_GAIN_STEP = 4'hD;
  localparam logic [3:0] A_STATUS = 4'hE;
  localparam logic [3:0] A_FINE = 4'hF;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en            <= 1'b1;
      manual        <= 1'b0;
      search_dis    <= 1'b0;
      restart_dis   <= 1'b0;
      gear_ovr      <= 1'b0;
      gear_sel      <= 2'd0;
      man_cb        <= 7'd64;
      man_ft        <= 16'h8000;  // 16.0
      settle_cycles <= 16'd768;
      kp_acq        <= 8'd192;  // 3 (the loop model's cold start: docs/notes/model-acquisition-gain.md)
      ki_acq        <= 4'd4;  // 1/16
      kp_set        <= 8'd32;  // 1/2
      ki_set        <= 4'd7;  // 1/128
      kp_trk        <= 8'd9;  // 9/64 (the noise run: docs/notes/model-noise-gains.md)
      ki_trk        <= 4'd9;  // 1/512
      kp_stp        <= 8'd192;  // 3: covers the band step's spread before WIDTH is learned (N18)
      ki_stp        <= 4'd3;  // 1/8
      stp_len       <= 4'd4;  // 64 cycles: the bank's recovery (~10 cycles) and the integral's catch-up
      lock_cnt      <= 16'd256;
      run_acq       <= 8'd16;
      run_set       <= 8'd48;
      run_trk       <= 16'd384;  // the noise run's longest run in lock, 259, and margin
      pin_cycles    <= 8'd64;
      max_walks     <= 8'd4;
      holdoff       <= 16'd512;
      width_wr      <= 1'b0;
      width_wdata   <= 16'h6C00;  // 13.5
    end else begin
      width_wr <= we && (addr == A_WIDTH);
      if (we) begin
        case (addr)
          A_CTRL:     {gear_sel, gear_ovr, restart_dis, search_dis, manual, en} <= wdata[6:0];
          A_MAN_CB:   man_cb <= wdata[6:0];
          A_MAN_FT:   man_ft <= wdata;
          A_SETTLE:   settle_cycles <= wdata;
          A_GAIN_ACQ: {ki_acq, kp_acq} <= wdata[11:0];
          A_GAIN_SET: {ki_set, kp_set} <= wdata[11:0];
          A_GAIN_TRK: {ki_trk, kp_trk} <= wdata[11:0];
          A_LOCK_CNT: lock_cnt <= wdata;
          A_RUN_LIM:  {run_set, run_acq} <= wdata;
          A_RUN_TRK:  run_trk <= wdata;
          A_WALK:     {max_walks, pin_cycles} <= wdata;
          A_HOLDOFF:  holdoff <= wdata;
          A_WIDTH:    width_wdata <= wdata;
          A_GAIN_STEP: {stp_len, ki_stp, kp_stp} <= wdata;
          default:    ;  // STATUS and FINE read-only
        endcase
      end
    end
  end

  always_comb begin
    case (addr)
      A_CTRL:     rdata = {9'd0, gear_sel, gear_ovr, restart_dis, search_dis, manual, en};
      A_MAN_CB:   rdata = {9'd0, man_cb};
      A_MAN_FT:   rdata = man_ft;
      A_SETTLE:   rdata = settle_cycles;
      A_GAIN_ACQ: rdata = {4'd0, ki_acq, kp_acq};
      A_GAIN_SET: rdata = {4'd0, ki_set, kp_set};
      A_GAIN_TRK: rdata = {4'd0, ki_trk, kp_trk};
      A_LOCK_CNT: rdata = lock_cnt;
      A_RUN_LIM:  rdata = {run_set, run_acq};
      A_RUN_TRK:  rdata = run_trk;
      A_WALK:     rdata = {max_walks, pin_cycles};
      A_HOLDOFF:  rdata = holdoff;
      A_WIDTH:    rdata = width;
      A_GAIN_STEP: rdata = {stp_len, ki_stp, kp_stp};
      A_STATUS:   rdata = {state, band, gear, cal_fail, lock};
      A_FINE:     rdata = fine;
      default:    rdata = 16'd0;
    endcase
  end
endmodule
