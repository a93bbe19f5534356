* top level with a wire load on g3
.subckt mulvira ant rfout en tx iref vdd vss
Xctrl   en tx rx_on rx_off vdd vss trx_ctrl
Xbias   iref rx_on vb1 vb2 vdd vss bias
Xdecap  vdd vdd1 vdd2 vss decap
Xfront  ant lna_in rx_on rx_off vdd vss rfin
Xstage1 lna_in g3 vb1 vb2 vdd1 vss stage1
Xstage2 g3 rfout vdd2 vss stage2
XWg3 g3 vss cparasitic c=150f
.ends mulvira
