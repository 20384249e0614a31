# Global routing capacity: 0.35 off every layer, and more off M2 and M3, where
# the cells' pins are reached, so that global routing moves wires up to M4 and
# above. In trial runs the first detailed-routing pass then ended with about a
# seventh fewer violations (most of them end-of-line keep-outs on M2) and
# detailed routing took about an eighth less CPU.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) $::env(ROUTING_LAYER_ADJUSTMENT)
set_global_routing_layer_adjustment M2 0.6
set_global_routing_layer_adjustment M3 0.5
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
