`timescale 1ns / 1ps
// gear_shift: the loop filter's gear and the drift step's hold-off (REFB domain, 100 MHz).
//
// Rules (architecture, "Loop"; design review R6):
//   - Gears: 0 acquisition, 1 settling, 2 tracking, 3 the drift step's gear.
//   - qual in acquisition -> settling; qual in settling -> tracking; tracking stays.
//   - step (a drift band step) -> holding = 1 for exactly `holdoff` cycles, then tracking with
//     holding = 0 on the same edge: the step gear for the first 16 x stp_len of them (all of
//     them if fewer), settling for the rest (N18, N15). holdoff 0: no hold-off cycle, the gear
//     stays (or goes to) tracking. The counts are loaded at the step (a later write acts at
//     the next step).
//   - step is taken in any state; a step while holding restarts the hold-off.
//   - qual while holding is ignored: the hold-off always runs its whole length.
//   - start_acq -> acquisition, hold-off cancelled. Priority: start_acq, then step, then qual.
//   - gear = ovr ? ovr_gear : state (combinational from flops and the override); the state
//     follows its rules whatever ovr shows.
//   - Reset: acquisition, holding 0.
module gear_shift (
    input  logic        clk,       // REFB, rising edge
    input  logic        rst_n,     // asynchronous, active low
    input  logic        start_acq, // 1-cycle pulse: acquisition gear
    input  logic        step,      // 1-cycle pulse: a drift band step
    input  logic        qual,      // from lock_detect
    input  logic [15:0] holdoff,   // hold-off after a step, cycles
    input  logic [ 3:0] stp_len,   // the step gear's share of it, 16 cycles a unit
    input  logic        ovr,       // gear override
    input  logic [ 1:0] ovr_gear,  // the gear shown under override
    output logic [ 1:0] gear,      // the gear in use
    output logic        holding    // 1 while a drift step's hold-off runs
);
  localparam logic [1:0] ACQ = 2'd0;
  localparam logic [1:0] SET = 2'd1;
  localparam logic [1:0] TRK = 2'd2;
  localparam logic [1:0] STP = 2'd3;

  logic [ 1:0] state;
  logic [15:0] left;  // hold-off cycles left after the current one
  logic [ 7:0] sleft;  // step-gear cycles left after the current one

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= ACQ;
      holding <= 1'b0;
      left    <= '0;
      sleft   <= '0;
    end else if (start_acq) begin
      state   <= ACQ;
      holding <= 1'b0;
      left    <= '0;
      sleft   <= '0;
    end else if (step) begin
      if (holdoff == 16'd0) begin
        state   <= TRK;
        holding <= 1'b0;
        left    <= '0;
      end else begin
        state   <= (stp_len != 4'd0) ? STP : SET;
        holding <= 1'b1;
        left    <= holdoff - 16'd1;
        sleft   <= {stp_len, 4'd0} - 8'd1;
      end
    end else if (holding) begin
      if (left == 16'd0) begin
        state   <= TRK;
        holding <= 1'b0;
      end else begin
        left <= left - 16'd1;
        if (state == STP) begin
          if (sleft == 8'd0) state <= SET;
          else sleft <= sleft - 8'd1;
        end
      end
    end else if (qual) begin
      if (state == ACQ) state <= SET;
      else state <= TRK;
    end
  end

  assign gear = ovr ? ovr_gear : state;
endmodule
