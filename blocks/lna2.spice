* ---------------------------------------------------------------- blocks/lna2.spice
* Stage 2: common source with Ls2

.subckt lna2 g3 out s3 vdd vss

* common-source device
* 12 x 10 um of 5 um fingers at 23.7 uA/um for 2.8 mA, the gm/ID of M1
* at ss_hot (make sizing); Ls2 then holds +7 dBm at the gate at ff_cold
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
XM3_12 out g3 s3 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1

* output tuning
XCt out vss cap_cmim w=43.0u l=43.0u

.ends lna2
