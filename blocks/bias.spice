* ---------------------------------------------------------------- blocks/bias.spice
* Mirror references for M1 and M3 with enable

.subckt bias iref en vb1 vb2 vdd vss

* enable
XMinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* pre-mirror
* Long-L devices take the 20 uA and copy it 11 and 10 times into the two
* references, so each reference is wide enough that mismatch keeps every row
* (one-finger references gave an 11 % current sigma). Wide Mn0 keeps the pin
* low for the outside reference's compliance.
XMn0 iref iref vss vss sg13_lv_nmos w=10u l=2u ng=2
XMn1 pd iref vss vss sg13_lv_nmos w=10u l=2u ng=2
XMp0 pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_1 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_2 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_3 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_4 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_5 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_6 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_7 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_8 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_9 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_10 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp1_11 r1 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp3_1 r3 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp3_2 r3 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp3_3 r3 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp3_4 r3 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp3_5 r3 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp3_6 r3 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp3_7 r3 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp3_8 r3 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp3_9 r3 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMp3_10 r3 pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* stage-1 reference
* 2 fingers of M1 under 2 of M2, gate taken from the top, so M1r
* sits near M1's Vds with no amplifier in the loop; 11 x 20 uA into
* 2 x 5 um is M1's current density
XM2r_1 r1 vdd x1r vss sg13_lv_nmos w=5u l=0.13u ng=1
XM2r_2 r1 vdd x1r vss sg13_lv_nmos w=5u l=0.13u ng=1
XM1r_1 x1r r1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM1r_2 x1r r1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XCb1 r1 vss cap_cmim w=20u l=20u

* stage-2 reference
* diode near 0.57 V while M3's drain sits at vdd, so M3's finger count
* carries the tables' ID ratio between the two (about 1.35 at tt)
XM3r_1 r3 r3 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM3r_2 r3 r3 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XCb2 r3 vss cap_cmim w=20u l=20u

* outputs and sleep pull-downs
XMsd iref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRo1 r1 vb1 vss rppd w=0.5u l=2u
XRo2 r3 vb2 vss rppd w=0.5u l=2u
XMpd1 vb1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMpd2 vb2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* array-end dummies, drawn at both ends of each array
XMpdum_1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMpdum_2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMndum_1 vss vss vss vss sg13_lv_nmos w=5u l=2u ng=1
XMndum_2 vss vss vss vss sg13_lv_nmos w=5u l=2u ng=1
XM1rdum_1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM1rdum_2 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM2rdum_1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM2rdum_2 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM3rdum_1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM3rdum_2 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1

.ends bias
