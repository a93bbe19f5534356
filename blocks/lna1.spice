* ---------------------------------------------------------------- blocks/lna1.spice
* Stage 1: degenerated cascode with Cex for SNIM

.subckt lna1 g s1 d1 vb1 vdd vss

* input device
XM1_1 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_2 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_3 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_4 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_5 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_6 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_7 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_8 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_9 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_10 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_11 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_12 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_13 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_14 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_15 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM1_16 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1

* cascode
XM2_1 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_2 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_3 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_4 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_5 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_6 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_7 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_8 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_9 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_10 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_11 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XM2_12 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1

* Cex and DC block
XCex g1 s1 cap_cmim w=15.2u l=15.2u
XCdc g g1 cap_cmim w=36.5u l=36.5u

* gate bias
XRb1 vb1 g1 vss rppd w=0.5u l=38u

* cascode gate
XRc vdd gc vss rppd w=0.5u l=4u
XCc gc vss cap_cmim w=30u l=30u

.ends lna1
