* open: no .ends
.subckt open a vss
XR1 a vss vss rppd w=0.5u l=2u
