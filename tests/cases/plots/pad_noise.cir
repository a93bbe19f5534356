* ---------------------------------------------------------------- tests/cases/plots/pad_noise.cir
* Matched 6 dB T pad at 290 K between silent 50 ohm terminations

.temp 16.85
.param source_ohm = 50
Vsource src 0 dc 0 ac 1
Rsource src in {source_ohm} noisy=0
Rin in mid 16.6139424583
Rshunt mid 0 66.9310406477
Rout mid rfout 16.6139424583
Rload rfout 0 50 noisy=0
