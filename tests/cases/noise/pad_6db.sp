Matched 6 dB T pad between 50 ohm terminations, for the noise figure code
* The pad sits at 290 K, and the source and load are silent, so the noise
* figure equals the pad's loss.
.temp 16.85
.param source_ohm = 50

vsource src   0     dc 0 ac 1
rsource src   in    {source_ohm} noisy=0
rin     in    mid   16.6139424583
rshunt  mid   0     66.9310406477
rout    mid   rfout 16.6139424583
rload   rfout 0     50 noisy=0

.control
noise v(rfout) vsource lin 1 2.44e9 2.44e9 1
let source_ohm = @rsource[resistance]
let source_noisy = @rsource[noisy]
print source_ohm source_noisy
print onoise_spectrum inoise_spectrum
.endc
.end
