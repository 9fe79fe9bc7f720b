# Global routing layers

# Reserve 30% of each layer
# The platform reserves 5%, which crowds detailed routing on tracks laid on
# the cells' grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
