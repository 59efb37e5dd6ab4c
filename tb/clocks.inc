* hopjit bench clocks

* clk_in leads clk_ref by the lead that centres the code at trim 16 at tt (transfer bench)
.param lead_ps=141
.param period_ns=10
.param edge_ps=50
.param source_ohm=100

* delay buffer alone at trim 16 at tt (trim bench), the centre its reach is judged from
.param vdb_centre_ps=151
