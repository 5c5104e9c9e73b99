`timescale 1ns / 1ps
// pll_ctrl: the PLL's logic, top for synthesis (REFB domain, 100 MHz; the band search's ripple
// counter on CNT). It starts the PLL itself (architecture, "Loop"): after reset, with CTRL.EN
// (1 at reset) it waits for the bias to settle, searches the band, restarts the divider,
// acquires, shifts its gears down on lock, steps the band by one when drift takes the integral
// near a clamp, walks or searches again when it loses lock, and raises CAL_FAIL where no band
// reaches the target.
//
//   registers    bus (we, addr, wdata, rdata) and status (rtl/registers.sv)
//   sequencer    start-up, search, restart, walk, drift step, CAL_FAIL (rtl/sequencer.sv)
//   band_search  binary search of CB with the CNT ripple counter (rtl/band_search.sv)
//   lock_detect  LOCK and loss of lock (rtl/lock_detect.sv)
//   gear_shift   acquisition -> settling -> tracking on lock; the drift step's hold-off
//   pll_lf       PI filter, sigma-delta, FT (rtl/pll_lf.sv)
//
// The detector's capture flops (R7), the kit flop that retimes RSTB to CK2 and the kit buffer of
// CNT sit in pll_analog; this logic takes late_q/early_q already captured on REFB and gives rstb
// on a REFB edge. rst_n asserts asynchronously and is released on REFB through two flops.
module pll_ctrl (
    input  logic        clk,       // REFB (the reference's falling edge), 100 MHz
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic        cnt,       // CNT, 750 MHz while searching (cnten), from its kit buffer
    input  logic        late_q,    // captured LATE (FB late, DCO slow)
    input  logic        early_q,   // captured EARLY (FB early, DCO fast)
    input  logic        we,        // register write enable, taken at REFB's rise
    input  logic [ 3:0] addr,      // register address
    input  logic [15:0] wdata,     // register write data
    output logic [15:0] rdata,     // register read data (addr)
    output logic [ 6:0] cb,        // coarse bank code (a bit at 1 adds capacitance)
    output logic [31:0] ft,        // fine bank thermometer
    output logic        cnten,     // search counter enable (div15_tspc's CNT stage)
    output logic        rstb,      // divider release, low holds the /15 in preset
    output logic        lock,      // LOCK
    output logic        cal_fail,  // CAL_FAIL: no band reaches the target
    output logic [ 1:0] gear       // gear in use: 0 acquisition, 1 settling, 2 tracking
);
  // Reset: asynchronous assert, release on REFB through two flops.
  logic rst_s1, rst_s;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {rst_s, rst_s1} <= 2'b00;
    else {rst_s, rst_s1} <= {rst_s1, 1'b1};
  end

  // Register fields.
  logic en, manual, search_dis, restart_dis, gear_ovr;
  logic [1:0] gear_sel;
  logic [6:0] man_cb;
  logic [15:0] man_ft, settle_cycles, lock_cnt, run_trk, holdoff, width_wdata, width;
  logic [7:0] kp_acq, kp_set, kp_trk, run_acq, run_set, pin_cycles, max_walks;
  logic [3:0] ki_acq, ki_set, ki_trk, ki_stp, stp_len;
  logic [7:0] kp_stp;
  logic lock_en;
  logic width_wr;
  logic [4:0] state;

  // Between the modules.
  logic search_start, search_busy, search_done, search_fail;
  logic [6:0] search_band;
  logic lf_run, lf_load, int_lo, int_hi;
  logic [20:0] lf_load_val, integ;
  logic ld_active, ld_clear, ld_drop, lol, qual;
  logic gs_start_acq, gs_step, holding;
  logic [7:0] kp;
  logic [3:0] ki_sh;

  registers u_regs (
      .clk          (clk),
      .rst_n        (rst_s),
      .we           (we),
      .addr         (addr),
      .wdata        (wdata),
      .rdata        (rdata),
      .en           (en),
      .manual       (manual),
      .search_dis   (search_dis),
      .restart_dis  (restart_dis),
      .gear_ovr     (gear_ovr),
      .gear_sel     (gear_sel),
      .man_cb       (man_cb),
      .man_ft       (man_ft),
      .settle_cycles(settle_cycles),
      .kp_acq       (kp_acq),
      .kp_set       (kp_set),
      .kp_trk       (kp_trk),
      .ki_acq       (ki_acq),
      .ki_set       (ki_set),
      .ki_trk       (ki_trk),
      .kp_stp       (kp_stp),
      .ki_stp       (ki_stp),
      .stp_len      (stp_len),
      .lock_cnt     (lock_cnt),
      .run_acq      (run_acq),
      .run_set      (run_set),
      .run_trk      (run_trk),
      .pin_cycles   (pin_cycles),
      .max_walks    (max_walks),
      .holdoff      (holdoff),
      .width_wr     (width_wr),
      .width_wdata  (width_wdata),
      .lock         (lock),
      .cal_fail     (cal_fail),
      .gear         (gear),
      .band         (cb),
      .state        (state),
      .fine         (integ[20:5]),
      .width        (width)
  );

  sequencer u_seq (
      .clk          (clk),
      .rst_n        (rst_s),
      .en           (en),
      .manual       (manual),
      .search_dis   (search_dis),
      .restart_dis  (restart_dis),
      .man_cb       (man_cb),
      .man_ft       (man_ft),
      .settle_cycles(settle_cycles),
      .pin_cycles   (pin_cycles),
      .max_walks    (max_walks),
      .width_wr     (width_wr),
      .width_wdata  (width_wdata),
      .search_start (search_start),
      .search_busy  (search_busy),
      .search_done  (search_done),
      .search_fail  (search_fail),
      .search_band  (search_band),
      .lf_run       (lf_run),
      .lf_load      (lf_load),
      .lf_load_val  (lf_load_val),
      .integ        (integ),
      .int_lo       (int_lo),
      .int_hi       (int_hi),
      .ld_active    (ld_active),
      .ld_clear     (ld_clear),
      .ld_drop      (ld_drop),
      .lock         (lock),
      .lol          (lol),
      .qual         (qual),
      .gear_ovr     (gear_ovr),
      .lock_en      (lock_en),
      .gs_start_acq (gs_start_acq),
      .gs_step      (gs_step),
      .gear         (gear),
      .holding      (holding),
      .cb           (cb),
      .rstb         (rstb),
      .cal_fail     (cal_fail),
      .state        (state),
      .width        (width)
  );

  band_search u_search (
      .clk   (clk),
      .rst_n (rst_s),
      .cnt   (cnt),
      .start (search_start),
      .busy  (search_busy),
      .done  (search_done),
      .band  (search_band),
      .fail  (search_fail),
      .cnten (cnten)
  );

  lock_detect u_lock (
      .clk     (clk),
      .rst_n   (rst_s),
      .active  (ld_active),
      .clear   (ld_clear),
      .late_q  (late_q),
      .early_q (early_q),
      .int_lo  (int_lo),
      .int_hi  (int_hi),
      .gear    (gear),
      .lock_cnt(lock_cnt),
      .run_acq (run_acq),
      .run_set (run_set),
      .run_trk (run_trk),
      .holdoff (holding),
      .drop    (ld_drop),
      .lock_en (lock_en),
      .lock    (lock),
      .qual    (qual),
      .lol     (lol)
  );

  gear_shift u_gear (
      .clk      (clk),
      .rst_n    (rst_s),
      .start_acq(gs_start_acq),
      .step     (gs_step),
      .qual     (qual & lock_en),
      .holdoff  (holdoff),
      .stp_len  (stp_len),
      .ovr      (gear_ovr),
      .ovr_gear (gear_sel),
      .gear     (gear),
      .holding  (holding)
  );

  // The gains of the gear in use.
  always_comb begin
    case (gear)
      2'd0: begin
        kp = kp_acq;
        ki_sh = ki_acq;
      end
      2'd1: begin
        kp = kp_set;
        ki_sh = ki_set;
      end
      2'd2: begin
        kp = kp_trk;
        ki_sh = ki_trk;
      end
      default: begin
        kp = kp_stp;
        ki_sh = ki_stp;
      end
    endcase
  end

  pll_lf u_lf (
      .clk     (clk),
      .rst_n   (rst_s),
      .run     (lf_run),
      .load    (lf_load),
      .load_val(lf_load_val),
      .late_q  (late_q),
      .early_q (early_q),
      .kp      (kp),
      .ki_sh   (ki_sh),
      .ft      (ft),
      .integ   (integ),
      .int_lo  (int_lo),
      .int_hi  (int_hi)
  );
endmodule
