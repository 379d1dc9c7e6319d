# ----------------------------------------------------------------------------
# Makefile    build and test the scarpad_hv library
# ----------------------------------------------------------------------------

VENV      ?= .venv
PYTHON    := $(VENV)/bin/python
SCARPAD   := env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.cli
PYTEST    := env PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests
SIGNOFF   ?= signoff
STAGE     := tools/stage

export PDK_ROOT ?= /opt/pdk

.PHONY: all build views test pytest row-cut rings signoff pending clean

SOURCES   := $(shell find scarpad -name '*.py') rules/sg13g2.yaml
BUILT     := build/.built

all: build

# Python environment
$(PYTHON): pyproject.toml
	$(STAGE) venv fixed python3 -m venv $(VENV)
	$(STAGE) pip fixed $(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check \
	    "gdstk>=0.9" numpy "PyYAML>=6" "klayout>=0.30" "pytest>=7"
	touch $(PYTHON)

# Layout and abstracts
build: $(BUILT)

$(BUILT): $(PYTHON) $(SOURCES)
	$(STAGE) draw fixed $(SCARPAD) build --out build
	touch $@

# Copy built views over the committed ones, after a change that moves them
views: build
	cp build/lef/*.lef lef/
	cp build/schematics/*.spice schematics/

# Tests and sign-off
test: build
	$(STAGE) pytest fixed $(PYTEST)
	$(STAGE) rings fixed $(SCARPAD) check rings --gds-dir build/gds
	$(STAGE) signoff pooled $(SIGNOFF) run signoff/scarpad.toml
	@$(MAKE) --no-print-directory pending

pytest: $(PYTHON)
	$(PYTEST)

# Stand-in for the cut rows that signoff's abutment array never places
row-cut: $(PYTHON)
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests/test_row_cut.py

# Guard rings of the output drivers
rings: build
	$(SCARPAD) check rings --gds-dir build/gds

signoff: build
	$(SIGNOFF) run signoff/scarpad.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "---- signoff/pending ----"
	@grep -v -E '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
