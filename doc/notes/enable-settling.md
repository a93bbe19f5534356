# Slow turn-on from a large interstage divider

## Failure

The first interstage divider used Cc = 2.1 pF and Cp = 14 pF, with Cp also tuning the Ld1 tank. After each enable the 20 uA reference must charge Cp through Rb2 to M3's gate voltage, and the 4 pF DC block on M1's gate through Rb1 likewise. The `function` bench at `tt` showed the output reaching 90 % of its swing about 800 ns after the enable edge, so the measurement window at 700 to 900 ns read 15.4 dB where the AC gain was 19 dB.

## Fix

The tank capacitance was moved to a separate capacitor Cd from the Ld1 node to `vss`, which stays charged in sleep because that node sits at `vdd`. The divider shrank to Cc = 0.3 pF and Cp = 1.5 pF at the same ratio, and the DC block to 2 pF. Turn-on is now 260 to 360 ns over the four corners (`ton_ns`), and the own row `turn_on` holds it under 600 ns, inside the 650 ns before the gain window.

The references now charge their decoupling from 200 and 220 uA behind the pre-mirror, and the `function` record was cut to 480 ns because the RF model costs about 0.4 s a simulated ns. The gain window is 320 to 400 ns, 300 ns after the enable edge, and `turn_on` holds the turn-on under 280 ns. The extracted core turns on in 245 ns at `ss_cold`, its slowest corner, where Rb1 charging the DC block sets the pace.
