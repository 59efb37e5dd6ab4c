* hopjit bench clocks

* clk_in leads clk_ref by the nominal lead, near the middle of the lead window below
.param lead_ps=308
.param period_ns=10
.param edge_ps=50
.param source_ohm=100

* delay buffer alone at the setting that the lead asks for at tt (coarse 1, between trim 17 and 18),
* 9 ps under the lead
.param vdb_centre_ps=299

* range of lead that the coarse and fine trim can centre at every corner, temperature and supply,
* the crossed resistor corners included, with at least 15 ps of td left beyond the searched setting
* at each end (lead_room); the bottom is set by ss, 85 C, 1.08 V and the top by ff, -40 C, 1.32 V
.param lead_min_ps=258
.param lead_max_ps=358
