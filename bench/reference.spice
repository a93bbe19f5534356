* ---------------------------------------------------------------- bench/reference.spice
* 20 uA bench reference through a PMOS mirror

* The mirror gives the iref pin a real compliance of about vdd less 0.25 V.
.subckt reference iref vbench
Isink  pref 0 20u
XMpref pref pref vbench vbench sg13_lv_pmos w=4u l=1u ng=1
XMpout iref pref vbench vbench sg13_lv_pmos w=4u l=1u ng=1
.ends reference
