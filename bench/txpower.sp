* Mulvira txpower: transmit mode, carrier into the 50 ohm antenna stepped from -4 to +20 dBm available
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* transmit mode: en high, tx high (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 0

* carrier schedule: levels of whole periods, in steps of step_db
* The harmonics are read between steps at set delivered levels. Over 2 dB
* that reading moved them by up to 0.44 dB at tt and 0.88 dB at ss_hot, where
* the off switch starts to conduct, so the steps are 1 dB.
.param freq=2.44e9 first_dbm=-4 step_db=1 levels=25 dwell_periods=24
.param dwell={dwell_periods/freq}
.csparam freq={freq}
.csparam first_dbm={first_dbm}
.csparam step_db={step_db}
.csparam levels={levels}
.csparam dwell_periods={dwell_periods}
.csparam dwell={dwell}

* transmitter as a 50 ohm source, antenna as a 50 ohm load at the pin
* Each step falls on a zero of the sine, so the carrier has no jump.
Bsource src 0 v = sqrt(8*50*1e-3*pwr(10, (first_dbm + step_db*min(floor(time/dwell), levels - 1))/10))
+ * sin(2*pi*freq*time)
Rsource src ant 50
Rantenna ant 0 50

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
let source_ohm = @rsource[resistance]
let load_ohm = @rantenna[resistance]
echo "txpower record txpower.txt points $&points"
echo "txpower schedule freq_hz $&freq first_dbm $&first_dbm step_db $&step_db levels $&levels dwell_periods $&dwell_periods"
echo "txpower ports source_ohm $&source_ohm load_ohm $&load_ohm"
.endc
.end
