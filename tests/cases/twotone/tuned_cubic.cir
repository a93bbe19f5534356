* ---------------------------------------------------------------- tests/cases/twotone/tuned_cubic.cir
* Behavioural cubic between two tanks, IIP3 near -10 dBm
* Each tank is 1 kohm with L and C resonant at 2.44 GHz, a Q of 10 as Ld1 and
* Ld2 have, so that the record's step and method act on it as on the front
* end. At the centre x follows ant, and the cubic's intercept lies at 0.1 V
* at x. tests/test_twotone.py holds the same values for the exact answer.
Rinput ant 0 50

* input tank
Gin 0 x ant 0 1m
Rx x 0 1k
Lx x 0 6.5227e-9
Cx x 0 0.65227e-12

* cubic current into the output tank
Bcubic 0 rfout i = 10m*v(x) - 1.3333333333*v(x)*v(x)*v(x)
Rout rfout 0 1k
Lout rfout 0 6.5227e-9
Cout rfout 0 0.65227e-12
