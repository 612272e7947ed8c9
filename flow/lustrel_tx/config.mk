# ------------------------------------------------------------------------------
# config.mk    lustrel_tx on ihp-sg13g2
# ------------------------------------------------------------------------------

export DESIGN_NAME       = lustrel_tx

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

export IO_CONSTRAINTS    = $(FLOW_FOLDER)/lustrel_tx/pins.tcl

# Each lane's word crosses the die from tx_data to ser_word, so a wide and
# low die keeps that crossing short.
#
# With the eight-entry FIFO each word bit fans out to eight memory rows, and
# at 60 % the antenna repair after the detailed route found no room for its
# diode beside one long Metal2 input, added a diode on every pass and left
# that net at a fanout of 13. The die is opened to 50 % for the diodes and
# buffers that the repairs place.
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 0.5
export PLACE_DENSITY     = 0.60
