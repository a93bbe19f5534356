* ---------------------------------------------------------------- blocks/mulvira.spice
* Mulvira top level: switch, two stages, bias, decoder

.include coil.spice

* ---------------------------------------------------------------- antenna side
* The switch with the pin's ESD pair, the block ahead of stage 1
.subckt rfin ant lna_in rx_on rx_off vdd vss
XDup vdd ant vss diodevdd_2kv
XDdn vdd ant vss diodevss_2kv
Xsw  ant lna_in rx_on rx_off vss trsw

* wire load of the pad net, which leaves the core
XWant ant vss cparasitic c=20f
.ends rfin

* ---------------------------------------------------------------- stage 1
* lna_in to M3's gate: Lg, the cascode with Ls, the Ld1 tank and the divider
.subckt stage1 lna_in g3 vb1 vb2 vdd1 vss
XLg   lna_in g coil l=8.3n
Xlna1 g s1 d1 vb1 vdd1 vss lna1
XLs   s1 vss coil l=0.57n
* 40 pH over the tank's 2.1 nH for the -j0.63 ohm of the vdd1 return
XLd1  vdd1 d1 coil l=2.14n
Xdiv  d1 g3 vb2 vss divider

* wire loads
* The core (trsw, lna1, bias) is drawn and extracted, so vb1 between bias and
* lna1 carries no estimate. These stay, because each net leaves the core for
* a coil or for the divider, which are not drawn.
XWin  lna_in vss cparasitic c=15f
XWg   g      vss cparasitic c=15f
XWs1  s1     vss cparasitic c=10f
XWd1  d1     vss cparasitic c=20f
XWvb2 vb2    vss cparasitic c=5f
.ends stage1

* ---------------------------------------------------------------- stage 2
* M3's gate to the mixer: M3 with Ls2 and the Ld2 load
.subckt stage2 g3 out vdd2 vss
Xlna2 g3 out s3 vdd2 vss lna2

* least coil that holds +7 dBm at M3's gate at ff_cold (make sizing)
XLs2  s3 vss coil l=0.984n
* 40 pH over the tank's 1.5 nH for the -j0.63 ohm of the vdd2 return
XLd2  vdd2 out coil l=1.54n

* wire loads
XWs3  s3  vss cparasitic c=10f
XWout out vss cparasitic c=20f
.ends stage2

* ---------------------------------------------------------------- top level
* Each tank returns through its own decoupled supply, because capacitance-only
* extraction would make one node of vdd, vdd1 and vdd2 without the resistors
* in decap, and the stages would then close a loop through it.
.subckt mulvira ant rfout en tx iref vdd vss
Xctrl   en tx rx_on rx_off vdd vss trx_ctrl
Xbias   iref rx_on vb1 vb2 vdd vss bias
Xdecap  vdd vdd1 vdd2 vss decap
Xfront  ant lna_in rx_on rx_off vdd vss rfin
Xstage1 lna_in g3 vb1 vb2 vdd1 vss stage1
Xstage2 g3 rfout vdd2 vss stage2
.ends mulvira
