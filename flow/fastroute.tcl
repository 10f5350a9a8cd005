# FastRoute settings for Javlo's logic (FASTROUTE_TCL): the platform's signal layers, with 30 % of each layer's
# capacity held back (the platform's script holds 5 %), so that global routing leaves the detailed router room.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
