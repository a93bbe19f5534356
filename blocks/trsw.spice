* ---------------------------------------------------------------- blocks/trsw.spice
* Series-shunt NMOS transmit/receive switch

.subckt trsw ant lna_in rx_on rx_off vss

* series switch
* 16 x 10 um of 5 um fingers: about 6 ohm on at ss_hot, so the switch
* adds under 0.2 to the noise factor; rfmode=1 instances of at most 10 um
XMser_1 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_2 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_3 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_4 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_5 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_6 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_7 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_8 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_9 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_10 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_11 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_12 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_13 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_14 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_15 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMser_16 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XRser rx_on gser vss rppd w=0.5u l=19u
* 10 kohm holds the gate at AC, so the on switch follows the pin

* shunt switch
* 3 x 10 um shorts lna_in in transmit. The off Mser against the
* series-resonant stage-1 input already gives about 37 dB; the shunt adds
* about 6 dB (43 dB at tt on the schematic)
XMsh_1 lna_in gsh vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMsh_2 lna_in gsh vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMsh_3 lna_in gsh vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XRsh rx_off gsh vss rppd w=0.5u l=19u

.ends trsw
