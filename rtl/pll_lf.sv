`timescale 1ns / 1ps
// pll_lf: loop filter of the bang-bang PLL (REFB domain, 100 MHz).
//
// PI filter on the sign of the captured detector decision, a first-order sigma-delta
// modulator on the PI sum, and the fine-bank thermometer FT[31:0] as registers (each bit drives
// a bank through a kit cell, so they are flop outputs, never decoded after a flop). The
// sequencer runs it, loads it and reads its integral; the gains come from the registers.
//
// Conventions (architecture, "Loop"):
//   - A code bit at 1 ADDS capacitance (lower frequency).
//   - late_q = FB late = DCO slow -> the fine code goes DOWN; early_q -> UP.
//   - Decision valid when late_q != early_q; otherwise hold (integral held, no proportional
//     step, so the PI sum is the integral).
//   - Gains: Kp = kp/64 fine code, Ki = 2^-ki_sh fine code (the registers' defaults:
//     acquisition 3, 1/16; settling 1/2, 1/128; tracking 9/64, 1/512).
//   - Integral: unsigned 5.16 (5 integer bits, 16 fractional bits, R2), clamped to
//     [Kp_max+1, 31-Kp_max] = [3, 29] for the largest default Kp, 2 (R8), at every run cycle
//     (a loaded value outside it is pulled in at the first run cycle). A Kp register above 2
//     only saturates the modulator's input.
//   - PI sum = integral +- Kp; the modulator takes it saturated to [0, 32]; its integer part
//     plus the carry of the kept fractional residue, saturated to 32, is the fine count n,
//     and FT[i] = 1 for i < n.
//   - run = 1: take this cycle's decision. load = 1 (wins): integral = load_val, residue = 0,
//     FT = thermometer of round(load_val). Neither: everything held.
//   - Reset (asynchronous, active low): integral 16.0, residue 0, FT = 16 ones.
//   - int_lo / int_hi: the integral sits at 3.0 / 29.0.
//
// Latency, decision to code: the detector decides at FB's rise (~REF rise); its kit capture
// flop takes it at the next REFB rise, half a reference cycle later; this module uses it at the
// following REFB rise and FT changes on that edge: 1.5 reference cycles.
module pll_lf (
    input  logic        clk,       // REFB, rising edge
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic        run,       // 1: take this cycle's captured decision
    input  logic        load,      // 1: load load_val (wins over run)
    input  logic [20:0] load_val,  // integral to load, unsigned 5.16
    input  logic        late_q,    // captured LATE (FB late, DCO slow)
    input  logic        early_q,   // captured EARLY (FB early, DCO fast)
    input  logic [ 7:0] kp,        // Kp in 1/64 fine code
    input  logic [ 3:0] ki_sh,     // Ki = 2^-ki_sh fine code
    output logic [31:0] ft,        // fine bank thermometer, ft[i] = (i < n)
    output logic [20:0] integ,     // the integral, unsigned 5.16
    output logic        int_lo,    // integral at the clamp's low end, 3.0
    output logic        int_hi     // integral at the clamp's high end, 29.0
);
  localparam int FRAC = 16;  // fractional bits of a fine code (R2)
  localparam int IW = 5 + FRAC;  // integral width, 5.16
  localparam int SW = IW + 2;  // signed working width: sign + one bit of headroom

  localparam logic signed [SW-1:0] INT_LO = SW'(3 << FRAC);  // Kp_max + 1
  localparam logic signed [SW-1:0] INT_HI = SW'(29 << FRAC);  // 31 - Kp_max
  localparam logic signed [SW-1:0] MOD_HI = SW'(32 << FRAC);  // modulator input ceiling

  // Gains in units of 2^-16 fine code.
  logic [IW-1:0] kp_u, ki_u;
  assign kp_u = IW'({kp, 10'd0});  // kp/64 code
  assign ki_u = IW'(17'h10000 >> ki_sh);  // 2^-ki_sh code

  logic [FRAC-1:0] residue;  // modulator state: the fractional part not yet passed on

  logic valid, up;
  assign valid = late_q ^ early_q;
  assign up    = early_q;  // FB early = DCO fast -> add capacitance -> code up

  logic signed [SW-1:0] step_i, step_p, int_raw, pi_raw;
  assign step_i = !valid ? '0 : (up ? $signed({2'b00, ki_u}) : -$signed({2'b00, ki_u}));
  assign step_p = !valid ? '0 : (up ? $signed({2'b00, kp_u}) : -$signed({2'b00, kp_u}));

  // Integral update, clamped.
  logic [IW-1:0] int_next;
  assign int_raw = $signed({2'b00, integ}) + step_i;
  assign int_next = (int_raw < INT_LO) ? INT_LO[IW-1:0] :
                    (int_raw > INT_HI) ? INT_HI[IW-1:0] : int_raw[IW-1:0];

  // PI sum on the updated integral, saturated to [0, 32] (6.16) for the modulator (R8).
  logic [IW:0] pi_sat;
  assign pi_raw = $signed({2'b00, int_next}) + step_p;
  assign pi_sat = (pi_raw < 0) ? '0 : (pi_raw > MOD_HI) ? MOD_HI[IW:0] : pi_raw[IW:0];

  // First-order sigma-delta: the fractional part accumulates into the residue; its carry
  // adds one code. Over 2^16 cycles of a constant sum the codes average to it exactly.
  logic [FRAC:0] acc;
  logic [6:0] n_raw;  // 0..33
  logic [5:0] n;  // fine count, 0..32
  assign acc   = {1'b0, residue} + {1'b0, pi_sat[FRAC-1:0]};
  assign n_raw = {1'b0, pi_sat[IW:FRAC]} + {6'd0, acc[FRAC]};
  assign n     = (n_raw > 7'd32) ? 6'd32 : n_raw[5:0];

  // round(load_val) for the thermometer at a load, 0..32.
  logic [5:0] n_load;
  assign n_load = {1'b0, load_val[IW-1:FRAC]} + {5'd0, load_val[FRAC-1]};

  assign int_lo = (integ == INT_LO[IW-1:0]);
  assign int_hi = (integ == INT_HI[IW-1:0]);

  function automatic logic [31:0] therm(input logic [5:0] count);
    for (int i = 0; i < 32; i++) therm[i] = (6'(i) < count);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ   <= IW'(16 << FRAC);
      residue <= '0;
      ft      <= 32'h0000_ffff;
    end else if (load) begin
      integ   <= load_val;
      residue <= '0;
      ft      <= therm(n_load);
    end else if (run) begin
      integ   <= int_next;
      residue <= acc[FRAC-1:0];
      ft      <= therm(n);
    end
  end
endmodule
