# Layout (issue 3): stick files -> GDS cells, then the kit's checks.
# Included from the main Makefile, which defines PY and exports PDK.

.PHONY: cells drc lvs xor access layout-report pictures

cells: setup
	$(PY) -m wuprefix.layout

drc: cells
	$(PY) -m wuprefix.verify.library drc

lvs: cells
	$(PY) -m wuprefix.verify.library lvs

xor: cells
	$(PY) -m wuprefix.verify.library xor

access: cells
	$(PY) -m wuprefix.verify.library access

# All checks in one run; writes reports/layout.md.
layout-report: cells
	$(PY) -m wuprefix.verify.library

pictures: cells
	$(PY) -m wuprefix.layout.pictures

# Magic R+C extraction and the extracted cells' truth tables (issue 5, part 2).
.PHONY: extract
extract: cells
	$(PY) -m wuprefix.verify.extract

# Even-node contention at the precharge transition (issue 5, part 4).
.PHONY: contention
contention: setup
	$(PY) -m wuprefix.sizing.contention
