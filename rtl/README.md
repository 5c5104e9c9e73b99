# rtl: the PLL's logic

Synthesisable SystemVerilog on REFB (the reference's falling edge, 100 MHz), one module a file,
under the top `pll_ctrl`. The rules each module follows are in its header.

| file | what |
|---|---|
| rtl/pll_ctrl.sv | top: reset synchroniser (asynchronous assert, release through two REFB flops), the modules below, the gains of the gear in use |
| rtl/registers.sv | register block: write enable, 4-bit address, 16-bit data, read-back (the README's register table, 0x0 to 0xF) |
| rtl/sequencer.sv | start-up: idle, bias settle, band search, divider restart, run; the band step's width learned on a neighbour band before LOCK; band walk when the integral pins (through a divider restart after a loss of lock); drift step while tracking, only where it lands inside the re-arm window; relock; CAL_FAIL |
| rtl/band_search.sv | binary search of CB[6:0] at mid-scale fine code, CNT counted by a 12-bit ripple counter over 256 reference cycles, target 1920 |
| rtl/lock_detect.sv | LOCK: decisions toggle and the integral stays off its clamps for LOCK_CNT cycles (LOCK set only once the sequencer allows it); loss of lock on a run of one sign longer than the gear allows, or in tracking on a slip (three runs in a row over RUN_TRK / 4) |
| rtl/gear_shift.sv | acquisition -> settling -> tracking on lock; a drift step's hold-off: the step gear (GAIN_STEP) for its first 16 x GAIN_STEP[15:12] cycles, then settling; the gear override |
| rtl/pll_lf.sv | PI filter on the captured decision, integral 5.16 clamped to [3, 29], first-order sigma-delta, FT[31:0] thermometer |
| cosim/pll_ctrl_cosim.sv | d_cosim wrapper of pll_ctrl (one input, one output vector) |
| cosim/pll_ctrl_dcosim.sp | SPICE harness subcircuit: adc_bridge, d_cosim, dac_bridge |
| tests/cases/rtl/tb_*.sv | one self-checking Icarus bench a module |
| tests/cases/rtl/reset_pll_ctrl.sv | the reset test of the whole logic (benches/logic.py, row logic_reset) |
| tests/cases/rtl/misses | failed checks that stay in as listed misses (none) |

Outside the logic, in pll_analog (kit cells): the capture flip-flops of LATE and EARLY on REFB
(R7), the flip-flop that retimes RSTB to CK2 (FB's first rise 8 CK2 periods after release), the
buffer of CNT, the bank drivers. So `pll_ctrl` takes late_q/early_q already captured, and its
RSTB changes on a REFB edge. Decision to code: 1.5 reference cycles (capture at the REFB rise
after FB's, the code at the next).

## Build and check (from the project's root)

    make rtl-lint      # Verilator --lint-only -Wall on pll_ctrl and the wrapper, no waivers
    make rtl-synth     # yosys read_slang, synth -top pll_ctrl, mapped on sg13g2 typ; fails on a latch or an unmapped cell
    make rtl-test      # every tb_*.sv under iverilog -g2012 (tools/rtl_tests); each ends "N passed, M failed"
    make logic-reset   # the `logic` bench: the reset test (prints unknown_outputs), then the logic bench (builds the model)
    make cosim         # build/cosim/pll_ctrl_cosim.so (ngspice vlnggen, patched shim)

`make cosim` runs vlnggen in build/cosim with a copy of ngspice's shim whose port-bit shifts are
64-bit (the stock one breaks ports over 32 bits: docs/notes/rtl-cosim-wide-ports.md).

## Bit orders of the d_cosim wrapper

    din  = {wdata[15:0], addr[3:0], we, early_q, late_q, cnt, rst_n, clk}                  26 bits
    dout = {gear[1:0], cal_fail, lock, rstb, cnten, rdata[15:0], FT[31:0], CB[6:0]}       61 bits

d_cosim lists a vector MSB first: the deck's input element k is din[25-k], output element k is
dout[60-k]. cosim/pll_ctrl_dcosim.sp takes named ports (clk rst_n cnt late_q early_q we a0..a3
d0..d15, then cb0..cb6 ft0..ft31 cnten rstb lock cal_fail gear0 gear1) and keeps rdata inside.

## Using it in a deck

    .include ../cosim/pll_ctrl_dcosim.sp
    .model pll_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/pll_ctrl_cosim.so" delay=10p
    XLOGIC refb rstn cnt lateq earlyq we a0 a1 a2 a3 d0 ... d15 cb0 ... cb6 ft0 ... ft31
    + cnten rstb lock calf gear0 gear1 pll_ctrl_dcosim

ngspice does not expand environment variables in a model's `simulation` string, and a relative
path is taken from the run folder, so the deck writes `$ROOT/build/cosim/...`: signoff replaces
`$ROOT` by the project's root; by hand `tools/ngrun CORNER DECK RUNDIR` does the same. Notes:
- One d_cosim instance per .so in a deck (the shim keeps its output state in statics).
- Inputs are two-state: an input the adc_bridge calls unknown is ignored.
- Register writes are taken at REFB's rise: a bench that writes registers before the reference
  runs needs REFB edges for them. The loop benches give REF a burst of seven 1 ns pulses at the
  start (benches/pllsim.py, ref_pwl): two edges release the reset synchroniser, five take the
  writes of CTRL (EN 0), MAN_CB, MAN_FT, SETTLE 0 and LOCK_CNT; the write of CTRL with EN starts
  the loop (manual start, search and restart disabled, the gear forced).
