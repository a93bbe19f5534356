# Noise source at 317 K

## Failure

The noise bench held its 50 ohm source at 290 K with `Rsource ... temp=16.85`. ngspice-45 reads a resistor's instance `temp=` as that figure plus 300.15 K, whatever `.temp`, so the source sat at 317 K and every noise figure read low (2.84 dB at `tt` against 3.03 dB with the source truly at 290 K, first cut). The matched-pad tests could not see it, because every pad resistor took the same wrong temperature.

## Fix

The source resistor is `noisy=0`, and `mulvira/noisefig.py` adds its 290 K term from the transfer that `.noise` reports: F = 1 + inoise^2 / (4 k 290 Rs), with Rs printed by the deck from the resistor itself. A four-line deck in `tests/cases/noise/resistor_temp.sp` shows the 317 K reading and that `noisy=0` silences a resistor. The pads now run at `.temp 16.85` and read their loss within 0.05 dB, and a 6 dB pad at `.temp 85` reads 6.70 dB, its true noise figure, which the old code read as 6.0 dB.
