`timescale 1ns / 1ps
// pll_lf: loop filter of the bang-bang PLL (REFB domain, 100 MHz).
//
// PI filter on the sign of the captured detector decision, a first-order sigma-delta
// modulator on the PI sum, and the fine-bank thermometer FT[31:0] and coarse code CB[6:0]
// as registers (each bit drives a bank through a kit cell, so they are flop outputs, never
// decoded after a flop).
//
// Conventions (architecture, "Loop"):
//   - A code bit at 1 ADDS capacitance (lower frequency).
//   - late_q = FB late = DCO slow -> the fine code goes DOWN; early_q -> UP.
//   - Decision valid when late_q != early_q; otherwise hold (integral held, no proportional
//     step, so the PI sum is the integral).
//   - Gears (Kp, Ki in fine codes): 0 acquisition 2, 1/16; 1 settling 1/2, 1/128;
//     2 tracking 1/8, 1/1024; 3 is not assigned and acts as tracking.
//   - Integral: unsigned 5.16 (5 integer bits, 16 fractional bits, R2), clamped to
//     [Kp_max+1, 31-Kp_max] = [3, 29] (R8) every cycle (a preset outside it is pulled in at
//     the first cycle after release).
//   - PI sum = integral +- Kp; the modulator takes it saturated to [0, 32]; its integer part
//     plus the carry of the kept fractional residue, saturated to 32, is the fine count n,
//     and FT[i] = 1 for i < n.
//   - CB is held at its preset (band search and walk are not built yet).
//
// Latency, decision to code: the detector decides at FB's rise (~REF rise); its capture flop
// (bbpd_capture) takes it at the next REFB rise, half a reference cycle later; this module
// uses it at the following REFB rise and FT changes on that edge: 1.5 reference cycles.
//
// Manual start: rst_n is sampled on REFB (synchronous). While it is low every REFB rise loads
// CB = cb_preset, integral = int_preset, modulator residue = 0 and FT = thermometer of
// round(int_preset).
module pll_lf (
    input  logic        clk,         // REFB, rising edge
    input  logic        rst_n,       // low: load the presets (synchronous)
    input  logic        late_q,      // captured LATE (FB late, DCO slow)
    input  logic        early_q,     // captured EARLY (FB early, DCO fast)
    input  logic [ 1:0] gear,        // 0 acquisition, 1 settling, 2 (and 3) tracking
    input  logic [ 6:0] cb_preset,   // coarse band at manual start
    input  logic [20:0] int_preset,  // integral at manual start, unsigned 5.16
    output logic [31:0] ft,          // fine bank thermometer, ft[i] = (i < n)
    output logic [ 6:0] cb           // coarse bank code
);
  localparam int FRAC = 16;  // fractional bits of a fine code (R2)
  localparam int IW = 5 + FRAC;  // integral width, 5.16
  localparam int SW = IW + 2;  // signed working width: sign + one bit of headroom

  localparam logic signed [SW-1:0] INT_LO = SW'(3 << FRAC);  // Kp_max + 1
  localparam logic signed [SW-1:0] INT_HI = SW'(29 << FRAC);  // 31 - Kp_max
  localparam logic signed [SW-1:0] MOD_HI = SW'(32 << FRAC);  // modulator input ceiling

  // Gains in units of 2^-16 fine code.
  logic [IW-1:0] kp, ki;
  always_comb begin
    case (gear)
      2'd0: begin  // acquisition: Kp 2, Ki 1/16
        kp = IW'(2 << FRAC);
        ki = IW'(1 << (FRAC - 4));
      end
      2'd1: begin  // settling: Kp 1/2, Ki 1/128
        kp = IW'(1 << (FRAC - 1));
        ki = IW'(1 << (FRAC - 7));
      end
      default: begin  // tracking (2; 3 not assigned): Kp 1/8, Ki 1/1024
        kp = IW'(1 << (FRAC - 3));
        ki = IW'(1 << (FRAC - 10));
      end
    endcase
  end

  logic [IW-1:0] integ;  // integral, 5.16
  logic [FRAC-1:0] residue;  // modulator state: the fractional part not yet passed on

  logic valid, up;
  assign valid = late_q ^ early_q;
  assign up    = early_q;  // FB early = DCO fast -> add capacitance -> code up

  logic signed [SW-1:0] step_i, step_p, int_raw, pi_raw;
  assign step_i = !valid ? '0 : (up ? $signed({2'b00, ki}) : -$signed({2'b00, ki}));
  assign step_p = !valid ? '0 : (up ? $signed({2'b00, kp}) : -$signed({2'b00, kp}));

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

  // round(int_preset) for the thermometer at manual start, 0..32.
  logic [5:0] n_preset;
  assign n_preset = {1'b0, int_preset[IW-1:FRAC]} + {5'd0, int_preset[FRAC-1]};

  function automatic logic [31:0] therm(input logic [5:0] count);
    for (int i = 0; i < 32; i++) therm[i] = (6'(i) < count);
  endfunction

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integ   <= int_preset;
      residue <= '0;
      cb      <= cb_preset;
      ft      <= therm(n_preset);
    end else begin
      integ   <= int_next;
      residue <= acc[FRAC-1:0];
      ft      <= therm(n);
      // cb holds its preset (no band search or walk yet).
    end
  end
endmodule
