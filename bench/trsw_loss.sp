* Switch alone: receive-mode insertion loss at 2.44 GHz, with the pad's ESD pair
.include blocks/mulvira.spice

* the decoder's receive levels
Vdd vdd 0 {vdd}
Vrxon rx_on 0 {vdd}
Vrxoff rx_off 0 0

* 50 ohm source and 50 ohm load
Vsource src 0 dc 0 ac 1
Rsource src ant 50
Rload lna_in 0 50

* the antenna side of the top level: ESD pair, pad wire load and trsw
Xdut ant lna_in rx_on rx_off vdd 0 rfin

.control
ac lin 1 2.44e9 2.44e9
* a through connection would give half the source EMF at the load
let loss = -db(2*v(lna_in)/v(src))
echo "loss_db = $&loss"
.endc
.end
