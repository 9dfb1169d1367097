# Global routing capacity by layer. The platform takes 20 % off every layer,
# and the global router then keeps about 40 % of the wire on met1 between the
# rails and the cells' pins, where the detailed router finds most of its
# shorts. Less met1 and met2 moves wire up to met3 and met4.
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-met5 0.2
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
