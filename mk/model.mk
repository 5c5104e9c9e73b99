# mk/model.mk: the C++ loop model around the Verilated logic (model/). Included by the Makefile.
#
#   make model       build/model/pll_model (the model bench's run), build/model/logic_bench (the
#                    logic bench's program) and build/model/model_tests
#   make model-test  the model's own tests (build/model/model_tests)

MODEL_BUILD := build/model
MODEL_VOBJ  := $(MODEL_BUILD)/vobj
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)
# No -march=native (known here: gcc 12.2 miscompiles under it on some hosts).
MODEL_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -isystem $(MODEL_VOBJ) -isystem $(VERILATOR_ROOT)/include \
                  -isystem $(VERILATOR_ROOT)/include/vltstd -Imodel
MODEL_LIBS  := $(MODEL_VOBJ)/libVpll_ctrl.a $(MODEL_VOBJ)/libverilated.a -lpthread
MODEL_CORE  := model/params.cpp model/loop.cpp model/coldstart.cpp
MODEL_HDR   := $(wildcard model/*.h)

.PHONY: model model-test

$(MODEL_VOBJ)/libVpll_ctrl.a: $(RTL_SRC) mk/model.mk
	rm -rf $(MODEL_VOBJ)
	mkdir -p $(MODEL_BUILD)
	verilator --cc --build -O2 -j 2 -Wno-fatal --top-module pll_ctrl --Mdir $(MODEL_VOBJ) \
	    $(RTL_SRC) > $(MODEL_BUILD)-verilate.log 2>&1 || { tail -30 $(MODEL_BUILD)-verilate.log; exit 1; }

$(MODEL_BUILD)/%: model/%.cpp $(MODEL_CORE) $(MODEL_HDR) $(MODEL_VOBJ)/libVpll_ctrl.a
	g++ $(MODEL_CXXFLAGS) -o $@ $< $(MODEL_CORE) $(MODEL_LIBS)

model: $(MODEL_BUILD)/pll_model $(MODEL_BUILD)/logic_bench $(MODEL_BUILD)/model_tests

model-test: $(MODEL_BUILD)/model_tests
	mkdir -p $(MODEL_BUILD)/tests
	$(MODEL_BUILD)/model_tests tests/cases/model/known.params $(MODEL_BUILD)/tests

# The acquisition gear's gains against cold start on the three corners' measured laws (a sweep,
# not in CI; docs/notes/model-acquisition-gain.md records its result).
MODEL_GAINS := 128,4 128,5 128,6 160,4 160,5 192,4 192,5 192,6 224,4 224,5 255,5
.PHONY: model-gains
model-gains: $(MODEL_BUILD)/gain_sweep
	@for c in tt slow fast; do for g in $(MODEL_GAINS); do \
	  $(MODEL_BUILD)/gain_sweep tests/cases/model/$$c.params $${g%,*} $${g#*,} || exit 1; done; done
