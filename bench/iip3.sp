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

.options method=gear reltol=1e-4
.save v(rfout) v(ant)

.control
set wr_singlescale
set wr_vecnames

* one 200 ns beat period after 300 ns of settling, for each tone level
* Windows that start 250 ns or more after the tones agreed within 0.002 dB
* at tt and ff_cold. linearize puts the solver's uneven steps on the 5 ps grid.
foreach level -30 -35
  let emf = sqrt(8*50*1e-3*10^($level/10))
  alterparam emf = $&emf
  reset
  tran 5p 500n 300n 5p
  linearize v(rfout) v(ant)
  wrdata twotone{$level}.txt v(rfout) v(ant)
  let points = length(time)
  echo "twotone record twotone{$level}.txt tone_dbm $level points $&points"
end
.endc
.end
