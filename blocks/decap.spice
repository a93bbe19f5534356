* ---------------------------------------------------------------- blocks/decap.spice
* Supply returns vdd1 and vdd2, each decoupled behind rppd

.subckt decap vdd vdd1 vdd2 vss

* return of Ld1 and the cascode gate
* 3 x 10 ohm of rppd for 3.3 ohm. With the return of vdd2 a 1 nH supply
* wire sees 206 pF behind 2.2 ohm, which holds its resonance near 0.3 GHz
* to a peak of 1.3 (Q near 1). Stage 1's current drops 11.5 mV here at tt.
XR1_1 vdd vdd1 vss rppd w=20u l=0.5u
XR1_2 vdd vdd1 vss rppd w=20u l=0.5u
XR1_3 vdd vdd1 vss rppd w=20u l=0.5u

* 14 x 7.35 pF of 70 um cap_cmim for 103 pF, -j0.63 ohm at 2.44 GHz. In
* series with a tank coil it cancels 41 pH of the coil and adds about
* Xc^2/R of loss, so Ld1 and Ld2 carry 40 pH more. cap_cmim, not MOS, so
* the returns leak nothing in sleep.
XC1_1 vdd1 vss cap_cmim w=70u l=70u
XC1_2 vdd1 vss cap_cmim w=70u l=70u
XC1_3 vdd1 vss cap_cmim w=70u l=70u
XC1_4 vdd1 vss cap_cmim w=70u l=70u
XC1_5 vdd1 vss cap_cmim w=70u l=70u
XC1_6 vdd1 vss cap_cmim w=70u l=70u
XC1_7 vdd1 vss cap_cmim w=70u l=70u
XC1_8 vdd1 vss cap_cmim w=70u l=70u
XC1_9 vdd1 vss cap_cmim w=70u l=70u
XC1_10 vdd1 vss cap_cmim w=70u l=70u
XC1_11 vdd1 vss cap_cmim w=70u l=70u
XC1_12 vdd1 vss cap_cmim w=70u l=70u
XC1_13 vdd1 vss cap_cmim w=70u l=70u
XC1_14 vdd1 vss cap_cmim w=70u l=70u

* return of Ld2
* 3 x 20 ohm for 6.7 ohm, which halves the loss that the return adds in
* series with Ld2, where stage 2's gain at ss_hot has less to spare. M3's
* 2.8 mA drops 19 mV, which M3 can spare.
XR2_1 vdd vdd2 vss rppd w=10u l=0.5u
XR2_2 vdd vdd2 vss rppd w=10u l=0.5u
XR2_3 vdd vdd2 vss rppd w=10u l=0.5u

* 103 pF, as at vdd1
XC2_1 vdd2 vss cap_cmim w=70u l=70u
XC2_2 vdd2 vss cap_cmim w=70u l=70u
XC2_3 vdd2 vss cap_cmim w=70u l=70u
XC2_4 vdd2 vss cap_cmim w=70u l=70u
XC2_5 vdd2 vss cap_cmim w=70u l=70u
XC2_6 vdd2 vss cap_cmim w=70u l=70u
XC2_7 vdd2 vss cap_cmim w=70u l=70u
XC2_8 vdd2 vss cap_cmim w=70u l=70u
XC2_9 vdd2 vss cap_cmim w=70u l=70u
XC2_10 vdd2 vss cap_cmim w=70u l=70u
XC2_11 vdd2 vss cap_cmim w=70u l=70u
XC2_12 vdd2 vss cap_cmim w=70u l=70u
XC2_13 vdd2 vss cap_cmim w=70u l=70u
XC2_14 vdd2 vss cap_cmim w=70u l=70u

.ends decap
