* Mulvira isolation: transmit mode, antenna pin to LNA input at 2.44 GHz
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* transmit mode: en high, tx high (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 0

Vsource src 0 dc 0 ac 1
Rsource src ant 50

Xdut ant rfout en tx iref vdd 0 mulvira

.control
ac lin 1 2.44e9 2.44e9
let iso = db(v(ant)/v(xdut.lna_in))
let iso_gate = db(v(ant)/v(xdut.xstage1.xlna1.g1))
echo "iso_db = $&iso"
echo "iso_gate_db = $&iso_gate"
.endc
.end
