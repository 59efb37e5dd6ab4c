* hopjit bench clocks

* clk_in leads clk_ref by the nominal lead, near the middle of the lead window below
.param lead_ps=323
.param period_ns=10
.param edge_ps=50
.param source_ohm=100

* delay buffer alone at the setting that the lead asks for at tt (coarse 1, trim 16), 9 ps under the lead
.param vdb_centre_ps=314

* range of lead that the coarse and fine trim can centre at every corner, temperature and supply,
* the crossed resistor corners included, with 15 ps left for path mismatch at each end
.param lead_min_ps=267
.param lead_max_ps=379
