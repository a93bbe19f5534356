Matched 6 dB T pad at 85 C, for the noise figure code
* The pad sits at 358.15 K, so its noise figure is 1 + (L - 1) * 358.15 / 290,
* about 6.70 dB, while a source taken at the pad's temperature reads 6 dB.
.temp 85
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
