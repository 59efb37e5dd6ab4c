* hopjit delay-buffer bias

.subckt hopjit_bias vbn vbp vdda vss
* The current is the gate voltage of a weak-inversion nMOS over a poly resistor, so it rises
* at ss_cold and falls at ff_hot. That holds the starved delay inside the trim range, where a
* current that follows inverter drive or a beta multiplier would widen the spread over corners.

* threshold reference, wide and long so it runs in weak inversion at about 20 uA
xref sense gate vss vss sg13_lv_nmos w=32u l=0.5u ng=8
* follower, wide to keep the loop in regulation down to 0.97 V at ss_cold
xfollow vbp sense gate vss sg13_lv_nmos w=128u l=0.26u ng=16
* 52 squares of rppd, about 13.5 kOhm
xres gate vss vss rppd w=0.5u l=26u

* pMOS mirror, whose gate is also the pMOS starving bias, 0.26 um like the starving devices
* At 4 um the mirror's gate drop left the follower 53 mV at ss, -40 C, 1.08 V with bcs resistors,
* so the current followed the supply until 1.03 V. At 8 um the follower keeps 117 mV.
xmirror vbp vbp vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2
xload sense vbp vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2
xcopy vbn vbp vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2

* nMOS starving bias, the unit device of the starving mirror
xdiode vbn vbn vss vss sg13_lv_nmos w=0.5u l=0.26u

* start-up: while vbn is low, kick is high and pulls the mirror gate down
* weak pull-up, under 1 uA, so that vbn holds kick near vss in operation
xkick_p kick vss vdda vdda sg13_lv_pmos w=0.15u l=10u
* near minimum, these carry current only at power-up
xkick_n kick vbn vss vss sg13_lv_nmos w=1u l=0.13u
xkick vbp kick vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
