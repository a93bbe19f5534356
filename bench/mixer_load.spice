* ---------------------------------------------------------------- bench/mixer_load.spice
* Mixer input transistor as the load of rfout

.subckt mixer_load in vss

* input device, ten fingers of 2 um
XCin in gm cap_cmim w=25.8u l=25.8u
XMmix_1 dm gm vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XMmix_2 dm gm vss vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XRbias gb gm vss rppd w=0.5u l=19u

* tenth-size copy at the input device's Vds: the drain supply of the
* input device follows the copy's diode voltage
XMcopy gb gb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Iref vmix gb 100u
Vmix vmix vss 1.2
Edrain dm vss gb vss 1

.ends mixer_load
