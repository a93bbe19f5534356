* ---------------------------------------------------------------- blocks/divider.spice
* Stage-1 tank cap and interstage divider to M3's gate

.subckt divider in g3 vb2 vss

* tank and divider
* With Ld1 the tank peaks at 2.32 GHz with high cap_cmim, 2.42 GHz at
* typical and 2.54 GHz with low (AC sweeps of make sizing), which keeps the
* least in-band gain highest over the cap_cmim corners. Cc/(Cc+Cp+Cgs3) of
* 0.374 (make sizing, in the loop with the block testbenches) centres half
* the antenna EMF to M3's gate in its 11 to 16 dB window, 12.3 dB at ss_hot
* and 14.6 dB at ff, -40 C with typical cap_cmim. Cc in series with Cp and
* Cgs3 is held, so the tank stays where it is.
XCd in vss cap_cmim w=32.8u l=32.8u
XCc in g3 cap_cmim w=15.52u l=15.52u
XCp g3 vss cap_cmim w=18.74u l=18.74u

* gate bias of M3
XRb2 vb2 g3 vss rppd w=0.5u l=38u

.ends divider
