# mk/rtl.mk: the PLL's logic, its checks and its d_cosim model. Included by the top Makefile;
# every path is relative to the project's root, where make runs.
#
#   make rtl-lint    Verilator --lint-only -Wall on pll_ctrl and on the cosim wrapper
#   make rtl-synth   yosys read_slang + synth -top pll_ctrl, mapped on sg13g2 typ; fails on a
#                    latch or a cell left unmapped (cell count in build/rtl/synth.log)
#   make rtl-test    every bench tests/cases/rtl/tb_*.sv under Icarus (tools/rtl_tests); fails on
#                    a failed check that tests/cases/rtl/misses does not list
#   make logic-reset the `logic` bench by hand: the reset test (tests/cases/rtl/reset_pll_ctrl.sv)
#                    and the logic bench around the model (benches/logic.py; builds the model)
#   make cosim       build/cosim/pll_ctrl_cosim.so for d_cosim (ngspice vlnggen)

RTL_SRC       := rtl/pll_lf.sv rtl/band_search.sv rtl/lock_detect.sv rtl/gear_shift.sv \
                 rtl/registers.sv rtl/sequencer.sv rtl/pll_ctrl.sv
RTL_COSIM_SRC := cosim/pll_ctrl_cosim.sv $(RTL_SRC)
RTL_TB        := $(wildcard tests/cases/rtl/tb_*.sv)
RTL_BUILD     := build/rtl
COSIM_BUILD   := build/cosim
COSIM_SO      := $(COSIM_BUILD)/pll_ctrl_cosim.so

# ngspice's Verilator shim (verilator_shim.cpp, verilator_main.cpp, ngspice/*.h).
NGSPICE_SHARE ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice)
VLNG_SRC      := $(NGSPICE_SHARE)/scripts/src

.PHONY: rtl-lint rtl-synth rtl-test logic-reset cosim rtl-clean

rtl-lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL_SRC)
	verilator --lint-only -Wall --top-module pll_ctrl_cosim $(RTL_COSIM_SRC)

# The kit from the environment alone (PDK_ROOT, no default): rtl-synth stops when it is unset (the Makefile's KIT_CHECK).

# Generic synthesis, then a map onto the kit's typical Liberty; the selects fail the run on a
# latch (generic or mapped) and on any internal cell ($...) left unmapped.
RTL_LIB ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_YOSYS := read_slang $(RTL_SRC) --top pll_ctrl; synth -top pll_ctrl; \
    select -assert-none t:$$dlatch t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$adlatch; stat; \
    dfflibmap -liberty $(RTL_LIB); abc -liberty $(RTL_LIB); opt_clean; \
    select -assert-none t:$$* t:sg13g2_dl* t:sg13g2_lat*; stat -liberty $(RTL_LIB)

rtl-synth: $(RTL_SRC)
	$(KIT_CHECK)
	mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p '$(RTL_YOSYS)' > /dev/null
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth.log | sed -n '1s/^ *\([0-9]*\).*/generic cells: \1/p'
	@grep -E '^ +[0-9]+ +[0-9.E+]+ +cells$$' $(RTL_BUILD)/synth.log | sed -n '$$s/^ *\([0-9]*\).*/sg13g2 cells: \1/p'
	@grep 'Chip area' $(RTL_BUILD)/synth.log | tail -1
	@echo "no latch, no unmapped cell"

rtl-test: $(RTL_TB) $(RTL_SRC)
	python3 tools/rtl_tests $(RTL_BUILD) $(RTL_TB) -- $(RTL_SRC)

logic-reset: $(RTL_SRC) model
	SIGNOFF_DIR=$(RTL_BUILD)/reset python3 benches/logic.py

# vlnggen's shim sets and reads port bits with `1 << i`, an int: ports over 32 bits (dout is 61)
# get wrong bits. It also frees the Verilator context at the end of set-up. So the shim is
# copied into the build folder with both fixed (docs/notes/rtl-cosim-wide-ports.md); vlnggen
# takes the shim from its first sourcepath entry, ".", the folder it runs in. The wrapper is
# linked in as pll_ctrl_cosim.v, since vlnggen names the library after the first argument ending
# in .v. vlnggen exits 0 on a failed build: the test of the .so catches it.
$(COSIM_SO): $(RTL_COSIM_SRC) mk/rtl.mk
	rm -rf $(COSIM_BUILD)/pll_ctrl_cosim_obj_dir $(COSIM_SO)
	mkdir -p $(COSIM_BUILD)
	sed -e 's/(1 << /(1ULL << /g' \
	    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/contextp\.get()/contextp/' \
	    $(VLNG_SRC)/verilator_shim.cpp > $(COSIM_BUILD)/verilator_shim.cpp
	! grep -n '(1 << \|unique_ptr<VerilatedContext>' $(COSIM_BUILD)/verilator_shim.cpp
	ln -sfn $(VLNG_SRC)/verilator_main.cpp $(COSIM_BUILD)/verilator_main.cpp
	ln -sfn $(VLNG_SRC)/ngspice $(COSIM_BUILD)/ngspice
	ln -sfn $(abspath cosim/pll_ctrl_cosim.sv) $(COSIM_BUILD)/pll_ctrl_cosim.v
	cd $(COSIM_BUILD) && ngspice -b $(NGSPICE_SHARE)/scripts/vlnggen -- \
	    --top-module pll_ctrl_cosim -Wno-fatal pll_ctrl_cosim.v $(abspath $(RTL_SRC)) > vlnggen.log 2>&1 \
	    || { tail -30 vlnggen.log; exit 1; }
	test -s $(COSIM_SO) || { tail -30 $(COSIM_BUILD)/vlnggen.log; exit 1; }
	@echo "built $(COSIM_SO)"

cosim: $(COSIM_SO)

rtl-clean:
	rm -rf $(RTL_BUILD) $(COSIM_BUILD)
