# Global routing takes 30 % of each layer's tracks. Detailed routing on this kit spends its time
# on the crowded low layers, so the rest is left to it, and a placement too dense for the
# layers stops in global routing, minutes in, rather than in detailed routing.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.70
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
