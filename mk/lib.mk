# Liberty (issue 6): NLDM characterisation of every cell with ngspice on the
# extracted netlists (schematic where a cell has no layout yet), at the kit's
# typ_1p20V_25C and slow_1p08V_125C corners.  Writes views/wuprefix_<corner>.lib
# (committed) and build/lib/ (decks, JSON record).  JOBS sets the processes.

.PHONY: lib
lib: extract
	$(PY) -m wuprefix.liberty.generate

# Project cells against kit cells of the same function (area, delay, leakage).
.PHONY: views-report
views-report: setup
	$(PY) -m wuprefix.liberty.compare
