# Kogge-Stone adders at gate level (issue 4): netlists, cell models, static
# reference, and the logic report.  Included from the main Makefile, which
# defines PY.  PDK and TMPDIR are set for Yosys/ABC (abc writes temp files).

ADDERS_ENV := PDK=ihp-sg13g2 TMPDIR=/tmp

.PHONY: adders logic-report

# DRIVE=1|2|4 forces one drive on every cell that has it (files <tree><n>_<style>_d<drive>.v);
# the default, auto, lets the generator choose each cell's drive (wuprefix.tree.drives).
DRIVE ?= auto
adders:
	$(ADDERS_ENV) $(PY) -m wuprefix.tree.build build/adders --drive $(DRIVE)

logic-report:
	$(ADDERS_ENV) $(PY) -m wuprefix.tree.report --build build/adders --out reports/logic.md
