* ---------------------------------------------------------------- tests/cases/twotone/cubic.cir
* Behavioural cubic behind a matched 50 ohm input, IIP3 of -10 dBm
* y = a1 x + a3 x^3 with a1 = 10 and a3 = -4000/3 puts the input intercept
* at sqrt(4/3 a1/|a3|) = 0.1 V at ant, which is -10 dBm available from 50 ohm.
Rinput ant 0 50
Bcubic rfout 0 v = 10*v(ant) - 1333.333333333*v(ant)*v(ant)*v(ant)
Rload rfout 0 1k
