# fastroute.tcl - global routing on Metal2 to Metal5 with a layer adjustment of 0.3 (flow/config.mk,
# FASTROUTE_TCL): each layer planned with about a third of its tracks left to the detailed router
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
