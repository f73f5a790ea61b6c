# One generated adder, and the whole matrix (issue 15).  Included from the
# main Makefile, which defines PY and exports PDK.
#
#   make adder N=32 TREE=bk STYLE=oe     (STYLE=static: the static reference)
#   make adder N=8 TREE=ks STYLE=oe DRIVE=2   (every cell that has it at drive 2;
#                            default DRIVE=1; DRIVE=auto: each cell by logical effort)
#
# builds build/adders/<tree><n>_<style>.v, runs its gate-level checks
# (wuprefix.tree.check), places, routes and signs it off (wuprefix.pnr.adder;
# design folder generated from pnr/adder/ unless pnr/<design>/ exists), then
# ADDER_COMPARE: its comparison row (wuprefix.compare --design: the routed
# design in ngspice at typ, slow and fast, stored in reports/compare_matrix.json,
# and the matrix section of reports/compare.md rewritten).
# `make matrix` does every tree x n in {8,16,32} x style and the static
# reference per n, PNR_JOBS at a time, rewrites reports/pnr.md, then the
# comparison rows of every design, COMPARE_JOBS ngspice processes at a time.

ADDER_CORES ?= 2
# The design name wuprefix.pnr.designs gives: none at drive 1 (the default),
# _d<drive> for another forced drive (the static adder: its kit drive 2), _auto
# for drives chosen by the generator (the static adder: its drive 1).
ADDER_DRIVE  = $(filter-out 1,$(or $(DRIVE),1))
ADDER_STATIC = $(if $(filter static,$(STYLE)),$(filter-out auto AUTO,$(ADDER_DRIVE)))
ADDER_SUFFIX = $(if $(filter static,$(STYLE)),$(addprefix _d,$(ADDER_STATIC)),$(if $(filter auto AUTO,$(ADDER_DRIVE)),_auto,$(addprefix _d,$(ADDER_DRIVE))))
ADDER_DESIGN = $(if $(filter static,$(STYLE)),ks,$(TREE))$(N)_$(STYLE)$(ADDER_SUFFIX)
ADDER_COMPARE ?= $(PY) -m wuprefix.compare --design $(ADDER_DESIGN) --jobs $(ADDER_CORES)

.PHONY: adder matrix
adder: setup extract
	@test -n "$(N)" -a -n "$(TREE)" -a -n "$(STYLE)" || \
	  { echo "usage: make adder N=<width> TREE=<ks|bk|hc> STYLE=<dom|d3l|oe|static> [DRIVE=1|2|4|auto]"; exit 2; }
	TMPDIR=/tmp $(PY) -m wuprefix.pnr.adder --tree $(TREE) --n $(N) --style $(STYLE) --drive $(DRIVE) --cores $(ADDER_CORES)
	$(ADDER_COMPARE)

matrix: setup extract
	TMPDIR=/tmp $(PY) -m wuprefix.pnr.matrix
	$(PY) -m wuprefix.compare --matrix --jobs $(COMPARE_JOBS)
	$(MAKE) logic-report
