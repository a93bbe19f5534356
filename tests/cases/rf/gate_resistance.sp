* Gate resistance of sg13_lv_nmos in the standard and RF modes
* One 10-finger instance in each mode, and the RF device split in two, each
* gate fed at 0.6 V through a choke so the AC current enters the gate alone.
xrf  d grf  0 0 sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=1
xstd d gstd 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=0
xha  d ghalf 0 0 sg13_lv_nmos w=5u l=0.13u ng=5 rfmode=1
xhb  d ghalf 0 0 sg13_lv_nmos w=5u l=0.13u ng=5 rfmode=1
vd d 0 0.6
vrf  brf  0 dc 0.6 ac 1
vstd bstd 0 dc 0.6 ac 1
vhalf bhalf 0 dc 0.6 ac 1
lrf  brf  grf  1
lstd bstd gstd 1
lhalf bhalf ghalf 1

.control
ac lin 1 2.44e9 2.44e9
let rin_rf = real(v(grf)/(-i(vrf)))
let rin_std = real(v(gstd)/(-i(vstd)))
let rin_half = real(v(ghalf)/(-i(vhalf)))
echo "rin_rf = $&rin_rf"
echo "rin_std = $&rin_std"
echo "rin_half = $&rin_half"
.endc
.end
