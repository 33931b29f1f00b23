# Global routing keeps 30% of every layer's tracks in reserve, against the platform's 5%, which
# leaves the detailed router room and shortens its run on this kit.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
