* hopjit estimated wire loads

* leaf net from a leaf buffer to the tail and both precharge stacks
.param leaf_wire_ff=0.7

* q from a comparator to the core's edge, and the counter's capture pin
.param q_route_ff=8
.param capture_ff=1.55
