* Mulvira noise: noise figure at 2.44 GHz, switch included
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* receive mode: en high, tx low (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 {vdd}

* 50 ohm antenna, silent
* Its 290 K noise is added by mulvira/noisefig.py from the input-referred
* density, because an instance temp= does not set 290 K in ngspice-45.
.param source_ohm = 50
Vsource src 0 dc 0 ac 1
Rsource src ant {source_ohm} noisy=0

Xdut ant rfout en tx iref vdd 0 mulvira

.control
noise v(rfout) vsource lin 1 2.44e9 2.44e9 1
setplot noise1
let source_ohm = @rsource[resistance]
let source_noisy = @rsource[noisy]
print source_ohm source_noisy
print onoise_spectrum inoise_spectrum
.endc
.end
