# ------------------------------------------------------------------------------
# config.mk    lustrel_tx on ihp-sg13g2
# ------------------------------------------------------------------------------

export DESIGN_NAME       = lustrel_tx

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

export IO_CONSTRAINTS    = $(FLOW_FOLDER)/lustrel_tx/pins.tcl

# Each lane's word crosses the die from tx_data to ser_word, so a wide and
# low die keeps that crossing short.
export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 0.5
export PLACE_DENSITY     = 0.70
