* Mulvira function: sleep, receive from 20 ns, transmit from 400 ns
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* control edges of 100 ps through the kit inverters (drivers invert)
Venb endrv 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vtxb txdrv 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)

* -30 dBm available at the antenna: 20 mV EMF amplitude into 50 ohm
Vsource src 0 dc 0 sin(0 20m 2.44e9)
Rsource src ant 50

Xdut ant rfout en tx iref vdd 0 mulvira

* KLU cuts the run time by a third here; it is never used for .noise
.options method=gear reltol=1e-4 klu
.save v(rfout) v(ant) v(xdut.lna_in) i(vdd) v(en) v(tx)

.control
* The RF model's charge network costs about 0.4 s a simulated ns, so the
* record is kept to 480 ns. A 20 ps step read the gain 1.7 dB low under gear.
tran 10p 480n 0 10p

* receive window once settled
meas tran out_max max v(rfout) from=320n to=400n
meas tran out_min min v(rfout) from=320n to=400n
meas tran idd_avg avg i(vdd) from=320n to=400n
let rx_amp = (out_max - out_min)/2
let rx_gain = db(rx_amp/10m)
let idd = -1000*idd_avg
echo "rx_gain_db = $&rx_gain"
echo "idd_ma = $&idd"

* transmit window: the shunt switch holds the LNA input down
meas tran ant_max max v(ant) from=430n to=480n
meas tran ant_min min v(ant) from=430n to=480n
meas tran in_max max v(xdut.lna_in) from=430n to=480n
meas tran in_min min v(xdut.lna_in) from=430n to=480n
let tx_iso = db((ant_max - ant_min)/(in_max - in_min))
echo "tx_iso_db = $&tx_iso"

* sleep current
meas tran isleep_avg avg i(vdd) from=5n to=18n
let isleep = -1e6*isleep_avg
echo "isleep_ua = $&isleep"

* turn-on: first crossing of 90 % of the settled swing after the enable edge
let mid = (out_max + out_min)/2
let threshold = mid + 0.9*rx_amp
meas tran t_on when v(rfout)=$&threshold rise=1 from=20n
let ton = 1e9*(t_on - 20n)
echo "ton_ns = $&ton"
.endc
.end
