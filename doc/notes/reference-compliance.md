# Reference pin pushed out of compliance

## Failure

The first bias block placed an NMOS enable switch in series with the `iref` pin. At `ss_cold` (1.08 V, -40 C) the switch's gate-source voltage was only 0.49 V above the reference node at 0.59 V, so it dropped about 0.47 V and pushed the pin to 1.06 V. The bench reference, a PMOS mirror output fed from the 1.08 V supply, then left saturation and delivered 2.9 uA instead of 20 uA. M1 ran at 0.55 mA and the gain fell to -4.5 dB (`signoff sim signoff/mulvira.toml ac --corner ss_cold`, schematic). An ideal current source in the bench would have hidden it.

## Fix

No switch sits in series with the pin. In sleep an NMOS shunts the pin to `vss`, and the pull-downs on `vb1` and `vb2` hold both stages off. The pin sat at the reference device's gate voltage, 0.73 V at `ss_cold` and 0.64 V at `tt`. Since the references moved behind a pre-mirror, the pin sits at the gate of the wide long-L diode Mn0, 0.36 V at `tt` (`headroom` bench, figure `iref_v`, schematic). The own row `iref_compliance` in `signoff/mulvira.toml` keeps it at least 300 mV below `vdd` at every corner.
