# Metal 1 and metal 2 mostly withheld from global routing, so that longer nets climb to
# metal 3 and 4. With 40 % of metal 1 withheld, metal 3 and 4 carried 6 % and 5 % of
# their capacity and the first detailed-route pass found most of its faults on metal 1.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.5
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
