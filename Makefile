CELL := miller_opamp
BUILD := build/$(CELL)
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
# the views need only the standard library, so they run without the test environment
HAZSIZE := PYTHONPATH=src $(PYTHON) -m hazsize.cli

.PHONY: all tables size optimize record-check prediction views layout layout-check signoff test update-views clean

all: signoff

$(VENV)/installed: requirements.lock
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { echo "hazsize needs Python 3.11 as $(PYTHON)"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --require-hashes -r requirements.lock
	touch $@

tables:
	$(HAZSIZE) tables

# the hand sizing of the default spec, beside the committed record rather than over it
size: tables
	$(HAZSIZE) size specs/$(CELL).toml --hand --out $(BUILD)/hand/sizing.toml

# the optimizer, from the hand sizing to the committed record; CI never runs it
optimize: $(VENV)/installed tables
	PYTHONPATH=src $(PY) -m hazsize.cli size specs/$(CELL).toml

# the committed record's stored figures against a new simulation of its schematic at every corner
record-check: $(VENV)/installed
	PYTHONPATH=src $(PY) -m hazsize.cli record-check

# the engine's figures of the committed record against ngspice at tt
prediction: tables
	$(HAZSIZE) predict

views:
	$(HAZSIZE) netlist --out $(BUILD)/views/$(CELL).spice
	$(HAZSIZE) benches

layout:
	$(HAZSIZE) layout

# guard rings, dummies and common centroid, read from the built GDS
layout-check: $(VENV)/installed layout
	PYTHONPATH=src $(PY) -m hazsize.layout_check --gds $(BUILD)/$(CELL).gds --record designs/$(CELL)/sizing.toml

signoff: views layout
	signoff run signoff/$(CELL).toml

test: $(VENV)/installed
	PYTHONPATH=src $(PY) -m pytest -q

# after a change to the record or a generator, refresh the committed views
update-views: views layout
	cp $(BUILD)/views/$(CELL).spice designs/$(CELL)/$(CELL).spice
	cp $(BUILD)/$(CELL).lef designs/$(CELL)/$(CELL).lef

clean:
	rm -rf build
