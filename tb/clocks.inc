* hopjit bench clocks

* clk_in leads clk_ref by the typical delay of the delay buffer at trim 16
.param lead_ps=60
.param period_ns=10
.param edge_ps=50
.param source_ohm=100
