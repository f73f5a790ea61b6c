# The comparison (issue 13): the routed 8-bit adders simulated in ngspice with
# extracted cells and the routed wiring's SPEF at typ, slow and fast; the
# 64-bit critical-path chains; even-node contention in the routed odd/even
# adder.  Writes reports/compare.md, reports/compare.json (the run's results)
# and reports/compare_energy_delay.png.  Not part of `make` or `make test`
# (about an hour on 2 cores); CI runs the reduced bench in tests/test_compare.py.
# Included from the main Makefile, which defines PY and exports PDK.
# COMPARE_JOBS ngspice processes run side by side.

COMPARE_JOBS ?= 3
export COMPARE_JOBS
COMPARE_ADDERS := ks8_dom ks8_d3l ks8_oe ks8_static
COMPARE_SPEFS  := $(foreach d,$(COMPARE_ADDERS),build/pnr/$(d)/results/ihp-sg13g2/$(d)/base/6_final.spef)

.PHONY: compare compare-report
# The routed adders: made by `make pnr` when one is missing (a clean clone).
$(COMPARE_SPEFS) &:
	$(MAKE) pnr

compare: $(COMPARE_SPEFS) extract
	$(PY) -m wuprefix.compare

# Rewrite the report and plot from reports/compare.json (no simulation).
compare-report: setup
	$(PY) -m wuprefix.compare --report-only
