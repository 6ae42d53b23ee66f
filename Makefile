# iris-entropy: `make` installs what the project imports and builds every view;
# `make test` runs the whole check.  See README.md.
SHELL := /bin/bash
PY_BASE ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
NPROC   ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv tools build test test-fast delay-model primitives-report liberty flow-block unmet release clean

all: build

$(STAMP): requirements.txt pyproject.toml
	$(PY_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	$(PY) -m pip install -q --no-deps -e .
	touch $(STAMP)

venv: $(STAMP)

tools: venv kpex
	$(PY) -m iris_entropy.cli check-tools

build: tools
	$(PY) -m iris_entropy.cli build

# make test regenerates every committed Liberty bit for bit (row cells 5 corners,
# HBT blocks 4): see tests/test_liberty_regen.py.
test: build
	$(PY) -m pytest -n $(NPROC) --dist loadgroup -ra tests

test-fast: venv
	$(PY) -m pytest -n $(NPROC) -m "not slow" tests

primitives-report: venv
	$(PY) -m iris_entropy.cli report-primitives

delay-model: venv
	$(PY) -m iris_entropy.cli delay-model

# Row-cell Liberty, five corners, from ngspice on the extracted netlists (lib/).
liberty: venv
	$(PY) -m iris_entropy.rowcells.liberty

# The routed ORFS block (flow/iris_block) with its DRC, LVS and STA, by hand.
flow-block: venv
	$(PY) -m iris_entropy.rowcells.flow_block

# UNMET.md, the figures not yet met, from what the reports and datasheets commit.
unmet: venv
	$(PY) -m iris_entropy.unmet

# Tags VERSION only when UNMET.md holds no row (today it refuses: tests/test_unmet.py).
VERSION ?= v$(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
release: venv
	$(PY) -m iris_entropy.release $(VERSION)

clean:
	rm -rf build

# klayout-pex does not install on Python 3.11: it gets a venv of its own on the
# machine's pyenv Python 3.12.1 (see scripts/install_kpex.sh).
KPEX_STAMP := .venv-kpex/.installed
$(KPEX_STAMP): scripts/install_kpex.sh
	bash scripts/install_kpex.sh .venv-kpex
	touch $(KPEX_STAMP)
kpex: $(KPEX_STAMP)
