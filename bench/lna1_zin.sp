* Stage 1 alone: input impedance at 2.44 GHz through Lg
.include blocks/lna1.spice
.include blocks/coil.spice

Vdd vdd 0 {vdd}

* gate bias from a replica of the bias block's M1 reference (M2r over M1r, 8 fingers
* each) at its nominal 160 uA, so that M1 runs near its nominal current at every corner
Iref vdd r1 160u
XMrep2 r1 vdd x1r 0 sg13_lv_nmos w=8u l=0.13u ng=8
XMrep1 x1r r1 0 0 sg13_lv_nmos w=8u l=0.13u ng=8

* test current into the input; the resistor only gives the node a DC path
Iin 0 in dc 0 ac 1
Rdc in 0 1e9

XLg in g coil l=10.2n
XLs s1 0 coil l=0.5n
XLd1 vdd d1 coil l=2.1n
Xdut g s1 d1 r1 vdd 0 lna1

.control
op
let id1 = -i(vdd) - 160e-6
let id1_ma = 1000*id1
echo "id1_ma = $&id1_ma"
ac lin 1 2.44e9 2.44e9
let zre = real(v(in))
let zim = imag(v(in))
echo "zin_re = $&zre"
echo "zin_im = $&zim"
.endc
.end
