# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for the self-test sequencer on ihp-sg13g2
# ----------------------------------------------------------------------------

# Read by the stock flow's Makefile as DESIGN_CONFIG (benches/flow.sh). Paths
# count from this file's folder, so the flow can run from $FLOW_HOME.
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/..)

export DESIGN_NAME     = selftest_seq
export DESIGN_NICKNAME = selftest_seq
export PLATFORM        = ihp-sg13g2
export NUM_CORES       = 2

# ----------------------------------------------------------------------------
# Synthesis: SystemVerilog through Yosys's built-in read_slang
# ----------------------------------------------------------------------------

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/selftest_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc

# The SDC again after the clock tree, under a name of the project's own:
# the flow unsets SDC_FILE before then.
export SEQ_SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners: the flow times and repairs both, setup and hold
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The power ring wants a core of 100 um or more, 20 um inside the die. The
# floorplan snaps rows to 3.78 um from the die's edge, so the core starts
# 6 rows up (22.68 um) and holds 27 of them (102.06 um); in x it is 209
# sites of 0.48 um (100.32 um) from 20.16 um. Both corners lie on the
# 0.48 um by 0.42 um track grid.
export DIE_AREA  = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74

# 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' pin grid
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# A few hundred square microns of cells in a 100 um core: a moderate target
# density keeps them together, so wires stay short
export PLACE_DENSITY = 0.60

# ----------------------------------------------------------------------------
# Clock tree: Liberty's fanout limit of 8 holds for the clock too
# ----------------------------------------------------------------------------

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# no decap cells, only fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Metal fill for the deck's density rules, in the core and in the band
# around it (margin_fill.tcl). The platform's fill rules (2 by 5 um shapes,
# 1.2 um apart) leave Metal1 to Metal4 under 35 % even so, and flow/fill.json
# packs 4, 2 and 1 um squares 1 um apart instead. Metal1 fill keeps 0.6 um
# from other metal to fit between the cell rails. The platform sets
# FILL_CONFIG after this file is read, hence the override.
export USE_FILL             = 1
override FILL_CONFIG       := $(SEQ_FLOW_DIR)/fill.json
export FILL_CONFIG
export PRE_DENSITY_FILL_TCL = $(SEQ_FLOW_DIR)/margin_fill.tcl
