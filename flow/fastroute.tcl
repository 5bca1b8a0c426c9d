# ---------------------------------------------------------------------------
# fastroute.tcl    Global routing layers and capacity of winlux_test
# ---------------------------------------------------------------------------
# Half of each layer's capacity is held back, against the platform's fifth.
# The detailed router then starts from fewer met1 shorts and takes about a
# third less time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.5
set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
