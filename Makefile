# linkpad: one Makefile drives it all.  build/ holds every generated file.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PY_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CELLS := $(notdir $(wildcard cells/linkpad_*))
export PYTHONPATH := $(CURDIR)

.PHONY: all install test cells kit drc lvs pex sim views clean report release

all: install cells kit report      ## build and verify every cell, write figures, kit comparison rows

$(VENV)/.ok: requirements.txt
	$(PY_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

install: $(VENV)/.ok

test: install                      ## the test suite (what CI runs)
	cd tests && ../$(PY) -m pytest -q -n $(JOBS) --dist loadgroup --ignore=test_demo_chip.py $(PYTEST_ARGS)

cells: install
	$(PY) -m linkpad.cli all $(CELLS)

drc lvs pex sim views: install
	$(PY) -m linkpad.cli $@ $(CELL)

kit: install                       ## the kit's own supply-pad clamps on the clamp benches (datasheet rows)
	$(PY) -m linkpad.cli kit

report: install
	$(PY) -m linkpad.cli report

clean:
	rm -rf build

release:                           ## tag a release with the views; refused while UNMET.md holds a row (or is missing or garbled: linkpad/release.py)
	@$(PY_BASE) -m linkpad.release UNMET.md || exit 1; \
	test -n "$(VERSION)" || { echo "give VERSION=x.y"; exit 1; }; \
	git diff --quiet || { echo "release refused: uncommitted changes"; exit 1; }; git tag -a v$(VERSION) -m "linkpad $(VERSION)"

.PHONY: shield
shield: install                    ## issue 14: shield or space the LVDS pair (line models by Magic, K grid by ngspice, eye in the extracted loop) -> build/shield/
	$(PY) -m linkpad.sim.shield

.PHONY: demo
demo: install                      ## LVDS demonstrator chip (blocks/lvds_demo): ORFS flow, whole-chip DRC/LVS, STA, extracted loop,
	                                   ## audited against tests/cases/lvds_demo.toml and UNMET.md (its own pytest session: 25-58 min on 2 cores, docs/ci-report.md)
	cd tests && NUM_CORES=$${NUM_CORES:-2} ../$(PY) -m pytest -q test_demo_chip.py
