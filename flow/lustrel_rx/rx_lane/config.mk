# ------------------------------------------------------------------------------
# config.mk    one rx_lane, hardened once for lustrel_rx
# ------------------------------------------------------------------------------

export DESIGN_NAME        = rx_lane

include $(dir $(lastword $(MAKEFILE_LIST)))../../common.mk

export SDC_FILE           = $(FLOW_FOLDER)/lustrel_rx/rx_lane/rx_lane.sdc
export IO_CONSTRAINTS     = $(FLOW_FOLDER)/lustrel_rx/rx_lane/pins.tcl
export PDN_TCL            = $(FLOW_FOLDER)/lustrel_rx/rx_lane/pdn.tcl

# Each data input gets a diode at the lane's edge, because lustrel_rx routes
# up to its pins with no view of the gates inside (port_diodes.tcl).
export PRE_RESIZE_TCL     = $(FLOW_FOLDER)/lustrel_rx/rx_lane/port_diodes.tcl

# same mapping as the flat top
export ABC_AREA           = 0

# A tall lane, so that sixteen stand side by side under their slices. The
# lane has no supply ring, so its margin is kept small.
export CORE_UTILIZATION   = 55
export CORE_ASPECT_RATIO  = 2
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.65
