* Mulvira supply current by mode: receive, off and transmit
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* drivers invert, so a low driver sets its pin high
Venb endrv 0 0
Vtxb txdrv 0 {vdd}

Vsource src 0 dc 0
Rsource src ant 50

Xdut ant rfout en tx iref vdd 0 mulvira

.control
* receive: en high, tx low
op
let supply = v(vdd)
let idd_rx = -1e3*i(vdd)
echo "idd_rx_ma = $&idd_rx"

* off: en low, whatever tx is
alter venb dc = $&supply
op
let idd_off = -1e9*i(vdd)
echo "idd_off_na = $&idd_off"

* transmit: en high, tx high
alter venb dc = 0
alter vtxb dc = 0
op
let idd_tx = -1e9*i(vdd)
echo "idd_tx_na = $&idd_tx"
.endc
.end
