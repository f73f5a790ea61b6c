# One generated adder, and the whole matrix (issue 15).  Included from the
# main Makefile, which defines PY and exports PDK.
#
#   make adder N=32 TREE=bk STYLE=oe     (STYLE=static: the static reference)
#   make adder N=8 TREE=ks STYLE=oe DRIVE=2   (every cell that has it at drive 2;
#                                        default DRIVE=auto: by logical effort)
#
# builds build/adders/<tree><n>_<style>.v, runs its gate-level checks
# (wuprefix.tree.check), places, routes and signs it off (wuprefix.pnr.adder;
# design folder generated from pnr/adder/ unless pnr/<design>/ exists), then
# runs ADDER_COMPARE, the hook for its comparison row.
# `make matrix` does every tree x n in {8,16,32} x style and the static
# reference per n, PNR_JOBS at a time, and rewrites reports/pnr.md.

ADDER_CORES ?= 2
# The comparison row: `make compare` (issue 13) is not on main yet.  When it
# lands, this becomes its one-design entry, e.g.
#   ADDER_COMPARE = $(PY) -m wuprefix.compare $(TREE)$(N)_$(STYLE)
ADDER_COMPARE ?= @echo "adder: comparison row not built: make compare (issue 13) has not landed (UNMET.md make-adder)"

.PHONY: adder matrix
adder: setup cells
	@test -n "$(N)" -a -n "$(TREE)" -a -n "$(STYLE)" || \
	  { echo "usage: make adder N=<width> TREE=<ks|bk|hc> STYLE=<dom|d3l|oe|static> [DRIVE=auto|1|2|4]"; exit 2; }
	TMPDIR=/tmp $(PY) -m wuprefix.pnr.adder --tree $(TREE) --n $(N) --style $(STYLE) --drive $(DRIVE) --cores $(ADDER_CORES)
	$(ADDER_COMPARE)

matrix: setup cells
	TMPDIR=/tmp $(PY) -m wuprefix.pnr.matrix
	$(MAKE) logic-report
