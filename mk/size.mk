# Transistor sizing by the paper's method (issue 5, part 1): ngspice sweeps on
# the critical-path chains and cell benches with the kit models; writes the
# committed sizing.json and reports/sizing.md.  Included from the main
# Makefile, which defines PY and exports JOBS (parallel ngspice runs).

.PHONY: size size-report size-drives

size: setup
	$(PY) -m wuprefix.sizing

# Rewrite reports/sizing.md from the last run's records (build/sim/sizing).
size-report: setup
	$(PY) -m wuprefix.sizing --report-only

# The drive-2 and -4 widths alone (the last step of `make size`), on the
# committed drive-1 widths; rewrites their section of reports/sizing.md.
size-drives: setup
	$(PY) -m wuprefix.sizing --drives-only
