* Tone switched on at full amplitude and over a raised cosine, into a 40 ns pole
Vstep step 0 sin(0 1 2.44e9)
Rstep step slow 20k
Cstep slow 0 2p
Bramp ramp 0 v = sin(2 * pi * 2.44e9 * time) * (time < 3e-9 ? 0.5 - 0.5 * cos(pi * time / 3e-9) : 1)
Rramp ramp smooth 20k
Cramp smooth 0 2p
.options method=trap reltol=1e-6 trtol=700
.control
tran 5e-12 12.459e-9 10e-9 5e-12
meas tran step_dc avg v(slow) from=10e-9 to=12.459e-9
meas tran ramp_dc avg v(smooth) from=10e-9 to=12.459e-9
echo "step_dc = $&step_dc"
echo "ramp_dc = $&ramp_dc"
.endc
.end
