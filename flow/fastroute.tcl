# The layer adjustment is raised from the platform's 0.05 to 0.3. With it and the tracks of
# make_tracks.tcl, the route takes about a third of the CPU time that the platform's settings take.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
