# Place and route (issue 10): the four 8-bit adders and the every-cell block
# through ORFS ($FLOW_HOME, platform ihp-sg13g2), design folders in pnr/,
# results in build/pnr/<design>/; sign-off (integrity, row parity, kit DRC
# and LVS on the merged GDS, OpenSTA with the SPEF); writes reports/pnr.md.
# Included from the main Makefile, which defines PY and exports PDK.
# PNR_JOBS designs run side by side, one OpenROAD thread each.

PNR_JOBS ?= 3
export PNR_JOBS

.PHONY: pnr pnr-report
pnr: adders cells
	$(PY) -m wuprefix.pnr

pnr-report: setup
	$(PY) -m wuprefix.pnr --report-only
