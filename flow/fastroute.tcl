# Global routing: signal layers Metal2 to Metal5 (the platform's), with 30 %
# of each layer's capacity held back (the platform gives 5 %), so that the
# global routes leave the detailed router room on the finer tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
