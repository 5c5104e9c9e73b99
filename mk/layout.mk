# mk/layout.mk: the DCO's banks drawn under the coil (layout/banks.py) and their checks. Included by the Makefile.
#
#   make layout        build/layout/dco_cbank.gds, dco_fbank.gds (what signoff/banks.toml checks and
#                      extracts) and banks_coil.gds (both banks under the coil's outline marker)
#   make layout-check  build/checker/coilcheck on banks_coil.gds: the specification's cell size, finger
#                      direction and loop-free rules (docs/notes/layout-checker.md)
#   make layout-plot   docs/img/banks_layout.png from banks_coil.gds (KLayout in batch)
# The script needs KLayout's Python (the kit's PCells; $PYTHON_EXE on these machines) with gdstk.

LAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
LAYOUT_OUT := build/layout
LAYOUT_GDS := $(LAYOUT_OUT)/dco_cbank.gds $(LAYOUT_OUT)/dco_fbank.gds $(LAYOUT_OUT)/banks_coil.gds

.PHONY: layout layout-check layout-plot

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/banks.py mk/layout.mk
	$(KIT_CHECK)
	$(LAYOUT_PY) layout/banks.py $(LAYOUT_OUT)

layout-check: $(CHECKER_BUILD)/coilcheck $(LAYOUT_GDS)
	$(CHECKER_BUILD)/coilcheck $(LAYOUT_OUT)/banks_coil.gds banks_coil

layout-plot: $(LAYOUT_GDS)
	$(LAYOUT_PY) layout/plot.py $(LAYOUT_OUT)/banks_coil.gds docs/img/banks_layout.png
