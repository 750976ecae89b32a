# the platform's layers, with met1 at half capacity in global routing: most shorts of the first
# detailed-routing passes are on met1 beside the cells' pins, and this leaves fewer of them
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
