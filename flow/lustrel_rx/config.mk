# ------------------------------------------------------------------------------
# config.mk    lustrel_rx on ihp-sg13g2
# ------------------------------------------------------------------------------

export DESIGN_NAME        = lustrel_rx

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

# ABC's speed script maps this top to 49,000 cells once its buffers are
# removed, the area script to 64,000 for 1 % less area, and the router's time
# follows the cell count.
export ABC_AREA           = 0

# The floorplan is sized on the synthesised area, 32 % of which is ABC's
# buffers that the floorplan then removes, so 72 % places the remaining cells
# at about 49 %.
export CORE_UTILIZATION   = 72
export PLACE_DENSITY      = 0.65
