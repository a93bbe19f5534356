* ---------------------------------------------------------------- blocks/lna1.spice
* Stage 1: degenerated cascode with Cex for SNIM

.subckt lna1 g s1 d1 vb1 vdd vss

* input device
* 16 x 10 um at about 23 uA/um (gm/ID near 10). Fingers of 5 um keep the
* RF model's extra charge width (0.48 um a finger) near a tenth of the gate,
* and 16 instances divide the 40 ohm gate resistance of each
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
* narrower than M1: less drain capacitance on the Ld1 tank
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
* Cex from the network solve (mulvira/sizing.py --network): NF at 50 ohm
* within 0.15 dB of NFmin at tt with Zin at the antenna near 40 ohm
XCex g1 s1 cap_cmim w=15.2u l=15.2u
XCdc g g1 cap_cmim w=36.5u l=36.5u

* gate bias
* 20 kohm, so its noise current stays far below M1's at the gate
XRb1 vb1 g1 vss rppd w=0.5u l=38u

* cascode gate
* held at vdd through 2 kohm and 1.35 pF, which ground it at 2.44 GHz
XRc vdd gc vss rppd w=0.5u l=4u
XCc gc vss cap_cmim w=30u l=30u

.ends lna1
