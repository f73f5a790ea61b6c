# Transistor sizing by the paper's method (issue 5, part 1): ngspice sweeps on
# the critical-path chains and cell benches with the kit models; writes the
# committed sizing.json and reports/sizing.md.  Included from the main
# Makefile, which defines PY and exports JOBS (parallel ngspice runs).

.PHONY: size size-report

size: setup
	$(PY) -m wuprefix.sizing

# Rewrite reports/sizing.md from the last run's records (build/sim/sizing).
size-report: setup
	$(PY) -m wuprefix.sizing --report-only
