* Mulvira stage 2 block: M3's gate into the mixer load, with its bias
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* receive mode: en high, tx low (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 {vdd}

* decoder and bias, wired as in the top level
* They follow the fixture in every block testbench, so that a mismatch sample
* draws the same reference, decoder and bias devices in each, as the blocks
* share them in the chain.
Xctrl en tx rx_on rx_off vdd 0 trx_ctrl
Xbias iref rx_on vb1 vb2 vdd 0 bias
Xdecap vdd vdd1 vdd2 0 decap

* stage 1's output at 2.44 GHz, as its passive equivalent
* Silent, with the 290 K term of its resistance added by the model. Rb2 is
* part of stage 1, so M3's gate takes vb2 through a silent 1 Mohm instead,
* thousands of times the gate's input impedance at 2.44 GHz.
.param src_r=50 src_l=0 src_c=1 emf=0
* The tone rises over 3 ns of raised cosine. A sine switched on at full
* amplitude carries a DC area of emf/omega, which the 40 ns gate bias network
* holds for the whole record, and its second-order product with the tone
* read as a term in |x| that bent a3 (tests/cases/model/ramp.cir).
Vsource src tone dc 0 ac 1
Btone tone 0 v = {emf} * sin(2 * pi * 2.44e9 * time) * (time < 3e-9 ? 0.5 - 0.5 * cos(pi * time / 3e-9) : 1)
Rsource src srcl {src_r} noisy=0
Lsource srcl srcc {src_l}
Csource srcc port1 {src_c}
Vport1 port1 g3 dc 0
Rfeed vb2 g3 1meg noisy=0

Xblock g3 rfout vdd2 0 stage2

* input impedance and gain, 2.40 to 2.48 GHz
.control
set wr_singlescale
set wr_vecnames
ac lin 17 2.40e9 2.48e9
let v1 = v(g3)
let i1 = i(vport1)
let v2 = v(rfout)
wrdata forward.txt v1 i1 v2
let points = length(frequency)
echo "ports record forward.txt points $&points"
.endc
.end
