* Stage 1 alone: input match into 50 ohm at 2.44 GHz, neighbours from the top level
.include blocks/mulvira.spice
.include blocks/divider.spice
.include blocks/lna2.spice
.include blocks/decap.spice
.include bench/mixer_load.spice
.include bench/reference.spice

* supplies: Vdd feeds stage 1 alone, so its current is M1's
Vdd vdd 0 {vdd}
Vstage2 vstage2 0 {vdd}
Vbench vbench 0 {vdd}

* bias from the 20 uA bench reference, enabled as in receive
Xref iref vbench reference
Xbias iref vbench vb1 vb2 vbench 0 bias

* 50 ohm port at lna_in, 1 V EMF
Vsource src 0 dc 0 ac 1
Rsource src lna_in 50

* stage 1 with its coils, divider, wire loads and supply return, stage 2 and
* the mixer behind; vdd2 of this decap carries no current
Xdecap vdd vdd1 vdd2 0 decap
Xdut lna_in g3 vb1 vb2 vdd1 0 stage1
Xnext g3 out vstage2 0 stage2
Xmix out 0 mixer_load

.control
op
let id1_ma = -1000*i(vdd)
echo "id1_ma = $&id1_ma"
ac lin 1 2.44e9 2.44e9
let gamma = 2*v(lna_in)/v(src) - 1
let zin = 50*(1 + gamma)/(1 - gamma)
let zre = real(zin)
let zim = imag(zin)
let s11 = db(gamma)
echo "zin_re = $&zre"
echo "zin_im = $&zim"
echo "s11_db = $&s11"
.endc
.end
