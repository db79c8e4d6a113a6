# global routing layers and capacity
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Most detailed-route violations sit on Metal2 between the pin vias. With a quarter of its
# tracks for global routes, long vertical runs move to the empty Metal4.
set_global_routing_layer_adjustment Metal2 0.75
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
