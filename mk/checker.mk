# mk/checker.mk: the layout checker of the DCO's banks under the coil (layout/checker/). Included by the Makefile.
#
#   make checker       build/checker/coilcheck (usage: coilcheck FILE.gds [TOPCELL])
#   make checker-test  writes the cases of tests/cases/layout/make_cases.py into build/checker/cases/,
#                      runs coilcheck on each against tests/cases/layout/expected; ends "N passed, N failed"
# Needs Debian's libgdsii-dev and the Boost headers (libboost-dev); the cases need gdstk.

CHECKER_BUILD := build/checker
# No -march=native (known here: gcc 12.2 miscompiles under it on some hosts).
CHECKER_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra
CHECKER_SRC := layout/checker/coilcheck.cpp layout/checker/gdsread.cpp
CHECKER_HDR := layout/checker/gdsread.hpp

.PHONY: checker checker-test

checker: $(CHECKER_BUILD)/coilcheck

$(CHECKER_BUILD)/coilcheck: $(CHECKER_SRC) $(CHECKER_HDR) mk/checker.mk
	@mkdir -p $(CHECKER_BUILD)
	g++ $(CHECKER_CXXFLAGS) -o $@ $(CHECKER_SRC) -lGDSII

checker-test: $(CHECKER_BUILD)/coilcheck
	rm -rf $(CHECKER_BUILD)/cases
	$(PYTHON) tests/cases/layout/make_cases.py $(CHECKER_BUILD)/cases
	$(PYTHON) tests/cases/layout/run_cases.py $(CHECKER_BUILD)/coilcheck $(CHECKER_BUILD)/cases tests/cases/layout/expected
