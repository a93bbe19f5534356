* ---------------------------------------------------------------- tests/cases/sizing/good/divider.spice
* Divider with square caps, for the netlist reader

.subckt divider in g3 vb2 vss
XCd in vss cap_cmim w=30u l=30u
XCc in g3 cap_cmim w=12.5u l=12.5u
XCp g3 vss cap_cmim w=2.5e-5 l=25e-6
XRb2 vb2 g3 vss rppd w=0.5u l=38u
.ends divider
