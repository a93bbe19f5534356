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
* alone cut the steps short in the record and read -110.6 dBV there.
* Trapezoidal steps keep the tanks' gain that gear damps, so trap at 6.25 ps
* reads the tuned cubic closer than gear at 5 ps. Trap at 8 ps read it 0.064 dB
* off, and at 15 ps and 20 ps the front end failed to start or rang.
.options method=trap reltol=1e-6 trtol=700 klu
.save v(rfout)

.control
set wr_singlescale
set wr_vecnames

* one 200 ns beat period after 100 ns of settling
* The tones move M1's gate through Rb1 and Cdc, which settles with about 56 ns
* at tt, so the settling is not cut. At -55 dBm a window from 80 ns read IM3
* 0.65 dB off the one from 100 ns. linearize puts the solver's steps on the grid.
tran 6.25p 300n 100n 6.25p
linearize v(rfout)
wrdata twotone.txt v(rfout)
let points = length(time)
echo "twotone record twotone.txt tone_dbm $&tone_dbm points $&points"
* accepted and rejected steps, to catch a record that rang
rusage accept rejected
.endc
.end
