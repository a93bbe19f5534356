* Bias alone: reference outputs from a 20 uA reference, enabled
.include blocks/bias.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref 0 iref 20u

* vb1 and vb2 feed gates through resistors, so they carry no DC load
Xdut iref en vb1 vb2 vdd 0 bias

.control
op
* the pd, r1 and r3 branches are the whole supply current when enabled
let itotal = -1e6*i(vdd)
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let iref_v = v(iref)
echo "ibias_ua = $&itotal"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "iref_v = $&iref_v"
.endc
.end
