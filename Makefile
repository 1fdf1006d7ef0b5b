DESIGN := miller_opamp
# a design's spec is specs/DESIGN.toml, or for the test designs tests/cases/DESIGN.toml
SPEC = $(if $(wildcard specs/$(DESIGN).toml),specs/$(DESIGN).toml,tests/cases/$(DESIGN).toml)
BUILD = build/$(DESIGN)
CONFIG = signoff/$(DESIGN).toml
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
# the views need only the standard library, so they run without the test environment
HAZSIZE := PYTHONPATH=src $(PYTHON) -m hazsize.cli

.PHONY: all tables size optimize study-check record-check prediction views layout layout-check signoff test update-views clean

all: signoff

$(VENV)/installed: requirements.lock
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { echo "hazsize needs Python 3.11 as $(PYTHON)"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --require-hashes -r requirements.lock
	touch $@

tables:
	$(HAZSIZE) tables

# the hand sizing, into the build folder beside the committed record rather than over it
size: tables
	$(HAZSIZE) size $(SPEC) --hand

# the optimizer, from the hand sizing to the committed record; CI never runs it
optimize: $(VENV)/installed tables
	PYTHONPATH=src $(PY) -m hazsize.cli size $(SPEC)$(if $(TRIALS), --trials $(TRIALS))

# The default study of every test design, each in a scratch folder of its own that is cleared first. A study
# without a feasible trial is printed and the next goes on. A run that ends without its study line, or fails
# after a feasible one, has crashed.
STUDY_DESIGNS = $(foreach name,$(notdir $(wildcard designs/*)),$(if $(wildcard tests/cases/$(name).toml),$(name)))
STUDY_CHECK = build/study-check

study-check: $(VENV)/installed tables
	@crashed=""; \
	for name in $(STUDY_DESIGNS); do \
		scratch=$(STUDY_CHECK)/$$name; rm -rf $$scratch; mkdir -p $$scratch; \
		PYTHONPATH=src $(PY) -m hazsize.cli size tests/cases/$$name.toml --out $$scratch/sizing.toml \
			--study $$scratch/study.sqlite3 --runs $$scratch/runs$(if $(TRIALS), --trials $(TRIALS))$(if \
			$(WORKERS), --workers $(WORKERS)) > $$scratch/size.log 2>&1; \
		status=$$?; line=$$(grep '^study: ' $$scratch/size.log | tail -n 1); \
		case "$$status:$$line" in \
			0:study:*|*:"study: no feasible trial"*) echo "$$name $$line";; \
			*) echo "$$name crashed (exit status $$status), see $$scratch/size.log:"; tail -n 3 $$scratch/size.log; \
				crashed="$$crashed $$name";; \
		esac; \
	done; \
	if [ -n "$$crashed" ]; then echo "study-check: crashed:$$crashed"; exit 1; fi

# the committed record's stored figures against a new simulation of its schematic at every corner
record-check: $(VENV)/installed
	PYTHONPATH=src $(PY) -m hazsize.cli record-check $(SPEC)

# the engine's figures of the committed record against ngspice at tt; FIGURES holds only those to their bounds
prediction: tables
	$(HAZSIZE) predict $(SPEC)$(foreach figure,$(FIGURES), --figure $(figure))

views:
	$(HAZSIZE) netlist $(SPEC)
	$(HAZSIZE) benches $(SPEC)

layout:
	$(HAZSIZE) layout $(SPEC)

# guard rings, dummies and common centroid, read from the built GDS
layout-check: $(VENV)/installed layout
	PYTHONPATH=src $(PY) -m hazsize.cli layout-check $(SPEC)

signoff: views layout
	$(HAZSIZE) configuration $(SPEC)
	signoff run $(CONFIG)

# Two studies on the extracted netlist, outside CI, each writing its report into doc/: op, loop and slew at every
# crossing of process, supply, temperature and passives, and the input common-mode range at every sign-off corner.
# Each runs 4 simulations at once unless WORKERS is given.
.PHONY: crossings common-mode

crossings: layout
	signoff extract $(CONFIG)
	$(HAZSIZE) crossings $(SPEC)$(if $(WORKERS), --workers $(WORKERS))

common-mode: layout
	signoff extract $(CONFIG)
	$(HAZSIZE) common-mode $(SPEC)$(if $(WORKERS), --workers $(WORKERS))

test: $(VENV)/installed
	PYTHONPATH=src $(PY) -m pytest -q

# after a change to the record or a generator, refresh the committed views
update-views: views layout
	cp $(BUILD)/views/$(DESIGN).spice designs/$(DESIGN)/$(DESIGN).spice
	cp $(BUILD)/$(DESIGN).lef designs/$(DESIGN)/$(DESIGN).lef

clean:
	rm -rf build
