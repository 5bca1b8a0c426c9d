# ---------------------------------------------------------------------------
# fastroute.tcl    Global routing layers and capacity of winlux_test
# ---------------------------------------------------------------------------
# Two fifths of each layer's capacity is held back, against the platform's
# fifth, so the detailed router starts from fewer met1 shorts and needs fewer
# passes. Half was too much once timing repair had grown the netlist, and
# global routing stopped on congestion (GRT-0232).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.4
set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
