# rtl: the PLL's logic (built: capture flops and loop filter)

| file | what |
|---|---|
| rtl/pll_lf.sv | PI loop filter, 3 gears, integral 5.16 clamped to [3, 29], first-order sigma-delta, FT[31:0] thermometer and CB[6:0] as flop outputs, manual start |
| rtl/bbpd_capture.sv | one REFB flop each for LATE and EARLY (R7) |
| rtl/pll_ctrl.sv | synthesis top: bbpd_capture + pll_lf |
| cosim/pll_lf_cosim.sv | d_cosim wrapper of pll_lf (one input, one output vector) |
| cosim/pll_lf_dcosim.sp | SPICE harness subcircuit: preset sources, adc_bridge, d_cosim, dac_bridge |
| tests/cases/rtl/tb_pll_lf.sv | self-checking bench (Icarus) |
| benches/cosim_demo.sp | d_cosim between kit capture flops and 39 kit bank drivers |
| mk/rtl.mk | make targets below |

The rules the filter follows (signs, gears, clamps, rounding, latency) are in the header of
rtl/pll_lf.sv. The logic runs on REFB's rise; decision to code is 1.5 reference cycles.

## Build and run (from the project's root)

    make rtl-lint      # Verilator --lint-only -Wall, no waivers
    make rtl-synth     # yosys read_slang, synth -top pll_ctrl, then mapped on sg13g2 typ
    make rtl-test      # tb_pll_lf under iverilog -g2012; last line "N passed, M failed"
    make cosim         # build/cosim/pll_lf_cosim.so (ngspice vlnggen, patched shim, ~10 s)
    make cosim-demo    # benches/cosim_demo.sp at tt in build/cosim/demo (COSIM_DEMO_DIR=...)

`make cosim` runs vlnggen in build/cosim with a copy of ngspice's shim whose port-bit
shifts are 64-bit (the stock one breaks ports over 32 bits: docs/notes/rtl-cosim-wide-ports.md).

## Bit orders

    din  = {int_preset[20:0], cb_preset[6:0], gear[1:0], early_q, late_q, rst_n, clk}   34 bits
           din[0] clk (REFB), din[1] rst_n, din[2] late_q, din[3] early_q, din[5:4] gear,
           din[12:6] cb_preset, din[33:13] int_preset (unsigned 5.16: 16.0 codes = 1048576)
    dout = {FT[31:0], CB[6:0]}                                                          39 bits
           dout[6:0] CB, dout[38:7] FT

d_cosim lists a vector MSB first: the deck's input element k is din[33-k], output element k
is dout[38-k]. gear: 0 acquisition, 1 settling, 2 tracking (3 acts as tracking).

## Using it in a deck

    .include ../cosim/pll_lf_dcosim.sp
    .model pll_lf_cosim d_cosim simulation="$ROOT/build/cosim/pll_lf_cosim.so" delay=10p
    XLF refb rst_n late_q early_q ft0 ... ft31 cb0 ... cb6 pll_lf_dcosim
    + int_preset=1048576 cb_preset=64 gear=0

Inside the subcircuit (the lines that work, vectors abbreviated):

    Ain [ip20 .. ip0 cbp6 .. cbp0 g1 g0 early_q late_q rst_n clk] [d_ip20 .. d_clk] pll_lf_adc
    Alf [d_ip20 .. d_clk] [d_ft31 .. d_ft0 d_cb6 .. d_cb0] pll_lf_cosim
    Aout [d_ft31 .. d_cb0] [ft31 .. ft0 cb6 .. cb0] pll_lf_dac
    .model pll_lf_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
    .model pll_lf_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

The outputs ft*/cb* are bridge outputs: put the kit drivers (and the banks) after them. The
capture flops are kit sg13g2_dfrbp_1 in the deck, clocked by the same REFB, Q into late_q and
early_q. Notes:
- FT and CB are 0 until the first REFB rise with rst_n low; a REFB edge near t = 0 loads the
  presets at once.
- One d_cosim instance per .so in a deck (the shim keeps its output state in statics).
- Inputs are two-state: an input the adc_bridge calls unknown is ignored.

## The .so path: `$ROOT`

ngspice does not expand environment variables in a model's `simulation` string, and a
relative path is taken from the run folder. So the deck writes `$ROOT/build/cosim/...`:
signoff replaces `$ROOT` (and `${ROOT}`) in a deck and in the project files it includes by
the project's root before it runs it. By hand, `tools/ngrun CORNER DECK RUNDIR` replaces `$ROOT`
in the deck (root = this repository, or $ROOT if set), makes relative `.include`s absolute, and
runs it at the corner with the kit's models, as the sign-off tool would:

    tools/ngrun tt benches/cosim_demo.sp RUNDIR

## Results

| check | command | result |
|---|---|---|
| lint, pll_ctrl and the wrapper | `make rtl-lint` (Verilator 5.046) | clean, no waivers |
| synthesis | `make rtl-synth` (yosys 0.69, read_slang) | 550 generic cells; on sg13g2 typ 511 cells, 78 of them flops (sg13g2_dfrbpq_1), 8077 um2 |
| self-checking bench | `make rtl-test` (Icarus 13) | 55 passed, 0 failed; Verilator `--binary --timing` builds and passes it too |
| harness at tt (schematic, ~20 s) | `make cosim-demo` | ft_count_start 16, ft_count_mid 13, ft_count_end 18, cb_end 64, dir_ok 1, latency_ref_cycles 1.515; the filter's arithmetic gives 16, 13, 18, 64 |
| bit order (schematic) | benches/cosim_demo.sp with presets 31.6/85 and 10.667/42 | FT 32/11 and CB 85/42 read back |
