# Kogge-Stone adders at gate level (issue 4): netlists, cell models, static
# reference, and the logic report.  Included from the main Makefile, which
# defines PY.  PDK and TMPDIR are set for Yosys/ABC (abc writes temp files).

ADDERS_ENV := PDK=ihp-sg13g2 TMPDIR=/tmp

.PHONY: adders logic-report

# DRIVE=1 (the default: files <tree><n>_<style>.v), 2 or 4 forces one drive on
# every cell that has it (files <tree><n>_<style>_d<drive>.v); DRIVE=auto lets the
# generator choose each cell's drive (<tree><n>_<style>_auto.v; wuprefix.tree.drives).
DRIVE ?= 1
adders:
	$(ADDERS_ENV) $(PY) -m wuprefix.tree.build build/adders --drive $(DRIVE)

logic-report:
	$(ADDERS_ENV) $(PY) -m wuprefix.tree.report --build build/adders --out reports/logic.md
