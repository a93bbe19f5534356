* Mulvira iip3: two tones at 2.440 and 2.445 GHz, -30 and -35 dBm a tone
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* receive mode from the operating point: en high, tx low (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 {vdd}

* two tones in series behind the 50 ohm antenna, emf set per run
.param emf=20m
Vtone1 src tone2 dc 0 sin(0 {emf} 2.440e9)
Vtone2 tone2 0 dc 0 sin(0 {emf} 2.445e9)
Rsource src ant 50

Xdut ant rfout en tx iref vdd 0 mulvira

* KLU cuts the run time by a third here; it is never used for .noise
.options method=gear reltol=1e-4 klu
.save v(rfout) v(ant)

.control
set wr_singlescale
set wr_vecnames

* one 200 ns beat period after 100 ns of settling, for each tone level
* A window from 100 ns read IIP3 0.06 dB off one from 300 ns at tt, and each
* simulated ns costs about half a second. A 10 ps step under gear damped the
* tones and read IIP3 7 dB low. linearize puts the solver's steps on the grid.
foreach level -30 -35
  let emf = sqrt(8*50*1e-3*10^($level/10))
  alterparam emf = $&emf
  reset
  tran 5p 300n 100n 5p
  linearize v(rfout) v(ant)
  wrdata twotone{$level}.txt v(rfout) v(ant)
  let points = length(time)
  echo "twotone record twotone{$level}.txt tone_dbm $level points $&points"
end
.endc
.end
