# mk/crossings.mk: the crossings (a make target, not CI). Included by the Makefile.
#
#   make crossings      each block's shortest bench (dco, buf, div, bias, pfd, and pfd with the
#                       locked corner's constants) once at the four crossings of
#                       char/crossings/crossings.toml, CROSS_JOBS runs at once (at most 3, one
#                       ngspice thread each); the runs and build/crossings/crossings.md, the table,
#                       under build/crossings/. Fails when a run misses or crashes, after the table.
#   make crossings-doc  docs/crossings.md from the last `make crossings` (no run)

CROSS_JOBS ?= 3
CROSS_BUILD := build/crossings

.PHONY: crossings crossings-doc
crossings: tools
	rm -rf $(CROSS_BUILD)
	$(PYTHON) char/crossings/crossings.py run $(CROSS_BUILD) --jobs $(CROSS_JOBS)
	$(PYTHON) char/crossings/crossings.py table $(CROSS_BUILD)

crossings-doc:
	test -s $(CROSS_BUILD)/results.json || { echo "no $(CROSS_BUILD)/results.json: run make crossings"; exit 1; }
	$(PYTHON) char/crossings/crossings.py table $(CROSS_BUILD) --doc docs/crossings.md
