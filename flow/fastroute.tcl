# -----------------------------------------------------------------------------
# fastroute.tcl  Global routing layers and capacity
# -----------------------------------------------------------------------------

# capacity
# With the denser tracks, 30% of each layer held back keeps the detailed
# router's work small.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# layers
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
