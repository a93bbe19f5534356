* Mulvira ringing: vdd1 and vdd2 after the enable edge, 1 nH supply wire
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* enable edge of 100 ps at 20 ns through the kit inverter, tx low
Venb endrv 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vtxb txdrv 0 {vdd}

* supply wire from the fixture's source to the pin
Lwire vdd wire 1n
Rwire wire pin 0.2

* silent 50 ohm antenna
Vsource src 0 dc 0
Rsource src ant 50

Xdut ant rfout en tx iref pin 0 mulvira

.options method=gear reltol=1e-4
.save v(pin) v(xdut.vdd1) v(xdut.vdd2) i(vdd)

.control
tran 10p 320n 0 10p

* settled values before the edge and at the end
meas tran pin_sleep avg v(pin) from=10n to=19n
meas tran vdd1_sleep avg v(xdut.vdd1) from=10n to=19n
meas tran vdd2_sleep avg v(xdut.vdd2) from=10n to=19n
meas tran pin_on avg v(pin) from=300n to=320n
meas tran vdd1_on avg v(xdut.vdd1) from=300n to=320n
meas tran vdd2_on avg v(xdut.vdd2) from=300n to=320n
meas tran idd_on avg i(vdd) from=300n to=320n

* extremes after the edge
meas tran pin_low min v(pin) from=20n to=320n
meas tran pin_high max v(pin) from=20n to=320n
meas tran vdd1_low min v(xdut.vdd1) from=20n to=320n
meas tran vdd1_high max v(xdut.vdd1) from=20n to=320n
meas tran vdd2_low min v(xdut.vdd2) from=20n to=320n
meas tran vdd2_high max v(xdut.vdd2) from=20n to=320n

* excursions in mV beyond the span from the sleep to the on value
let vdd1_under = 1000*(min(vdd1_sleep, vdd1_on) - vdd1_low)
let vdd1_over = 1000*(vdd1_high - max(vdd1_sleep, vdd1_on))
let vdd2_under = 1000*(min(vdd2_sleep, vdd2_on) - vdd2_low)
let vdd2_over = 1000*(vdd2_high - max(vdd2_sleep, vdd2_on))
let pin_under = 1000*(min(pin_sleep, pin_on) - pin_low)
let pin_over = 1000*(pin_high - max(pin_sleep, pin_on))
let vdd1_drop = 1000*(pin_on - vdd1_on)
let vdd2_drop = 1000*(pin_on - vdd2_on)
let idd = -1000*idd_on
echo "vdd1_under_mv = $&vdd1_under"
echo "vdd1_over_mv = $&vdd1_over"
echo "vdd2_under_mv = $&vdd2_under"
echo "vdd2_over_mv = $&vdd2_over"
echo "pin_under_mv = $&pin_under"
echo "pin_over_mv = $&pin_over"
echo "vdd1_drop_mv = $&vdd1_drop"
echo "vdd2_drop_mv = $&vdd2_drop"
echo "idd_ma = $&idd"

set wr_singlescale
set wr_vecnames
wrdata ringing.txt v(pin) v(xdut.vdd1) v(xdut.vdd2)
.endc
.end
