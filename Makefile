# wuprefix-dynamic-study: one target per stage; `make` builds and reports,
# `make test` runs every check.  Kit paths live in src/wuprefix/kit.py.
SHELL   := /bin/bash
PY_BASE ?= /root/.pyenv/versions/3.11.7/bin/python3.11
VENV    := build/venv
PY      := PYTHONPATH=src $(VENV)/bin/python
# The shell's PDK=sky130A breaks the kit's ngspice models; force this kit.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp
JOBS    ?= $(shell nproc)
export JOBS

.PHONY: all setup rules netlists simcells test test-fast release clean
all: setup rules netlists simcells adders logic-report cells layout-report pictures extract lef lib views-report pnr compare

setup: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	@test -x "$(PY_BASE)" || { echo "error: Python 3.11 not found at PY_BASE=$(PY_BASE)"; exit 2; }
	$(PY_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

rules: setup
	$(PY) -m wuprefix.rules build/rules.json

netlists: setup
	$(PY) -m wuprefix.netlists

simcells: setup
	$(PY) -m wuprefix.spice.simcells

# Every test, every marker: what CI (.ci/run) runs.  Nothing is skipped;
# what is not yet met is a row of UNMET.md (tests/test_skip_policy.py).
test: setup
	$(PY) -m pytest -q

# Developer convenience only, NOT what CI runs: leaves out the tests marked
# `tools` (kit DRC/LVS, ngspice, OpenSTA).  A pass here proves nothing for CI.
test-fast: setup
	@echo "test-fast: a developer subset (no 'tools' tests); CI runs 'make test'"
	$(PY) -m pytest -q -m "not tools"

# Refuses, naming the rows, while UNMET.md holds one; then builds the whole
# matrix (`make matrix`: trees x n in {8,16,32} x styles, static reference
# per n, each checked, routed and signed off; mk/adder.mk), commits the
# reports it rewrote, packages that commit and tags it.
UNMET   ?= UNMET.md
VERSION := $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
release: setup
	$(PY) -m wuprefix.unmet gate $(UNMET)
	@git diff --quiet HEAD || { echo "error: uncommitted changes; release packages HEAD"; exit 1; }
	$(MAKE) matrix
	git add reports
	git diff --cached --quiet || git commit -q -m "Release $(VERSION): reports of the full matrix (make matrix)"
	mkdir -p build/release
	git archive --format=tar.gz --prefix=wuprefix-$(VERSION)/ -o build/release/wuprefix-$(VERSION).tar.gz HEAD
	git tag -a v$(VERSION) -m "wuprefix-dynamic-study $(VERSION)"

clean:
	rm -rf build/rules.json build/netlists build/sim

-include mk/*.mk
