# ------------------------------------------------------------------------------
# config.mk    lustrel_rx on ihp-sg13g2
# ------------------------------------------------------------------------------

export DESIGN_NAME        = lustrel_rx

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

# ABC's buffering added 48,000 to 63,000 buf_1 cells to this top with either
# script, so they are removed at the floorplan and the flow's own repair
# buffers what timing needs.
export ABC_AREA           = 1
export REMOVE_ABC_BUFFERS = 1

export CORE_UTILIZATION   = 55
export PLACE_DENSITY      = 0.65
