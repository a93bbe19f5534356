* Mulvira supply: gain, S11, noise figure and mu with a 1 nH supply wire
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* receive mode: en high, tx low (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 {vdd}

* supply wire from the fixture's source to the pin
Lwire vdd wire 1n
Rwire wire pin 0.2

* 50 ohm antenna, 1 V EMF, port 1 of the mu run
* Its 290 K noise is added by mulvira/noisefig.py, as in the noise bench.
Vsource src 0 dc 0 ac 1
Rsource src ant 50 noisy=0

* port 2: 50 ohm probe AC-coupled at rfout, opened after the mu run
Cprobe rfout probe 100p
Rport2 p2 probe 50 noisy=0
Vport2 p2 0 dc 0 ac 0

Xdut ant rfout en tx iref pin 0 mulvira

.control
* mu with the probe in place, forward then reverse
ac dec 100 0.1e9 10e9
let s11 = 2*v(ant) - 1
let s21 = 2*v(probe)
alter vsource ac = 0
alter vport2 ac = 1
ac dec 100 0.1e9 10e9
let s22 = 2*v(probe) - 1
let s12 = 2*v(ant)
let s11f = ac1.s11
let s21f = ac1.s21
let delta = s11f*s22 - s12*s21f
let s11conj = real(s11f) - j(imag(s11f))
let mu = (1 - mag(s11f)^2) / (mag(s22 - delta*s11conj) + mag(s12*s21f))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"

* gain into the mixer load and S11, probe open
alter @rport2[resistance] = 1e12
alter vsource ac = 1
alter vport2 ac = 0
ac lin 17 2.40e9 2.48e9
let gain = db(v(rfout)/0.5)
let s11 = db(2*v(ant) - 1)
meas ac gain_min_db min gain
meas ac s11_max_db max s11
meas ac gain_mid_db find gain at=2.44e9

* noise at 2.44 GHz, read by mulvira/noisefig.py
* The spectrum is the current plot after the run, whatever its number.
noise v(rfout) vsource lin 1 2.44e9 2.44e9 1
let source_ohm = @rsource[resistance]
let source_noisy = @rsource[noisy]
print source_ohm source_noisy
print onoise_spectrum inoise_spectrum
.endc
.end
