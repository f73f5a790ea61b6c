# Energy–delay fronts (issue 16): the 8-bit Kogge–Stone adder of each dynamic
# style at drive 1, by logical effort (auto), drive 2 and drive 4, and the
# static adder at the kit's drives 1 and 2 (wuprefix.front.sizings), each
# routed and signed off by `make adder`'s steps (wuprefix.pnr.adder), then its
# comparison row at typ and slow (wuprefix.front: compare.matrix's benches,
# kept in reports/front.json, not in compare_matrix.json), and
# reports/front.md with reports/front_energy_delay.png.  Not part of
# `make test` (about 2 h on 2 cores); tests/test_front.py checks its logic.
# Included from the main Makefile, which defines PY and exports PDK.
#
#   make front                      (ADDER_CORES threads and ngspice processes)
#   make front-report               (report and plot from reports/front.json)

FRONT_DESIGNS := $(foreach s,dom d3l oe,ks8_$(s) ks8_$(s)_auto ks8_$(s)_d2 ks8_$(s)_d4) \
                 ks8_static ks8_static_d2
# Random energy vectors of each row (plus the 8 delay vectors), fewer than the
# comparison's 200 at 8 bits for cost, as its 16-bit rows (stated in the report).
FRONT_RANDOM ?= 64
FRONT_SIGNOFF := $(foreach d,$(FRONT_DESIGNS),build/pnr/$(d)/summary.json)

.PHONY: front front-report
# A design is routed again when what it is made from is newer (as `make compare`).
# A failed sign-off leaves no summary behind, so the next run routes it again.
build/pnr/%/summary.json: $(COMPARE_ROUTED_FROM) | extract
	TMPDIR=/tmp $(PY) -m wuprefix.pnr.adder --design $* --cores $(ADDER_CORES) || \
	  { rm -f $@; exit 1; }

front: setup extract $(FRONT_SIGNOFF)
	$(PY) -m wuprefix.front --jobs $(ADDER_CORES) --random $(FRONT_RANDOM) \
	  --design $(FRONT_DESIGNS)

front-report: setup
	$(PY) -m wuprefix.front --report-only --design $(FRONT_DESIGNS)
