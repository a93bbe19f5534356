* Mulvira switch block: antenna pin to lna_in, ESD pair included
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

* fixture's mixer load, idle
* No block drives rfout here, so it is held at vdd as Ld2 holds it in the chain.
Vrfout rfout vdd dc 0

* antenna, silent
* Its 290 K term is added by the model from the input-referred density.
.param load_r=50 load_l=0 load_c=1 emf=0
* The tone rises over 3 ns of raised cosine. A sine switched on at full
* amplitude carries a DC area of emf/omega, which the 40 ns gate bias network
* holds for the whole record, and its second-order product with the tone
* read as a term in |x| that bent a3 (tests/cases/model/ramp.cir).
Vsource src tone dc 0 ac 1
Btone tone 0 v = {emf} * sin(2 * pi * 2.44e9 * time) * (time < 3e-9 ? 0.5 - 0.5 * cos(pi * time / 3e-9) : 1)
Rsource src port1 50 noisy=0
Vport1 port1 ant dc 0

Xblock ant lna_in rx_on rx_off vdd 0 rfin

* stage 1's input at 2.44 GHz, as its passive equivalent
* The equivalent is silent, because its resistance is no resistor in the
* stage it stands for.
Vport2 lna_in port2 dc 0
Rload port2 loadl {load_r} noisy=0
Lload loadl loadc {load_l}
Cload loadc 0 {load_c}
Ireverse 0 port2 dc 0 ac 0

* two-port record, 2.40 to 2.48 GHz, driven from either port
.control
set wr_singlescale
set wr_vecnames
ac lin 17 2.40e9 2.48e9
let v1 = v(ant)
let i1 = i(vport1)
let v2 = v(lna_in)
let i2 = i(vport2)
wrdata forward.txt v1 i1 v2 i2
alter @vsource[acmag] = 0
alter @ireverse[acmag] = 1
ac lin 17 2.40e9 2.48e9
let v1 = v(ant)
let i1 = i(vport1)
let v2 = v(lna_in)
let i2 = i(vport2)
wrdata reverse.txt v1 i1 v2 i2
let points = length(frequency)
echo "ports record forward.txt reverse.txt points $&points"
.endc
.end
