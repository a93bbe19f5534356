* Mulvira txpower: transmit mode, carrier at ant stepped from -10 to +20 dBm
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* transmit mode: en high, tx high (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 0

* carrier schedule: levels of whole periods, in steps of step_db
.param freq=2.44e9 first_dbm=-10 step_db=2 levels=16 dwell_periods=24
.param dwell={dwell_periods/freq}
.csparam freq={freq}
.csparam first_dbm={first_dbm}
.csparam step_db={step_db}
.csparam levels={levels}
.csparam dwell_periods={dwell_periods}
.csparam dwell={dwell}

* Each step falls on a zero of the sine, so the carrier has no jump.
Bsource src 0 v = sqrt(8*50*1e-3*pwr(10, (first_dbm + step_db*min(floor(time/dwell), levels - 1))/10))
+ * sin(2*pi*freq*time)
Rsource src ant 50

Xdut ant rfout en tx iref vdd 0 mulvira

.options method=gear reltol=1e-4 klu
.save v(ant) v(xdut.xstage1.xlna1.g1)

.control
set wr_singlescale
set wr_vecnames

* 5 ps as in the iip3 bench, where 10 ps under gear damped the tones
let stop = levels*dwell
tran 5p $&stop 0 5p
linearize v(ant) v(xdut.xstage1.xlna1.g1)
wrdata txpower.txt v(ant) v(xdut.xstage1.xlna1.g1)
let points = length(time)
echo "txpower record txpower.txt points $&points"
echo "txpower schedule freq_hz $&freq first_dbm $&first_dbm step_db $&step_db levels $&levels dwell_periods $&dwell_periods"
.endc
.end
