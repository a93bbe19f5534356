* ---------------------------------------------------------------- tests/cases/txpower/clamp.cir
* Stand-in front end: polynomial clamp current at the pin
* With the bench's 50 ohm source and 50 ohm antenna the pin obeys
* emf = 2 v + 50 i(v), i(v) = v/1k + 0.004 v^2 + 0.002 v^3 + 0.05 v^5,
* and the gate follows it as g1 = 0.3 + 0.1 v(ant).
.subckt mulvira ant rfout en tx iref vdd vss
Rshunt ant vss 1k
Bclamp ant vss i = v(ant)*v(ant)*(0.004 + 0.002*v(ant) + 0.05*v(ant)*v(ant)*v(ant))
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
