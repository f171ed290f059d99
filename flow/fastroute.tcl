# ----------------------------------------------------------------------------
# fastroute.tcl  global routing layers and their adjustment (FASTROUTE_TCL)
# ----------------------------------------------------------------------------

# With the tracks on the cells' grid, a third of each layer held back from
# the global router leaves the detailed router room.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
