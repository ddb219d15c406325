# Metal2 and Metal3 carry the cells' pin access, so the global router is kept off most of
# them and sends longer wires up to Metal4 and Metal5. With 0.3 on every layer, Metal4 and
# Metal5 took 7% and 3% of their tracks and detailed routing took 16 minutes; with these
# adjustments it took 7.
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4 0.2
set_global_routing_layer_adjustment Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
