# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of the chain block
# ----------------------------------------------------------------------------

CHAIN_DIR   := $(abspath $(dir $(DESIGN_CONFIG)))
SCARPAD_DIR := $(abspath $(CHAIN_DIR)/../..)

export DESIGN_NAME  = chain
export PLATFORM     = ihp-sg13g2
export PLATFORM_DIR = $(SCARPAD_DIR)/build/platform

# structural netlist of row cells, so synthesis is skipped
export SYNTH_NETLIST_FILES = $(CHAIN_DIR)/chain.v
export SDC_FILE            = $(CHAIN_DIR)/chain.sdc

# Floorplan
# Both corners sit on the site grid (0.48 um) and on the Metal1 track
# grid (0.42 um); fifteen rows of 5.04 um.
export DIE_AREA  = 0 0 81.60 85.68
export CORE_AREA = 4.80 5.04 76.80 80.64

# The output driver cuts rows 3 to 13; its bottom edge lies on a VDD rail.
export MACRO_PLACEMENT_TCL = $(CHAIN_DIR)/macros.tcl

# Place and route
export PLACE_DENSITY     = 0.60
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal4
export OR_SEED           = 1

# Timing-driven placement starts by removing every buffer of the netlist,
# the clock buffer included, so it is off; the block has 15 ns of slack.
export GPL_TIMING_DRIVEN = 0
