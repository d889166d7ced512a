# fastroute.tcl: global routing layers and their derating
# 30 % of each layer's tracks held back (the platform holds back 5 %), so the
# global route leaves the detailed router room at the pins.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
