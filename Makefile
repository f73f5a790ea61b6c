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

.PHONY: all setup rules netlists simcells test test-fast clean
all: setup rules netlists simcells adders logic-report cells layout-report pictures extract lef lib views-report pnr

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

test: setup
	$(PY) -m pytest -q

test-fast: setup
	$(PY) -m pytest -q -m "not tools"

clean:
	rm -rf build/rules.json build/netlists build/sim

-include mk/*.mk
