# ------------------------------------------------------------------------------
# config.mk    lustrel_tx on ihp-sg13g2
# ------------------------------------------------------------------------------

export DESIGN_NAME      = lustrel_tx

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.65
