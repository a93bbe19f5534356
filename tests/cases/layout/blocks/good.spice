* good: two repeated RF devices, a cap, a resistor and a dummy
.subckt good a b vdd vss
XM1_1 x a vss vss sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=1
XM1_2 x a vss vss sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=1
XM1_3 x a vss vss sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=1
XMp_1 x b vdd vdd sg13_lv_pmos w=4u
+ l=1u ng=1
XMpdum_1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XC1 a x cap_cmim w=11.5u l=11.5u
XR1 a b vss rppd w=0.5u l=38u
.ends good
