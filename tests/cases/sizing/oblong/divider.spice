* ---------------------------------------------------------------- tests/cases/sizing/oblong/divider.spice
* Divider with Cp drawn as a rectangle

.subckt divider in g3 vb2 vss
XCd in vss cap_cmim w=30u l=30u
XCc in g3 cap_cmim w=12.5u l=12.5u
XCp g3 vss cap_cmim w=20u l=31.25u
XRb2 vb2 g3 vss rppd w=0.5u l=38u
.ends divider
