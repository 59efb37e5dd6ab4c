* linear loop with a known phase margin

* transconductor drawn like a MOS instance (drain, gate, source, bulk), with a gate capacitance
.subckt linear_nmos d g s b gm=1m cg=150f
gchannel d s g s {gm}
cgate g s {cg}
.ends

* inverting first stage, then a second stage that drives the follower's gate on node sense
.subckt linear_loop vss
xfollow mid sense vss vss linear_nmos gm=1m cg=150f
rmid mid vss 10k
cmid mid vss 40p
gback vss sense mid vss 1m
rsense sense vss 10k
csense sense vss {csense}
.ends
