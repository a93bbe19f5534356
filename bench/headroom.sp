* Mulvira headroom: M1 Vds less its saturation voltage
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* receive mode: en high, tx low (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 {vdd}

Vsource src 0 dc 0
Rsource src ant 50

Xdut ant rfout en tx iref vdd 0 mulvira

* replica of one M1 instance with its terminals forced to M1's labelled nodes, so the
* saturation voltage still reads after extraction renumbers the devices
Erd rd 0 xdut.xstage1.xlna1.x1 0 1
Erg rg 0 xdut.xstage1.xlna1.g1 0 1
Ers rs 0 xdut.xstage1.s1 0 1
XMrep rd rg rs 0 sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1

.control
op
let vds = v(xdut.xstage1.xlna1.x1) - v(xdut.xstage1.s1)
let vdsat = @n.xmrep.nsg13_lv_nmos[vdss]
let margin = 1000*(vds - vdsat)
let vds_mv = 1000*vds
let vdsat_mv = 1000*vdsat
echo "vds1_mv = $&vds_mv"
echo "vdsat1_mv = $&vdsat_mv"
echo "sat_margin_mv = $&margin"

* reference pin: its voltage must leave a PMOS reference output room below vdd
let iref_v = v(iref)
let iref_room = 1000*(v(vdd) - v(iref))
echo "iref_v = $&iref_v"
echo "iref_headroom_mv = $&iref_room"

* supply current at the operating point, against the specification's 8 mA
let idd = -1000*i(vdd)
let meets = idd <= 8
echo "idd_op_ma = $&idd"
echo "meets_idd = $&meets"
.endc
.end
