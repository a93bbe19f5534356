# Transmit level without the antenna load

## Failure

The transmit-level bench drove `ant` from a 50 ohm source with no antenna load at the pin, so the pin swung twice as far as in use and the 1 dB point read +5.6 dBm of available power at `tt`, about 6 dB low. It ran on the schematic, reported no harmonics, and the small-signal isolation to M1's gate (22.7 dB at `ss_hot` against 38.1 dB to `lna_in`) had no row.

## Fix

`bench/txpower.sp` now has a 50 ohm antenna load at the pin, and `mulvira/txpower.py` reports the delivered power at 1 dB compression, the second and third harmonics at the antenna at 0, +4 and +8 dBm delivered and the carrier at M1's gate, on the extracted core at `tt` and `ss_hot` (`runs/txpower.md`). The delivered 1 dB point is +11.13 dBm at `tt` and +10.71 dBm at `ss_hot`. The script fails where the source or the load is not 50 ohm or the delivered power exceeds the available power, which is how a missing load shows. The own row `iso_gate` holds the isolation to M1's gate at 20 dB or more at every corner and crossing.
