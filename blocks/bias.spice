* ---------------------------------------------------------------- blocks/bias.spice
* Mirror references for M1 and M3 with enable

.subckt bias iref en vb1 vb2 vdd vss

* enable
XMinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* pre-mirror
* Long-L NMOS fingers take the 20 uA and copy it 1:1 into Mp0, whose unit
* copies feed 11 and 10 x 20 uA into the references, so each is wide
* enough that mismatch keeps every row (one-finger references gave an 11 %
* current sigma). Wide Mn0 keeps the pin low for the outside reference's
* compliance. The PMOS units are 10 by 0.5 um so that they stay saturated
* with only about 0.2 V across them at 85 C, which the two references need
* (4 by 1 um units needed 0.33 V).
XMn0 iref iref vss vss sg13_lv_nmos w=10u l=2u ng=2
XMn1 pd iref vss vss sg13_lv_nmos w=10u l=2u ng=2
XMp0 pd pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_1 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_2 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_3 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_4 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_5 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_6 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_7 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_8 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_9 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_10 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp1_11 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp3_1 r3 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp3_2 r3 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp3_3 r3 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp3_4 r3 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp3_5 r3 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp3_6 r3 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp3_7 r3 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp3_8 r3 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp3_9 r3 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMp3_10 r3 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1

* knee
* 20 uA in Rk puts the knee about 0.33 V below vdd at tt. Both loops hold
* their reference drains there: above M2r's saturation and below the PMOS
* copies' own at every corner and crossing.
XRk vdd knee vss rppd w=0.5u l=22u
XMk_1 knee iref vss vss sg13_lv_nmos w=5u l=2u ng=1
XMk_2 knee iref vss vss sg13_lv_nmos w=5u l=2u ng=1

* stage-1 reference
* M1r under M2r, whose gate is at vdd like M2's, so M1r sits at M1's Vds.
* The gate of M1r is no longer taken from r1, because that left M2r in
* triode (its Vds is r1 less x1r, and r1 was M1r's Vgs). A loop holds r1 at
* the knee instead: the pair Ma1 and Mb1 compares r1 with the knee and its
* r1 side, mirrored by Mc1 into the diode Md1, sets M1r's gate. Every
* reference ampere still flows through Mp1, M2r and M1r, so the loop gain
* only sets where r1 rests. 11 x 20 uA into 2 x 5 um is M1's density.
XM2r_1 r1 vdd x1r vss sg13_lv_nmos w=5u l=0.13u ng=1
XM2r_2 r1 vdd x1r vss sg13_lv_nmos w=5u l=0.13u ng=1
XM1r_1 x1r g1r vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM1r_2 x1r g1r vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMa1 c1 r1 t1 vss sg13_lv_nmos w=2u l=1u ng=1
XMb1 vdd knee t1 vss sg13_lv_nmos w=2u l=1u ng=1
XMt1_1 t1 iref vss vss sg13_lv_nmos w=5u l=2u ng=1
XMt1_2 t1 iref vss vss sg13_lv_nmos w=5u l=2u ng=1
XMc1 c1 c1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
XMo1_1 g1r c1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
XMo1_2 g1r c1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
XMd1 g1r g1r vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* loop compensation
* r1 is the loop's high-impedance node, so its 3.8 pF sets the dominant
* pole. On the extracted leaf the phase margin is at least 60 degrees
* over the corners and crossings.
XCr1 r1 vss cap_cmim w=50u l=50u

* stage-2 reference
* A replica rather than a cascode mirror, because M3's side (lna2) has no
* cascode to copy and its drain rests at vdd through Ld2. The same loop as
* stage 1's holds M3r's drain at the knee, 0.33 V under M3's, where a plain
* diode left it near 0.57 V. 10 x 20 uA into 2 x 5 um with the Early
* correction of the remaining 0.33 V gives M3's 24 fingers about 2.8 mA at
* tt (11 copies gave 3.06 mA).
XM3r_1 r3 g3r vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM3r_2 r3 g3r vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMa3 c3 r3 t3 vss sg13_lv_nmos w=2u l=1u ng=1
XMb3 vdd knee t3 vss sg13_lv_nmos w=2u l=1u ng=1
XMt3_1 t3 iref vss vss sg13_lv_nmos w=5u l=2u ng=1
XMt3_2 t3 iref vss vss sg13_lv_nmos w=5u l=2u ng=1
XMc3 c3 c3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
XMo3_1 g3r c3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
XMo3_2 g3r c3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
XMd3 g3r g3r vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCr3 r3 vss cap_cmim w=50u l=50u

* outputs and sleep pull-downs
* Cb1 and Cb2 are kept small because they load the loops' gate nodes
* through Ro1 and Ro2. A larger Ro1 would isolate them, but it adds to Rb1
* in the turn-on (20 kohm gave 345 ns at ss_cold).
XMsd iref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRo1 g1r vb1 vss rppd w=0.5u l=2u
XRo2 g3r vb2 vss rppd w=0.5u l=2u
XCb1 vb1 vss cap_cmim w=10u l=10u
XCb2 vb2 vss cap_cmim w=10u l=10u
XMpd1 vb1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMpd2 vb2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* array-end dummies, drawn at both ends of each array
XMpdum_1 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMpdum_2 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
XMndum_1 vss vss vss vss sg13_lv_nmos w=5u l=2u ng=1
XMndum_2 vss vss vss vss sg13_lv_nmos w=5u l=2u ng=1
XM1rdum_1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM1rdum_2 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM2rdum_1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM2rdum_2 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM3rdum_1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM3rdum_2 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1

.ends bias
