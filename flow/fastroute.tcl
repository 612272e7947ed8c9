# ------------------------------------------------------------------------------
# fastroute.tcl    global routing layers and capacity
# ------------------------------------------------------------------------------

# Metal2 and Metal3 carry the cells' pin access, and with 30 % kept free on
# every layer the global router left Metal4 and Metal5 almost empty. Half of
# Metal2 and Metal3 is kept free, so longer nets rise to Metal4 and Metal5
# and the detailed router meets fewer conflicts at the pins. On lustrel_tx
# this cut the first detailed routing pass from 13.2 to 10.0 CPU-minutes.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4 0.3
set_global_routing_layer_adjustment Metal5 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
