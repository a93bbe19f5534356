* unknown: a model the layout cannot draw
.subckt unknown a vss
XQ1 a a vss vss npn13G2 we=0.07u le=0.9u
.ends unknown
