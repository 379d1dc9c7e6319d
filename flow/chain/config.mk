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
# grid (0.42 um); nine rows of 5.04 um.
export DIE_AREA  = 0 0 67.20 55.44
export CORE_AREA = 4.80 5.04 62.40 50.40

# Place and route
export PLACE_DENSITY     = 0.60
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal4
export OR_SEED           = 1

# Timing-driven placement starts by removing every buffer of the netlist,
# the clock buffer included, so it is off; the block has 15 ns of slack.
export GPL_TIMING_DRIVEN = 0
