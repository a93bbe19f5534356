* ---------------------------------------------------------------- blocks/lna2.spice
* Stage 2: divider-fed common source with Ls2

.subckt lna2 in out s3 vb2 vdd vss

* stage-1 tank and interstage divider
* Both tanks are centred between the slow corners' cap_cmim extremes, about
* 2.40 GHz with high cap_cmim and 2.62 GHz with low, not at tt. Cc/(Cc+Cp+Cgs3)
* near 0.25 sets about 10 dB from the antenna to M3's gate at ss_hot.
XCd in vss cap_cmim w=32.8u l=32.8u
XCc in g3 cap_cmim w=14.1u l=14.1u
XCp g3 vss cap_cmim w=24u l=24u

* gate bias
XRb2 vb2 g3 vss rppd w=0.5u l=38u

* common-source device
* 11 x 10 um of 5 um fingers, about 2.8 mA from a 200 uA reference
XM3_1 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM3_2 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM3_3 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM3_4 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM3_5 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM3_6 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM3_7 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM3_8 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM3_9 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM3_10 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM3_11 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1

* output tuning
XCt out vss cap_cmim w=43.0u l=43.0u

.ends lna2
