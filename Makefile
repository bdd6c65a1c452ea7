# Wangle: the flow of architecture section 6. `make` is the main job (tables, sizing,
# the printed prediction-against-ngspice table); `make test` builds every netlist and
# layout from source, runs the sign-off whole and runs pytest.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
WANGLE := $(PYTHON) -m wangle
SPEC := specs/bbtia.toml
CONFIG := signoff/rxtile.toml

.PHONY: all setup tables size netlists layout extract signoff compare pytest test ci clean
all: tables size compare

# The packages of pyproject.toml into .venv; wangle itself runs from the tree
# (python -m wangle), so nothing is built.
setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $$(python3 -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")
	touch $@

include mk/*.mk

# Sizes are generated and committed; a fresh sizing that differs from the committed
# files means the committed sizes are stale.
size:
	$(WANGLE) size $(SPEC)
	git diff --exit-code --stat -- design/ || { echo "make size: committed sizes differ from a fresh sizing"; exit 1; }

extract: netlists layout
	signoff extract $(CONFIG) ngc_unit | tee build/extract.out
	test -s build/extracted/ngc_unit.spice

# The sign-off: only SIGNOFF PASS, its last line, is signed off; OPEN means every
# failing item stands on signoff/pending.
signoff: netlists layout
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.out
	tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make signoff: not PASS or OPEN"; exit 1; }

compare: extract
	$(WANGLE) compare $(SPEC)

pytest:
	$(PYTHON) -m pytest -q tests

test: netlists layout signoff pytest

ci: setup all test

clean:
	rm -rf build
