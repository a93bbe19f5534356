* Mulvira iip3: two tones at 2.440 and 2.445 GHz, tone_dbm dBm a tone
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* receive mode from the operating point: en high, tx low (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 {vdd}

* two tones in series behind the 50 ohm antenna, one level a run
* mulvira/iip3.py rewrites tone_dbm for each of its ngspice processes.
.param tone_dbm=-40
.param emf={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
.csparam tone_dbm={tone_dbm}
Vtone1 src tone2 dc 0 sin(0 {emf} 2.440e9)
Vtone2 tone2 0 dc 0 sin(0 {emf} 2.445e9)
Rsource src ant 50

Xdut ant rfout en tx iref vdd 0 mulvira

* KLU cuts the run time by a third here; it is never used for .noise
* reltol=1e-6 puts the Newton error of the front end below its IM3 at -55 dBm,
* where reltol=1e-4 read -130.0 dBV against -140.5 dBV at 1e-6 and 1e-7 (tt).
* trtol=700 keeps the truncation tolerance of reltol=1e-4, because reltol=1e-5
* alone cut the 5 ps steps short in the record and read -110.6 dBV there.
.options method=gear reltol=1e-6 trtol=700 klu
.save v(rfout) v(ant)

.control
set wr_singlescale
set wr_vecnames

* one 200 ns beat period after 100 ns of settling
* A window from 100 ns read IIP3 0.06 dB off one from 300 ns at tt, and each
* simulated ns costs about half a second. A 10 ps step under gear damped the
* tones and read IIP3 7 dB low. linearize puts the solver's steps on the grid.
tran 5p 300n 100n 5p
linearize v(rfout) v(ant)
wrdata twotone.txt v(rfout) v(ant)
let points = length(time)
echo "twotone record twotone.txt tone_dbm $&tone_dbm points $&points"
.endc
.end
