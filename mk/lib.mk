# Liberty (issues 6, 11): NLDM 7x7 characterisation of every cell with ngspice
# on the extracted netlists (Magic, C with coupling), at the kit's
# typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C corners, every arc in
# every legal side-input state; each table is their per-point envelope.
# Writes views/wuprefix_<corner>.lib and reports/arc_vectors.md (committed)
# and build/lib/ (decks, JSON record).  JOBS sets the processes.

.PHONY: lib arc-vectors pex-check
lib: extract
	$(PY) -m wuprefix.liberty.generate

# Write every arc's legal side-input states into src/wuprefix/liberty/vectors.py
# (the table lib, the check and the header read; no simulation).  Run it when a
# cell is added or its networks or the trees change.
arc-vectors: setup
	$(PY) -m wuprefix.liberty.tablegen

# Magic against klayout-pex on one cell (reports/pex_check.md).  klayout-pex
# needs Python 3.12: its own venv in build/kpex.
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python3.12
KPEX_VENV := build/kpex
$(KPEX_VENV)/.stamp:
	@test -x "$(PY312)" || { echo "error: Python 3.12 not found at PY312=$(PY312)"; exit 2; }
	$(PY312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q klayout-pex==0.6.12
	touch $@

pex-check: extract $(KPEX_VENV)/.stamp
	$(PY) -m wuprefix.liberty.pexcheck

# Project cells against kit cells of the same function (area, delay, leakage).
.PHONY: views-report
views-report: setup
	$(PY) -m wuprefix.liberty.compare
