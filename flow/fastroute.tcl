# Global routing layers

# Reserve 30% of each layer
# The platform reserves 5%. signoff's notes for this kit pair 30% with the
# tracks of flow/tracks.tcl, which sit on the cells' grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
