# ------------------------------------------------------------------------------
# common.mk    stock-flow settings shared by both tops
# ------------------------------------------------------------------------------

FLOW_FOLDER  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)

export PLATFORM           = ihp-sg13g2
export DESIGN_NICKNAME    = $(DESIGN_NAME)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_FOLDER)/$(DESIGN_NAME)/$(DESIGN_NAME).sdc

# synthesis aims at the 250 MHz clocks, the fastest of both tops
export ABC_CLOCK_PERIOD_IN_PS = 4000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Both corners are repaired together, so hold is fixed at fast and setup at slow.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export OR_SEED            = 1

# The floorplan's repair_timing works on wire-load estimates with the reset
# nets still unbuffered, and on lustrel_tx it ran 880 passes without moving
# the worst slack. Taking out ABC's buffers skips it, and repair_design
# buffers what the placed netlist needs.
export REMOVE_ABC_BUFFERS = 1

export MAKE_TRACKS        = $(FLOW_FOLDER)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_FOLDER)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty limits every cell to a fanout of 8, which binds the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Branches shorter than the buffer distance got no buffer at their end, so in
# rx_lane the first CKW buffers drove the sixteen buffers five levels down.
# A buffer is placed at every branch end of 10 um or more. These are the
# stock arguments with that distance added.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -distance_between_buffers $(CTS_BUF_DISTANCE) \
                            -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                            -branching_point_buffers_distance 10

# The port budgets follow the tree, so the repair after the tree runs in
# tree_timing.tcl on the SDC read again, under a name the flow keeps.
export SKIP_CTS_REPAIR_TIMING = 1
export SDC_AFTER_TREE     = $(SDC_FILE)
export POST_CTS_TCL       = $(FLOW_FOLDER)/tree_timing.tcl

# ------------------------------------------------------------------------------
# Route and fill
# ------------------------------------------------------------------------------

# Decap cells break rule M1.b in the kit's DRC deck, so only fill cells are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Pin access looks for one access point a pin, not three. It runs in the
# global route, in the detailed route and again after every antenna repair,
# and on one rx_lane the search for three took 120 CPU-s against 14 s for
# one. With one, the first detailed routing pass of the lane also fell from
# 180 to 65 CPU-s, and lustrel_tx closed with the same slack and no violation.
# The arguments below are the stock ones with the count added.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_FOLDER)/access.tcl
export DETAILED_ROUTE_ARGS  = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
                              -drc_report_iter_step 5 -min_access_points 1

# The antenna repair of the global route places a diode beside each gate pin
# that it protects, and each diode counts against the fanout limit of 8, so
# nets of 6 to 8 loads ended with 9 to 10. The design is repaired once more
# after the diodes and rerouted where it changed (fanout.tcl).
export POST_GLOBAL_ROUTE_TCL = $(FLOW_FOLDER)/fanout.tcl

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/corner_slack.tcl

# no figure reads the static IR drop, so the final step skips it
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =
