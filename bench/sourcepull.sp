* Mulvira source pull: noise against source impedance at 2.44 GHz
.include blocks/mulvira.spice
.include bench/mixer_load.spice
.include bench/fixture.spice

* receive mode: en high, tx low (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 {vdd}

Xdut ant rfout en tx iref vdd 0 mulvira

* ---------------------------------------------------------------- source network
* Zs = Rs + jXs from a silent resistor and an ideal series L and C. The C is
* fixed near -200 ohm and only the L is altered, to Xs + 200 ohm, so Xs must
* stay above -200 ohm. Lchoke holds ant at 0 V at DC past the C.
Vsource src 0   dc 0 ac 1
Rsource src sl  50 noisy=0
Lsource sl  sc  13.04n
Csource sc  ant 326.2f
Lchoke  ant 0   1m

.control
set frequency = 2.44e9
set rs_values = (   25   50  100   25   50  100   25   50  100   50   50  150  200 )
set xs_values = (  -40  -40  -40    0    0    0   40   40   40  -80   80   30  -20 )
echo pull_points = $#rs_values

set point = 1
while $point <= $#rs_values
  alter rsource = $rs_values[$point]
  let omega = 2*pi*$frequency
  alter lsource = ($xs_values[$point] + 1/(omega*@csource[capacitance]))/omega
  noise v(rfout) vsource lin 1 $frequency $frequency 1

  * values read back from the instances, at the frequency of the run
  let omega_run = 2*pi*frequency
  let rs_ohm = @rsource[resistance]
  let xs_ohm = omega_run*@lsource[inductance] - 1/(omega_run*@csource[capacitance])
  let inoise = inoise_spectrum
  echo source point: rs_ohm $&rs_ohm xs_ohm $&xs_ohm inoise $&inoise
  destroy all

  let next = $point + 1
  set point = "$&next"
end
.endc
.end
