* hopjit bench clocks

* clk_in leads clk_ref so that the trim's reach is balanced over the corners (lead bench)
.param lead_ps=160
.param period_ns=10
.param edge_ps=50
.param source_ohm=100

* delay buffer alone at the trim that the lead asks for at tt (trim bench), about 9 ps under the lead
.param vdb_centre_ps=151

* range of lead that the trim can centre at every corner, temperature and supply, the crossed
* resistor corners included, with 15 ps left for path mismatch
.param lead_min_ps=149
.param lead_max_ps=171
