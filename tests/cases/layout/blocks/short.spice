* short: a MOS line with three nets
.subckt short a vss
XM1 a a vss sg13_lv_nmos w=1u l=0.13u
.ends short
