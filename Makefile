# ----------------------------------------------------------------------------
# Makefile    build and test the scarpad_hv library
# ----------------------------------------------------------------------------

VENV      ?= .venv
PYTHON    := $(VENV)/bin/python
# a stamp of our own: bin/python is a link, and touching it would touch the
# system interpreter that every other checkout's venv links to
VENV_DONE := $(VENV)/.installed
SCARPAD   := env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.cli
PYTEST    := env PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests
SIGNOFF   ?= signoff
RINGS     := $(SCARPAD) check rings --gds-dir build/gds
STAGE     := tools/stage

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all build lib verilog views overlay chain supplies test pytest row-cut rings io-xor pad-cells signoff pending study clean

# the overlay builder draws nothing, so it is left out of the drawing's sources
SOURCES   := $(shell find scarpad -name '*.py' -not -path 'scarpad/flow/*') rules/sg13g2.yaml
BUILT     := build/.built
EXTRACTED := build/extracted/.extracted
LIBERTY   := build/lib/.characterised
ROW_LIB   := build/lib/.rows
DRIVER_LIB := build/lib/.drivers
MODELS    := build/verilog/.written

PLATFORM  := build/platform/config.mk
FLOW_WORK := $(CURDIR)/build/flow
CHAIN     := build/chain/6_final.odb

# cells with a characterisation recipe; fill cells take only their area
ROW_CELLS := hinv_x2 hbuf_x4 htie hdff_x1
FILLS     := hfill_1 hfill_2 hfill_4
DRIVERS   := odrv_dmin odrv_d1u odrv_d5u
# extracted for the hand pairs, not characterised
CLAMPS    := rclamp igg

all: build lib verilog

# Python environment
$(VENV_DONE): pyproject.toml
	$(STAGE) venv fixed python3 -m venv $(VENV)
	$(STAGE) pip fixed $(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check \
	    "gdstk>=0.9" numpy "PyYAML>=6" "klayout>=0.30" "pytest>=7"
	touch $@

# Layout and abstracts
build: $(BUILT)

$(BUILT): $(VENV_DONE) $(SOURCES)
	$(STAGE) draw fixed $(SCARPAD) build --out build
	touch $@

# Extracted netlists and Liberty at every locked corner
lib: $(LIBERTY)

# the drivers' leakage comes from their capacitance-only netlists, kept in dc/
$(EXTRACTED): $(BUILT)
	$(STAGE) extract-dc fixed $(SIGNOFF) extract signoff/scarpad_dc.toml $(DRIVERS)
	mkdir -p build/extracted/dc
	for cell in $(DRIVERS); do mv build/extracted/$$cell.spice build/extracted/dc/; done
	$(STAGE) extract fixed $(SIGNOFF) extract signoff/scarpad.toml $(ROW_CELLS) $(DRIVERS) $(CLAMPS)
	touch $@

$(ROW_LIB): $(EXTRACTED) signoff/scarpad.limits.toml
	$(STAGE) char-rows pooled $(SCARPAD) characterise --out build/lib $(ROW_CELLS) $(FILLS)
	touch $@

$(DRIVER_LIB): $(EXTRACTED) signoff/scarpad.limits.toml
	$(STAGE) char-odrv pooled $(SCARPAD) characterise --out build/lib $(DRIVERS)
	touch $@

$(LIBERTY): $(ROW_LIB) $(DRIVER_LIB)
	$(STAGE) liberty fixed $(SCARPAD) liberty --out build/lib
	touch $@

# Verilog models, with specify delays from the committed Liberty
verilog: $(MODELS)

$(MODELS): $(VENV_DONE) $(SOURCES) $(wildcard lib/*.lib) $(wildcard verilog/functions/*.v)
	$(STAGE) verilog fixed $(SCARPAD) verilog --lib lib --out build/verilog
	touch $@

# Platform overlay of the kit's ORFS platform, with the committed views
overlay: $(PLATFORM)

$(PLATFORM): $(BUILT) $(wildcard scarpad/flow/*.py) $(wildcard lef/*.lef) $(wildcard lib/*.lib)
	$(STAGE) overlay fixed $(SCARPAD) overlay --out build/platform

# Routed chain block; every route starts from an empty work folder, because
# the flow's own dependencies do not cover the overlay's scripts
chain: $(CHAIN)

$(CHAIN): $(PLATFORM) $(wildcard flow/chain/*)
	rm -rf $(FLOW_WORK)/*/ihp-sg13g2/chain build/chain
	mkdir -p $(FLOW_WORK) build/chain
	$(STAGE) route fixed $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/chain/config.mk \
	    WORK_HOME=$(FLOW_WORK) NUM_CORES=2 all generate_abstract > $(FLOW_WORK)/chain.log 2>&1 \
	    || { tail -n 30 $(FLOW_WORK)/chain.log; exit 1; }
	cd $(FLOW_WORK)/results/ihp-sg13g2/chain/base && cp 6_final.gds 6_final.def 6_final.v chain.lef 6_final.odb $(CURDIR)/build/chain/
	$(SCARPAD) schematic build/chain/6_final.v --out build/chain/chain.spice

# Supply pins of the block cells inside the routed blocks, by metal alone
supplies: $(CHAIN)
	$(STAGE) supplies fixed $(SCARPAD) check pads build/chain/6_final.gds

# Copy built views over the committed ones, after a change that moves them
views: all
	cp build/lef/*.lef lef/
	cp build/schematics/*.spice schematics/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Tests and sign-off; the hand pairs that read signoff's figures run after it,
# with the second simulation of the odrv disable arcs, which no spec row runs,
# and the die's configuration after the library's
test: all chain
	$(STAGE) pytest fixed $(PYTEST) -m "not signoff_figures"
	$(STAGE) rings fixed $(RINGS)
	$(STAGE) supplies fixed $(SCARPAD) check pads build/chain/6_final.gds
	$(STAGE) signoff pooled $(SIGNOFF) run signoff/scarpad.toml
	$(STAGE) disable-sim pooled $(SIGNOFF) sim signoff/scarpad.toml odrv_disable
	$(STAGE) hand fixed $(PYTEST) -m signoff_figures
	$(SCARPAD) bench-times rclamp_edge rclamp_ramp rclamp_hold odrv_noise igg_pass igg_clamp
	$(STAGE) io-xor fixed $(SCARPAD) check io-xor --out build/io_xor.csv
	$(STAGE) signoff-die pooled $(SIGNOFF) run signoff/die.toml
	$(STAGE) pad-cells fixed $(MAKE) --no-print-directory pad-cells
	@$(MAKE) --no-print-directory pending

pytest: $(VENV_DONE)
	$(PYTEST)

# Stand-in for the cut rows that signoff's abutment array never places
row-cut: $(VENV_DONE)
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests/test_row_cut.py

# Guard rings of the output drivers and the clamps
rings: build
	$(RINGS)

# No library cell equals a cell of the kit's sg13g2_io
io-xor: build
	$(SCARPAD) check io-xor --out build/io_xor.csv

# Stand-in for signoff's lvs and pin count, which refuse cells with no device
pad-cells: build
	$(SIGNOFF) extract signoff/die.toml bondpad sealring
	$(SCARPAD) check device-free bondpad sealring

signoff: all chain
	$(SIGNOFF) run signoff/scarpad.toml
	$(SIGNOFF) run signoff/die.toml
	@$(MAKE) --no-print-directory pending

# Kit comparisons of odrv, rclamp and igg, rclamp's feed points and the pad
# noise margin sweep, outside CI: reports and plots under doc/
study: $(EXTRACTED)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check "matplotlib>=3.5"
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.studies.kit_odrv --out doc
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.studies.plot_iv doc/study_odrv_kit_iv.csv doc/study_odrv_kit_iv.png
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.studies.kit_rclamp --out doc
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.studies.plot_edge doc/study_rclamp_edge.csv doc/study_rclamp_edge.png
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.studies.rclamp_feeds --out doc
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.studies.kit_igg --out doc
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.studies.plot_clamp doc/study_igg_clamp.csv doc/study_igg_clamp.png
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.studies.noise_study --out doc
	env PYTHONPATH=$(CURDIR) $(PYTHON) -m scarpad.studies.plot_noise doc/study_noise_margin.csv doc/study_noise_margin.png

pending:
	@echo "---- signoff/pending ----"
	@grep -v -E '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
