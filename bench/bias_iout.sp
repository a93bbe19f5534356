* Bias alone: reference outputs from the 20 uA bench reference, enabled
.include bench/reference.spice

* Vdd feeds the bias alone, so its current is the block's own
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ven en 0 {vdd}
Xref iref vbench reference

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
