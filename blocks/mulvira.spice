* ---------------------------------------------------------------- blocks/mulvira.spice
* Mulvira top level: switch, two stages, bias, decoder

.include coil.spice

.subckt mulvira ant rfout en tx iref vdd vss

* ---------------------------------------------------------------- pin protection
XDup vdd ant vss diodevdd_2kv
XDdn vdd ant vss diodevss_2kv

* ---------------------------------------------------------------- control
Xctrl en tx rx_on rx_off vdd vss trx_ctrl
Xbias iref rx_on vb1 vb2 vdd vss bias

* ---------------------------------------------------------------- signal path
Xsw   ant lna_in rx_on rx_off vss trsw
XLg   lna_in g coil l=8.3n
Xlna1 g s1 d1 vb1 vdd vss lna1
XLs   s1 vss coil l=0.57n
XLd1  vdd d1 coil l=2.1n
Xlna2 d1 rfout s3 vb2 vdd vss lna2
XLs2  s3 vss coil l=0.8n
XLd2  vdd rfout coil l=1.5n

* ---------------------------------------------------------------- wire loads
* The core (trsw, lna1, bias) is drawn and extracted, so vb1 between bias and
* lna1 carries no estimate. These stay, because each net leaves the core for
* a coil, the pad and ESD pair, or lna2, which are not drawn.
XWant  ant    vss cparasitic c=20f
XWin   lna_in vss cparasitic c=15f
XWg    g      vss cparasitic c=15f
XWs1   s1     vss cparasitic c=10f
XWd1   d1     vss cparasitic c=20f
XWs3   s3     vss cparasitic c=10f
XWout  rfout  vss cparasitic c=20f
XWvb2  vb2    vss cparasitic c=5f

.ends mulvira
