# The comparison (issue 13): the routed 8-bit adders simulated in ngspice with
# extracted cells and the routed wiring's SPEF at typ, slow and fast; the
# 64-bit critical-path chains; even-node contention in the routed odd/even
# adder.  Writes reports/compare.md, reports/compare.json (the run's results)
# and reports/compare_energy_delay.png.  The last stage of `make`; not part of
# `make test` (about an hour on 2 cores): CI runs the reduced bench of
# tests/test_compare.py instead.  After cells change (sticks, sizing, views),
# `make compare` alone re-routes the adders and regenerates the report.
# The report's last section, the matrix of generated adders, is written from
# reports/compare_matrix.json (`make adder`, `make matrix`; mk/adder.mk) and
# kept when `make compare` rewrites the 8-bit sections.
# Included from the main Makefile, which defines PY and exports PDK.
# COMPARE_JOBS ngspice processes run side by side.

COMPARE_JOBS ?= 3
export COMPARE_JOBS
COMPARE_ADDERS := ks8_dom ks8_d3l ks8_oe ks8_static
COMPARE_SPEFS  := $(foreach d,$(COMPARE_ADDERS),build/pnr/$(d)/results/ihp-sg13g2/$(d)/base/6_final.spef)
# What the routed adders are made from (the Liberty only times them): a newer
# one means routing again.
COMPARE_ROUTED_FROM := $(wildcard sticks/*.stick views/*/*.lef views/*.lef \
                       pnr/*/config.mk pnr/*/constraint.sdc pnr/*.mk pnr/*.tcl) sizing.json

.PHONY: compare compare-report
# The routed adders: made by `make pnr` when one is missing (a clean clone)
# or older than what it is made from.
$(COMPARE_SPEFS) &: $(COMPARE_ROUTED_FROM)
	$(MAKE) pnr

compare: $(COMPARE_SPEFS) extract
	$(PY) -m wuprefix.compare

# Rewrite the report and plot from reports/compare.json (no simulation).
compare-report: setup
	$(PY) -m wuprefix.compare --report-only
