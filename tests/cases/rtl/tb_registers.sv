`timescale 1ns / 1ps
// tb_registers: self-checking bench of registers (Icarus, iverilog -g2012).
//   iverilog -g2012 -Wall -o tb_registers.vvp tests/cases/rtl/tb_registers.sv rtl/registers.sv
//   vvp -n tb_registers.vvp
// Known answers are the register table's (reset values, used bits) written here as literals.
// Cases: asynchronous reset (no clock edge needed) and every reset value on rdata and on its
// field outputs; walking ones and zeros through every writable register (unused bits read 0,
// no other register moves); a write lands at the REFB rise with we = 1, not before; we = 0
// writes nothing; GAIN_STEP (0xD) stores and reads back all 16 bits, split into kp_stp,
// ki_stp and stp_len; STATUS and FINE ignore writes and show their inputs bit-exactly; WIDTH's one-cycle write pulse and its read of the `width` input; rdata
// for every address as addr changes. A monitor compares every field output and width_wr with
// the bench's model at every cycle. The bench models the sequencer's width register (loads
// width_wdata on width_wr) where a case asks for it.
// Each case prints "case <name>: ..."; a failed check prints "FAIL <case>: ..."; last line
// "N passed, M failed"; exit status 1 on a failure.
module tb_registers;
  logic clk = 1'b0;
  always #5 clk = ~clk;  // REFB, 100 MHz: rises at 5, 15, 25, ... ns

  logic rst_n, we;
  logic [3:0] addr;
  logic [15:0] wdata, rdata;
  logic en, manual, search_dis, restart_dis, gear_ovr;
  logic [1:0] gear_sel;
  logic [6:0] man_cb;
  logic [15:0] man_ft, settle_cycles;
  logic [7:0] kp_acq, kp_set, kp_trk;
  logic [3:0] ki_acq, ki_set, ki_trk;
  logic [7:0] kp_stp;
  logic [3:0] ki_stp, stp_len;
  logic [15:0] lock_cnt;
  logic [7:0] run_acq, run_set;
  logic [15:0] run_trk;
  logic [7:0] pin_cycles, max_walks;
  logic [15:0] holdoff;
  logic width_wr;
  logic [15:0] width_wdata;
  logic lock, cal_fail;
  logic [1:0] gear;
  logic [6:0] band;
  logic [4:0] state;
  logic [15:0] fine, width;

  registers dut (.*);

  // --- the register table (literals) ------------------------------------------------
  // Reset values of 0x0-0xB, of width_wdata (0xC) and of 0xD; used (stored) bits.
  function automatic logic [15:0] reset_of(input int a);
    case (a)
      0: reset_of = 16'h0001;  // EN 1
      1: reset_of = 16'h0040;  // band 64
      2: reset_of = 16'h8000;  // 16.0
      3: reset_of = 16'h0300;  // 768
      4: reset_of = 16'h04C0;  // Kp 192, Ki shift 4
      5: reset_of = 16'h0720;  // Kp 32, Ki shift 7
      6: reset_of = 16'h0909;  // Kp 9, Ki shift 9
      7: reset_of = 16'h0100;  // 256
      8: reset_of = 16'h3010;  // 16, 48
      9: reset_of = 16'h0180;  // 384
      10: reset_of = 16'h0440;  // 64, 4
      11: reset_of = 16'h0200;  // 512
      12: reset_of = 16'h6C00;  // 13.5
      13: reset_of = 16'h43C0;  // Kp 192, Ki shift 3, 4 x 16 cycles
      default: reset_of = 16'h0000;
    endcase
  endfunction

  function automatic logic [15:0] mask_of(input int a);
    case (a)
      0, 1: mask_of = 16'h007F;
      4, 5, 6: mask_of = 16'h0FFF;
      2, 3, 7, 8, 9, 10, 11, 12, 13: mask_of = 16'hFFFF;
      default: mask_of = 16'h0000;
    endcase
  endfunction

  // The field outputs of writable register a, placed at their bits of the table.
  function automatic logic [15:0] fields(input int a);
    case (a)
      0: fields = {9'd0, gear_sel, gear_ovr, restart_dis, search_dis, manual, en};
      1: fields = {9'd0, man_cb};
      2: fields = man_ft;
      3: fields = settle_cycles;
      4: fields = {4'd0, ki_acq, kp_acq};
      5: fields = {4'd0, ki_set, kp_set};
      6: fields = {4'd0, ki_trk, kp_trk};
      7: fields = lock_cnt;
      8: fields = {run_set, run_acq};
      9: fields = run_trk;
      10: fields = {max_walks, pin_cycles};
      11: fields = holdoff;
      12: fields = width_wdata;
      13: fields = {stp_len, ki_stp, kp_stp};
      default: fields = 16'h0000;
    endcase
  endfunction

  function automatic string name_of(input int a);
    case (a)
      0: name_of = "CTRL";
      1: name_of = "MAN_CB";
      2: name_of = "MAN_FT";
      3: name_of = "SETTLE";
      4: name_of = "GAIN_ACQ";
      5: name_of = "GAIN_SET";
      6: name_of = "GAIN_TRK";
      7: name_of = "LOCK_CNT";
      8: name_of = "RUN_LIM";
      9: name_of = "RUN_TRK";
      10: name_of = "WALK";
      11: name_of = "HOLDOFF";
      12: name_of = "WIDTH";
      13: name_of = "GAIN_STEP";
      14: name_of = "STATUS";
      default: name_of = "FINE";
    endcase
  endfunction

  // STATUS from its inputs, written from the table: [0] LOCK, [1] CAL_FAIL, [3:2] GEAR,
  // [10:4] BAND, [15:11] STATE.
  function automatic logic [15:0] status_exp();
    status_exp = (16'(state) << 11) | (16'(band) << 4) | (16'(gear) << 2) |
                 (16'(cal_fail) << 1) | 16'(lock);
  endfunction

  task automatic set_status(input logic [15:0] s);
    lock = s[0];
    cal_fail = s[1];
    gear = s[3:2];
    band = s[10:4];
    state = s[15:11];
  endtask

  // --- checks -----------------------------------------------------------------------
  int passed = 0, failed = 0;
  string cur = "start";

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", cur, what);
    end
  endtask

  task automatic begin_case(input string name, input string what);
    cur = name;
    $display("case %s: %s", name, what);
  endtask

  // The bench's expected stored values, 0x0-0xB, width_wdata (0xC) and 0xD.
  logic [15:0] exp_reg[14];

  // The sequencer's width register, modelled where a case turns it on.
  bit seq_on = 1'b0;
  always @(posedge clk) if (seq_on && width_wr) width <= width_wdata;

  // --- monitor: every field and width_wr against a model at every falling edge ------
  logic [15:0] m_reg[14];
  logic m_wr;
  bit mon_on = 1'b0;
  int mon_bad = 0, mon_x = 0, mon_cycles = 0;

  always @(negedge rst_n) begin
    for (int a = 0; a < 14; a++) m_reg[a] = reset_of(a);
    m_wr = 1'b0;
  end

  always @(posedge clk) begin
    // bus inputs are driven 1 ns after a rise, so they hold the cycle's values here
    if (rst_n === 1'b1) begin
      if (we === 1'b1 && addr <= 4'hD) m_reg[addr] = wdata & mask_of(int'(addr));
      m_wr = (we === 1'b1) && (addr === 4'hC);
    end
  end

  always @(negedge clk) begin
    if (mon_on) begin
      mon_cycles++;
      // X test by reduction: Icarus 13's $isunknown misreads a concatenation
      if ((^{en, manual, search_dis, restart_dis, gear_ovr, gear_sel, man_cb, man_ft,
                      settle_cycles, kp_acq, kp_set, kp_trk, ki_acq, ki_set, ki_trk, kp_stp,
                      ki_stp, stp_len, lock_cnt,
                      run_acq, run_set, run_trk, pin_cycles, max_walks, holdoff, width_wr,
                      width_wdata, rdata}) === 1'bx)
        mon_x++;
      for (int a = 0; a < 14; a++) begin
        if (fields(a) !== m_reg[a]) begin
          if (mon_bad < 5)
            $display("FAIL monitor: %s fields 0x%04h, model 0x%04h at %0t", name_of(a),
                     fields(a), m_reg[a], $time);
          mon_bad++;
        end
      end
      if (width_wr !== m_wr) begin
        if (mon_bad < 5)
          $display("FAIL monitor: width_wr %b, model %b at %0t", width_wr, m_wr, $time);
        mon_bad++;
      end
    end
  end

  // --- bus helpers (bus inputs change 1 ns after a rise) ----------------------------
  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  // One write cycle: we = 1 over one rise; after it we = 0 and wdata inverted.
  task automatic wr(input int a, input logic [15:0] d);
    we = 1'b1;
    addr = 4'(a);
    wdata = d;
    tick();
    we = 1'b0;
    wdata = ~d;
    if (a <= 13) exp_reg[a] = d & mask_of(a);
  endtask

  // Combinational read, no clock (10 ps to settle).
  task automatic rd(input int a, output logic [15:0] d);
    addr = 4'(a);
    #0.01;
    d = rdata;
  endtask

  // What a read of address a must return now.
  function automatic logic [15:0] read_exp(input int a);
    if (a <= 11 || a == 13) read_exp = exp_reg[a];
    else if (a == 12) read_exp = width;
    else if (a == 14) read_exp = status_exp();
    else read_exp = fine;
  endfunction

  // Read every address and compare every field output; skip = an address left out.
  task automatic check_all(input string what, input int skip);
    logic [15:0] d;
    int bad;
    bad = 0;
    for (int a = 0; a < 16; a++) begin
      if (a == skip) continue;
      rd(a, d);
      if (d !== read_exp(a)) begin
        bad++;
        $display("FAIL %s: %s: read %s 0x%04h, want 0x%04h", cur, what, name_of(a), d,
                 read_exp(a));
      end
      if (a <= 13 && fields(a) !== exp_reg[a]) begin
        bad++;
        $display("FAIL %s: %s: %s fields 0x%04h, want 0x%04h", cur, what, name_of(a),
                 fields(a), exp_reg[a]);
      end
    end
    if (bad == 0) passed++;
    else failed++;
  endtask

  // Fill every writable register with a value of its own.
  task automatic fill(input logic [15:0] salt);
    for (int a = 0; a <= 13; a++) wr(a, 16'((a + 1) * 16'h1357) ^ salt);
  endtask

  task automatic reset_pulse();
    #2 rst_n = 1'b0;
    tick();
    tick();
    rst_n = 1'b1;
    for (int a = 0; a < 14; a++) exp_reg[a] = reset_of(a);
  endtask

  logic [15:0] d, v, old, pat, lfsr;
  int order[16];
  logic [15:0] pat_list[6] = '{16'hFFFF, 16'h0000, 16'hA5A5, 16'h5A5A, 16'h8001, 16'h7FFE};

  initial begin
    rst_n = 1'b1;
    we = 1'b0;
    addr = 4'h0;
    wdata = 16'h0000;
    set_status(16'h0000);
    fine = 16'h0000;
    width = 16'h6C00;  // the sequencer's reset width

    // --- reset ---------------------------------------------------------------------
    begin_case("reset", "asynchronous reset before any clock edge, every reset value");
    #1;
`ifdef __ICARUS__
    // Icarus starts the flops at X: the X test must see them before the reset
    check((^{fields(0), width_wr}) === 1'bx, "outputs X before the reset (the X test sees X)");
`endif
    #1 rst_n = 1'b0;  // t = 2 ns, before the first rise at 5 ns
    #1;
    check((^{fields(0), fields(1), fields(2), fields(3), fields(4), fields(5), fields(6), fields(7),
             fields(8), fields(9), fields(10), fields(11), fields(12), fields(13), width_wr}) !== 1'bx,
          "no field output X without a clock edge (asynchronous reset)");
    check(en === 1'b1, "en set without a clock edge (async reset)");
    check(en === 1'b1 && manual === 1'b0 && search_dis === 1'b0 && restart_dis === 1'b0 &&
          gear_ovr === 1'b0 && gear_sel === 2'd0,
          $sformatf("CTRL fields: want EN 1, others 0, got en %b manual %b search_dis %b restart_dis %b gear_ovr %b gear_sel %b",
                    en, manual, search_dis, restart_dis, gear_ovr, gear_sel));
    check(man_cb === 7'd64, $sformatf("man_cb: want 64, got %0d", man_cb));
    check(man_ft === 16'h8000, $sformatf("man_ft: want 0x8000, got 0x%04h", man_ft));
    check(settle_cycles === 16'd768, $sformatf("settle_cycles: want 768, got %0d", settle_cycles));
    check(kp_acq === 8'd192 && ki_acq === 4'd4,
          $sformatf("GAIN_ACQ: want Kp 192 Ki 4, got %0d %0d", kp_acq, ki_acq));
    check(kp_set === 8'd32 && ki_set === 4'd7,
          $sformatf("GAIN_SET: want Kp 32 Ki 7, got %0d %0d", kp_set, ki_set));
    check(kp_trk === 8'd9 && ki_trk === 4'd9,
          $sformatf("GAIN_TRK: want Kp 9 Ki 9, got %0d %0d", kp_trk, ki_trk));
    check(lock_cnt === 16'd256, $sformatf("lock_cnt: want 256, got %0d", lock_cnt));
    check(run_acq === 8'd16 && run_set === 8'd48,
          $sformatf("RUN_LIM: want acq 16 set 48, got %0d %0d", run_acq, run_set));
    check(run_trk === 16'd384, $sformatf("run_trk: want 384, got %0d", run_trk));
    check(pin_cycles === 8'd64 && max_walks === 8'd4,
          $sformatf("WALK: want pin 64 walks 4, got %0d %0d", pin_cycles, max_walks));
    check(holdoff === 16'd512, $sformatf("holdoff: want 512, got %0d", holdoff));
    check(kp_stp === 8'd192 && ki_stp === 4'd3 && stp_len === 4'd4,
          $sformatf("GAIN_STEP: want Kp 192 Ki 3 length 4, got %0d %0d %0d", kp_stp, ki_stp,
                    stp_len));
    check(width_wr === 1'b0 && width_wdata === 16'h6C00,
          $sformatf("WIDTH: want width_wr 0, width_wdata 0x6C00, got %b 0x%04h", width_wr,
                    width_wdata));
    for (int a = 0; a < 16; a++) begin
      rd(a, d);
      check(d === (a <= 13 ? reset_of(a) : 16'h0000),
            $sformatf("read %s after reset: want 0x%04h, got 0x%04h", name_of(a),
                      (a <= 13 ? reset_of(a) : 16'h0000), d));
    end
    // writes while rst_n is low are lost
    for (int a = 0; a < 16; a++) begin
      we = 1'b1;
      addr = 4'(a);
      wdata = ~reset_of(a);
      tick();
    end
    we = 1'b0;
    for (int a = 0; a < 14; a++) exp_reg[a] = reset_of(a);
    check_all("writes while rst_n is low", -1);
    check(width_wr === 1'b0, "no width_wr pulse while rst_n is low");
    // release (synchronous in pll_ctrl: here 1 ns after a rise)
    rst_n = 1'b1;
    mon_on = 1'b1;
    tick();
    for (int a = 0; a < 14; a++)
      check(fields(a) === reset_of(a),
            $sformatf("%s fields after release: want 0x%04h, got 0x%04h", name_of(a),
                      reset_of(a), fields(a)));
    check_all("after release", -1);
    for (int a = 0; a < 16; a++) begin
      rd(a, d);
      check((^d) !== 1'bx, $sformatf("read %s not X after reset", name_of(a)));
    end

    // --- walking ones and zeros --------------------------------------------------------
    begin_case("walk", "walking ones and zeros through every writable register");
    for (int a = 0; a <= 13; a++) begin
      if (a == 12) continue;  // WIDTH: its write side below
      for (int b = 0; b < 16; b++) begin
        for (int z = 0; z < 2; z++) begin
          pat = (z != 0) ? ~(16'h0001 << b) : (16'h0001 << b);
          wr(a, pat);
          rd(a, d);
          check(d === (pat & mask_of(a)),
                $sformatf("%s read after writing 0x%04h: want 0x%04h, got 0x%04h", name_of(a),
                          pat, pat & mask_of(a), d));
          check(fields(a) === (pat & mask_of(a)),
                $sformatf("%s fields after writing 0x%04h: want 0x%04h, got 0x%04h",
                          name_of(a), pat, pat & mask_of(a), fields(a)));
          check_all($sformatf("others after writing %s = 0x%04h", name_of(a), pat), a);
        end
      end
    end
    // width_wdata (WIDTH's write side)
    for (int b = 0; b < 16; b++) begin
      for (int z = 0; z < 2; z++) begin
        pat = (z != 0) ? ~(16'h0001 << b) : (16'h0001 << b);
        wr(12, pat);
        check(width_wr === 1'b1 && width_wdata === pat,
              $sformatf("WIDTH write 0x%04h: want width_wr 1 width_wdata 0x%04h, got %b 0x%04h",
                        pat, pat, width_wr, width_wdata));
        check_all($sformatf("others after writing WIDTH = 0x%04h", pat), -1);
      end
    end
    // all ones and all zeros: unused bits read 0
    for (int a = 0; a <= 13; a++) begin
      if (a == 12) continue;
      wr(a, 16'hFFFF);
      rd(a, d);
      check(d === mask_of(a), $sformatf("%s after 0xFFFF: want 0x%04h, got 0x%04h", name_of(a),
                                        mask_of(a), d));
      wr(a, 16'h0000);
      rd(a, d);
      check(d === 16'h0000, $sformatf("%s after 0x0000: got 0x%04h", name_of(a), d));
    end

    // --- the write lands at the REFB rise with we = 1 -----------------------------------
    begin_case("edge", "a write changes its field at the rise with we = 1, not before, and holds");
    reset_pulse();
    for (int a = 0; a <= 13; a++) begin
      old = fields(a);
      v = ~old & mask_of(a);  // every stored bit changes
      tick();
      check(fields(a) === old, $sformatf("%s one cycle before the write: want 0x%04h, got 0x%04h",
                                         name_of(a), old, fields(a)));
      we = 1'b1;
      addr = 4'(a);
      wdata = v;
      #7;  // 2 ns before the rise (past the fall)
      check(fields(a) === old, $sformatf("%s just before the write's rise: want 0x%04h, got 0x%04h",
                                         name_of(a), old, fields(a)));
      @(posedge clk);
      #1;
      check(fields(a) === v, $sformatf("%s just after the write's rise: want 0x%04h, got 0x%04h",
                                       name_of(a), v, fields(a)));
      we = 1'b0;
      wdata = old;
      tick();
      check(fields(a) === v, $sformatf("%s one cycle after the write (we = 0): want 0x%04h, got 0x%04h",
                                       name_of(a), v, fields(a)));
      exp_reg[a] = v;
    end
    check_all("after the edge writes", -1);
    // wdata is taken at the rise: changed 2 ns before it, the new data lands
    for (int a = 0; a <= 13; a++) begin
      we = 1'b1;
      addr = 4'(a);
      wdata = 16'hA5A5;
      #7;
      wdata = 16'h5A5A;
      @(posedge clk);
      #1;
      we = 1'b0;
      check(fields(a) === (16'h5A5A & mask_of(a)),
            $sformatf("%s takes wdata at the rise: want 0x%04h, got 0x%04h", name_of(a),
                      16'h5A5A & mask_of(a), fields(a)));
      exp_reg[a] = 16'h5A5A & mask_of(a);
    end
    // we high only in the second half of a cycle before the rise still writes; we low at the
    // rise with data on the bus writes nothing
    we = 1'b0;
    addr = 4'h3;
    wdata = 16'h1234;
    #6;
    we = 1'b1;
    @(posedge clk);
    #1;
    we = 1'b0;
    exp_reg[3] = 16'h1234;
    check(settle_cycles === 16'h1234, $sformatf("we raised 3 ns before the rise: want 0x1234, got 0x%04h",
                                                settle_cycles));
    we = 1'b1;
    wdata = 16'h4321;
    #6;
    we = 1'b0;
    @(posedge clk);
    #1;
    check(settle_cycles === 16'h1234, $sformatf("we dropped before the rise: want 0x1234, got 0x%04h",
                                                settle_cycles));

    // --- we = 0 writes nothing -----------------------------------------------------------
    begin_case("we0", "we = 0: no register moves with any address and data on the bus");
    fill(16'h0000);
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      for (int k = 0; k < 4; k++) begin
        wdata = (k % 2 != 0) ? 16'hFFFF : 16'h0000;
        if (k == 2 && a <= 13) wdata = ~exp_reg[a];
        tick();
        check(width_wr === 1'b0, $sformatf("no width_wr with we = 0 (addr %s)", name_of(a)));
      end
      check_all($sformatf("we = 0 at %s", name_of(a)), -1);
    end

    // --- GAIN_STEP (0xD) -------------------------------------------------------------------
    begin_case("gain_step", "GAIN_STEP (0xD): all 16 bits stored and read back, split into Kp, Ki and length");
    fill(16'h0F0F);
    foreach (pat_list[i]) begin
      wr(13, pat_list[i]);
      check(width_wr === 1'b0, $sformatf("no width_wr after a write to 0xD (0x%04h)", pat_list[i]));
      rd(13, d);
      check(d === pat_list[i], $sformatf("0xD after writing 0x%04h: want 0x%04h, got 0x%04h",
                                         pat_list[i], pat_list[i], d));
      check(kp_stp === pat_list[i][7:0] && ki_stp === pat_list[i][11:8] &&
            stp_len === pat_list[i][15:12],
            $sformatf("0xD = 0x%04h: want Kp %0d Ki %0d length %0d, got %0d %0d %0d",
                      pat_list[i], pat_list[i][7:0], pat_list[i][11:8], pat_list[i][15:12],
                      kp_stp, ki_stp, stp_len));
      check_all($sformatf("every register after writing 0x%04h to 0xD", pat_list[i]), -1);
    end
    // the fields in their places (known answer by hand): 0x5A3C is length 5, Ki 10, Kp 60
    wr(13, 16'h5A3C);
    check(stp_len === 4'd5 && ki_stp === 4'd10 && kp_stp === 8'd60,
          $sformatf("0xD = 0x5A3C: want length 5 Ki 10 Kp 60, got %0d %0d %0d", stp_len, ki_stp,
                    kp_stp));
    // the neighbours of 0xD are decoded apart: 0xC (write side), 0xE (read-only), and 0x6
    // (the tracking gains, laid out as 0xD's low 12 bits)
    wr(12, 16'h0D0D);
    check(width_wdata === 16'h0D0D && width_wr === 1'b1 && fields(13) === 16'h5A3C,
          "0xC next to 0xD writes WIDTH only");
    wr(13, 16'hEEEE);
    check(width_wdata === 16'h0D0D && width_wr === 1'b0 && fields(13) === 16'hEEEE,
          "0xD writes GAIN_STEP only, not WIDTH");
    wr(14, 16'h1111);
    rd(13, d);
    check(d === 16'hEEEE && fields(13) === 16'hEEEE, "a write to STATUS (0xE) leaves 0xD");
    wr(6, 16'h0123);
    check(fields(13) === 16'hEEEE && kp_trk === 8'h23 && ki_trk === 4'h1,
          "a write to GAIN_TRK (0x6) leaves GAIN_STEP");
    wr(13, 16'h0000);
    check(fields(13) === 16'h0000 && kp_trk === 8'h23 && ki_trk === 4'h1,
          "a write of 0 to GAIN_STEP leaves GAIN_TRK");
    check_all("after the neighbour writes", -1);

    // --- STATUS and FINE ignore writes ------------------------------------------------------
    begin_case("ro_write", "writes to STATUS and FINE change nothing");
    fill(16'hF0F0);
    set_status(16'h5A3C);
    fine = 16'hC3A5;
    for (int a = 14; a <= 15; a++) begin
      foreach (pat_list[i]) begin
        wr(a, pat_list[i]);
        check(width_wr === 1'b0, $sformatf("no width_wr after a write to %s", name_of(a)));
        rd(a, d);
        check(d === (a == 14 ? 16'h5A3C : 16'hC3A5),
              $sformatf("%s after writing 0x%04h: want its input 0x%04h, got 0x%04h", name_of(a),
                        pat_list[i], (a == 14 ? 16'h5A3C : 16'hC3A5), d));
        check_all($sformatf("every register after writing 0x%04h to %s", pat_list[i], name_of(a)), -1);
      end
    end

    // --- STATUS and FINE show their inputs ---------------------------------------------------
    begin_case("status", "STATUS fields in their places, FINE bit-exact, no clock needed");
    // one input bit at a time (by field), then all but one
    for (int b = 0; b < 16; b++) begin
      for (int z = 0; z < 2; z++) begin
        pat = (z != 0) ? ~(16'h0001 << b) : (16'h0001 << b);
        set_status(pat);
        rd(14, d);
        check(d === pat, $sformatf("STATUS with inputs lock %b cal_fail %b gear %0d band %0d state %0d: want 0x%04h, got 0x%04h",
                                   lock, cal_fail, gear, band, state, pat, d));
        fine = pat;
        rd(15, d);
        check(d === pat, $sformatf("FINE with fine = 0x%04h: got 0x%04h", pat, d));
      end
    end
    // distinct values for every field (known answers by hand)
    lock = 1'b1;
    cal_fail = 1'b0;
    gear = 2'd2;
    band = 7'h35;
    state = 5'h16;
    rd(14, d);
    check(d === 16'hB359, $sformatf("STATUS lock 1 cal_fail 0 gear 2 band 0x35 state 0x16: want 0xB359, got 0x%04h", d));
    lock = 1'b0;
    cal_fail = 1'b1;
    gear = 2'd1;
    band = 7'h4A;
    state = 5'h09;
    rd(14, d);
    check(d === 16'h4CA6, $sformatf("STATUS lock 0 cal_fail 1 gear 1 band 0x4A state 0x09: want 0x4CA6, got 0x%04h", d));
    gear = 2'd3;
    band = 7'd127;
    state = 5'd31;
    rd(14, d);
    check(d === 16'hFFFE, $sformatf("STATUS lock 0 cal_fail 1 gear 3 band 127 state 31: want 0xFFFE, got 0x%04h", d));
    fine = 16'h8000;
    rd(15, d);
    check(d === 16'h8000, $sformatf("FINE 16.0: want 0x8000, got 0x%04h", d));
    // the inputs change between rises: the read follows within the cycle
    tick();
    rd(14, d);
    v = d;
    set_status(16'h0000);
    rd(14, d);
    check(v === 16'hFFFE && d === 16'h0000, $sformatf("STATUS follows its inputs within a cycle: 0x%04h then 0x%04h", v, d));

    // --- WIDTH ----------------------------------------------------------------------------
    begin_case("width", "a write pulses width_wr one cycle with width_wdata; a read gives the width input");
    reset_pulse();
    width = 16'h6C00;
    seq_on = 1'b1;
    tick();
    check(width_wr === 1'b0, "width_wr low before the write");
    we = 1'b1;
    addr = 4'hC;
    wdata = 16'hABCD;
    #7;
    check(width_wr === 1'b0, "width_wr low just before the write's rise");
    @(posedge clk);
    #1;
    we = 1'b0;
    wdata = 16'h0000;
    check(width_wr === 1'b1 && width_wdata === 16'hABCD,
          $sformatf("after the write's rise: want width_wr 1 width_wdata 0xABCD, got %b 0x%04h",
                    width_wr, width_wdata));
    rd(12, d);
    check(d === 16'h6C00, $sformatf("read in the pulse cycle gives the learned 0x6C00, got 0x%04h", d));
    tick();
    check(width_wr === 1'b0 && width_wdata === 16'hABCD,
          $sformatf("one cycle later: want width_wr 0 width_wdata 0xABCD, got %b 0x%04h", width_wr,
                    width_wdata));
    rd(12, d);
    check(d === 16'hABCD, $sformatf("read after the sequencer loads it: want 0xABCD, got 0x%04h", d));
    tick();
    check(width_wr === 1'b0, "width_wr stays low two cycles after the write");
    // back-to-back writes: one pulse cycle each, each with its data
    wr(12, 16'h1111);
    check(width_wr === 1'b1 && width_wdata === 16'h1111, "first of two writes: pulse with 0x1111");
    wr(12, 16'h2222);
    check(width_wr === 1'b1 && width_wdata === 16'h2222, "second of two writes: pulse with 0x2222");
    tick();
    check(width_wr === 1'b0 && width === 16'h2222, $sformatf("after two writes: width_wr 0 and width 0x2222, got %b 0x%04h",
                                                           width_wr, width));
    // the read is the input, never the written value
    seq_on = 1'b0;
    width = 16'h1357;
    wr(12, 16'hFFFF);
    tick();
    tick();
    rd(12, d);
    check(d === 16'h1357, $sformatf("read gives the width input 0x1357, not the written 0xFFFF, got 0x%04h", d));
    width = 16'h2468;
    rd(12, d);
    check(d === 16'h2468, $sformatf("read follows the width input within a cycle: want 0x2468, got 0x%04h", d));
    for (int b = 0; b < 16; b++) begin
      for (int z = 0; z < 2; z++) begin
        pat = (z != 0) ? ~(16'h0001 << b) : (16'h0001 << b);
        width = pat;
        rd(12, d);
        check(d === pat, $sformatf("WIDTH read with width = 0x%04h: got 0x%04h", pat, d));
      end
    end
    // a write to WIDTH changes no other register
    exp_reg[12] = 16'hFFFF;
    check_all("others after the WIDTH writes", -1);

    // --- rdata for every address as addr changes ------------------------------------------
    begin_case("read_sweep", "rdata for every address, addr changing, we = 0");
    fill(16'h6B2D);
    set_status(16'h9C63);
    fine = 16'h5A17;
    width = 16'h6E3B;
    for (int a = 0; a < 16; a++) order[a] = a;
    for (int pass = 0; pass < 4; pass++) begin
      if (pass == 1) for (int a = 0; a < 16; a++) order[a] = 15 - a;  // descending
      if (pass == 2) for (int a = 0; a < 16; a++) order[a] = (a * 7) % 16;  // strides of 7
      if (pass == 3) for (int a = 0; a < 16; a++) order[a] = a ^ (a >> 1);  // Gray code
      for (int i = 0; i < 16; i++) begin
        rd(order[i], d);
        check(d === read_exp(order[i]),
              $sformatf("pass %0d read %s: want 0x%04h, got 0x%04h", pass, name_of(order[i]),
                        read_exp(order[i]), d));
      end
    end
    // one address a cycle, read after the rise and before the next one
    lfsr = 16'hBEEF;
    for (int k = 0; k < 64; k++) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      addr = lfsr[3:0];
      wdata = lfsr;
      tick();
      d = rdata;
      #7;
      check(d === read_exp(int'(addr)) && rdata === read_exp(int'(addr)),
            $sformatf("cycle %0d read %s: want 0x%04h, got 0x%04h / 0x%04h", k,
                      name_of(int'(addr)), read_exp(int'(addr)), d, rdata));
    end
    check_all("after the sweep", -1);

    // --- asynchronous reset mid-run ----------------------------------------------------------
    begin_case("reset_async", "rst_n low between rises puts every field at reset at once");
    fill(16'hFFFF);
    wr(12, 16'h0001);  // width_wr high in this cycle
    #2 rst_n = 1'b0;   // 3 ns after the rise, 7 ns before the next
    #1;
    for (int a = 0; a <= 13; a++)
      check(fields(a) === reset_of(a),
            $sformatf("%s fields 3 ns into reset, no rise: want 0x%04h, got 0x%04h", name_of(a),
                      reset_of(a), fields(a)));
    check(width_wr === 1'b0, "width_wr cleared by the asynchronous reset");
    tick();
    rst_n = 1'b1;
    for (int a = 0; a < 14; a++) exp_reg[a] = reset_of(a);
    tick();
    check_all("after the mid-run reset", -1);

    // --- every cycle -----------------------------------------------------------------------
    cur = "monitor";
    check(mon_cycles > 500, $sformatf("the monitor ran (%0d cycles)", mon_cycles));
    check(mon_bad == 0, $sformatf("fields and width_wr equal the model at every cycle (%0d bad of %0d)",
                                  mon_bad, mon_cycles));
    check(mon_x == 0, $sformatf("no X on any output at any cycle after reset (%0d bad)", mon_x));

    $display("%0d passed, %0d failed", passed, failed);
`ifdef __ICARUS__
    $finish_and_return(failed != 0);
`else
    if (failed != 0) $fatal(1);
    $finish;
`endif
  end

endmodule
