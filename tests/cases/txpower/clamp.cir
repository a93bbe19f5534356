* ---------------------------------------------------------------- tests/cases/txpower/clamp.cir
* Stand-in front end: 50 ohm divider with a cubic clamp current at ant
* The pin obeys emf = 2 v + 50 g3 v^3 with g3 = 0.1 A/V^3, and the gate
* follows it as g1 = 0.3 + 0.1 v(ant).
.subckt mulvira ant rfout en tx iref vdd vss
Rdivider ant vss 50
Bclamp ant vss i = 0.1*v(ant)*v(ant)*v(ant)
Xstage1 ant vss stage_follower
Rrfout rfout vss 1k
Ren en vss 1k
Rtx tx vss 1k
Riref iref vss 1k
Rvdd vdd vss 1k
.ends mulvira

.subckt stage_follower in vss
Xlna1 in vss gate_follower
.ends stage_follower

.subckt gate_follower in vss
Bgate g1 vss v = 0.3 + 0.1*v(in)
Rgate g1 vss 1k
.ends gate_follower
