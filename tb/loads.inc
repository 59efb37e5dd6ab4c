* hopjit lumped loads of the drawn core

* estimated wire from the receiver and the delay buffer to the core's root drivers
.param clock_wire_ff=15

* one tree's wire, and its coupling to the other tree of the pair (hopjit_core extraction)
.param tree_wire_ff=654
.param tree_pair_ff=166

* one leaf net's wire and the comparator's gate loads on it, and the part of that wire that
* the tile's ground shield adds to the comparator's and leaf buffer's own extraction
.param leaf_wire_ff=1.83
.param comparator_input_ff=1.2
.param tile_shield_ff=0.17

* the longest q route to the core's edge, and the counter's capture pin
.param q_route_ff=34
.param capture_ff=1.55
