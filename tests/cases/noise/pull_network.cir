Noisy two-port of known noise parameters, for the source-pull fit
* Series L (+30 ohm at 2.44 GHz), series R1 and shunt R2 at 290 K, read by a
* silent amplifier. The input-referred noise is e1 + i2 (Zs + R1 + jX), so
* Zopt = sqrt(R1 (R1 + R2)) - jX = 60 - j30 ohm, Fmin = 1 + 2 (R1 + 60) / R2 = 2,
* Rn = R1 + (R1^2 + X^2) / R2 = 28.125 ohm and F = 2.125 at 50 ohm. The test
* appends the source network and control of the source-pull bench.
.temp 16.85

Lseries ant   a    1.956823070802n
R1      a     n    20
R2      n     0    160
Eamp    rfout 0    n 0 10

