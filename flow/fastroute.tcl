# Global routes are kept nearly off met1, which the cells' pins and rails already crowd. With
# the same 0.2 adjustment on every layer, most of the detailed router's passes went on met1
# shorts while met3 and met4 stayed under 7% used.
set_global_routing_layer_adjustment met1 0.99
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
