* ---------------------------------------------------------------- bench/fixture.spice
* Supplies, reference and control drivers of every bench
.include reference.spice

* supplies: vdd feeds the front end alone, so its current is the IP's own
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* 20 uA reference
Xref iref vbench reference

* control pins through kit inverters
XIen en endrv vbench 0 sg13g2_inv_1
XItx tx txdrv vbench 0 sg13g2_inv_1

* mixer input transistor at rfout
Xmix rfout 0 mixer_load
