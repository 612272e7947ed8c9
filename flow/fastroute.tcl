# ------------------------------------------------------------------------------
# fastroute.tcl    global routing layers and capacity
# ------------------------------------------------------------------------------

# Keep 30 % of each layer free in global routing, so the detailed router
# starts from a spread pattern and converges in few iterations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
