* Mulvira stage 1 block: lna_in to M3's gate, with its bias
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

* fixture's mixer load, idle
* No block drives rfout here, so it is held at vdd2 as Ld2 holds it in the chain.
Vrfout rfout vdd2 dc 0

* switch output at 2.44 GHz, as its passive equivalent
* Silent, with the 290 K term of its resistance added by the model. The
* capacitor or a 1 F stand-in blocks DC, and 1 Mohm returns lna_in to
* ground as the on switch does.
.param src_r=50 src_l=0 src_c=1 load_r=50 load_l=0 load_c=1 emf=0
* The tone rises over 3 ns of raised cosine. A sine switched on at full
* amplitude carries a DC area of emf/omega, which the 40 ns gate bias network
* holds for the whole record, and its second-order product with the tone
* read as a term in |x| that bent a3 (tests/cases/model/ramp.cir).
Vsource src tone dc 0 ac 1
Btone tone 0 v = {emf} * sin(2 * pi * 2.44e9 * time) * (time < 3e-9 ? 0.5 - 0.5 * cos(pi * time / 3e-9) : 1)
Rsource src srcl {src_r} noisy=0
Lsource srcl srcc {src_l}
Csource srcc port1 {src_c}
Vport1 port1 lna_in dc 0
Rreturn lna_in 0 1meg noisy=0

Xblock lna_in g3 vb1 vb2 vdd1 0 stage1

* stage 2's input at 2.44 GHz, as its passive equivalent
Vport2 g3 port2 dc 0
Rload port2 loadl {load_r} noisy=0
Lload loadl loadc {load_l}
Cload loadc 0 {load_c}
Ireverse 0 port2 dc 0 ac 0

* two-port record, 2.40 to 2.48 GHz, driven from either port
.control
set wr_singlescale
set wr_vecnames
ac lin 17 2.40e9 2.48e9
let v1 = v(lna_in)
let i1 = i(vport1)
let v2 = v(g3)
let i2 = i(vport2)
wrdata forward.txt v1 i1 v2 i2
alter @vsource[acmag] = 0
alter @ireverse[acmag] = 1
ac lin 17 2.40e9 2.48e9
let v1 = v(lna_in)
let i1 = i(vport1)
let v2 = v(g3)
let i2 = i(vport2)
wrdata reverse.txt v1 i1 v2 i2
let points = length(frequency)
echo "ports record forward.txt reverse.txt points $&points"
.endc
.end
