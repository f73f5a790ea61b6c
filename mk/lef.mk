# LEF views (issue 6, part 1): views/wuprefix_sites.lef (SITE DoubleSite; single-height
# cells use the kit's CoreSite) and
# views/<cell>/<cell>.lef from build/cells/<cell>.gds, then the LEF-vs-GDS check.
# Included from the main Makefile, which defines PY and exports PDK.

.PHONY: lef lefcheck

lef: cells
	$(PY) -m wuprefix.layout.lef
	$(PY) -m wuprefix.verify.lefcheck

# The check alone, on the committed views and the built cells.
lefcheck: setup
	$(PY) -m wuprefix.verify.lefcheck
