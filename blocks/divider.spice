* ---------------------------------------------------------------- blocks/divider.spice
* Stage-1 tank cap and interstage divider to M3's gate

.subckt divider in g3 vb2 vss

* tank and divider
* Both tanks are centred between the slow corners' cap_cmim extremes, about
* 2.40 GHz with high cap_cmim and 2.62 GHz with low, not at tt. Cc/(Cc+Cp+Cgs3)
* near 0.25 sets about 10 dB from the antenna to M3's gate at ss_hot.
XCd in vss cap_cmim w=32.8u l=32.8u
XCc in g3 cap_cmim w=14.1u l=14.1u
XCp g3 vss cap_cmim w=24u l=24u

* gate bias of M3
XRb2 vb2 g3 vss rppd w=0.5u l=38u

.ends divider
