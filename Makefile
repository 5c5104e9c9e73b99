# kurrin-coil: 3.0 GHz bang-bang digital PLL in IHP SG13G2.
#   make        build the logic for d_cosim and the model, run the typical closed loop on transistors
#               and the model against it; exits 0 when its rows pass (it locks and holds, and agrees)
#   make loop-whole  the whole transistor loop at tt (LOOP_CORNERS=tt,slow,fast for more); CI runs the two-run form
#   make test   what CI runs: build everything, lint, synthesis and module benches of the logic, the
#               layout checker's cases and the drawn banks' check, print signoff/pending, signoff run on every configuration
#   make layout the banks drawn under the coil (build/layout; mk/layout.mk)
#   make behav  the behavioural closed loop (plan-gain oscillator, ideal divider and detector, the RTL in d_cosim)
#   make char   regenerate the device tables under char/
SHELL := /bin/bash
# The kit comes from your environment's PDK_ROOT alone (no default); the targets that use it stop when it is unset.
export PDK_ROOT
KIT_CHECK = $(if $(PDK_ROOT),,$(error PDK_ROOT is unset: export it as the folder that holds ihp-sg13g2))
export PDK := ihp-sg13g2
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop loop-whole behav test pending signoff char tools
all: loop

# rtl.mk first: mk/model.mk names its RTL_SRC in a rule
include mk/rtl.mk $(filter-out mk/rtl.mk,$(wildcard mk/*.mk))

tools:
	$(KIT_CHECK)
	@for t in ngspice verilator iverilog yosys signoff $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done

# The typical closed loop on transistors as CI runs it (the specification's two-run form);
# signoff sim exits non-zero when a row of the bench misses at tt (lock_typical, lock, power,
# model_agreement, start_drift) or the run fails. loop-whole: the whole transistor loop, ~32
# minutes a corner (its figures are recorded in the README, failures too).
LOOP_CORNERS ?= tt
loop: tools cosim model
	signoff sim signoff/pll.toml loop --corner tt

loop-whole: tools cosim model
	LOOP_FORM=whole signoff sim signoff/pll.toml loop --corner $(LOOP_CORNERS)

behav: tools cosim
	$(PYTHON) benches/loop_behav.py build/behav

pending:
	@echo "== signoff/pending: every unmet row, and every cell and fault of the specification not built yet =="
	@cat signoff/pending

# Every configuration, whole; a last line other than SIGNOFF PASS or SIGNOFF OPEN fails. signoff
# runs SIGNOFF_JOBS bench runs at once and each bench one ngspice process at a time (BENCH_PROCS),
# so that the machine is never oversubscribed: its kernel then counts up to 1.5 times the CPU for
# the same run (docs/notes/ci-time.md).
SIGNOFF_JOBS ?= 7
signoff: tools cosim layout
	@mkdir -p build
	@set -o pipefail; for c in $(CONFIGS); do \
	  echo "== signoff run $$c =="; \
	  BENCH_PROCS=1 signoff run -j $(SIGNOFF_JOBS) $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# Every configuration, with the elapsed time, the CPU time and each bench's CPU time printed at
# the end (tools/benchtime).
test: tools rtl-lint rtl-synth rtl-test cosim model model-test checker-test layout-check pending
	$(PYTHON) tools/benchtime -- $(MAKE) signoff

char:
	$(KIT_CHECK)
	$(PYTHON) char/sweep.py build/char
