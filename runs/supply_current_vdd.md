# Supply current against vdd at tt

The receive-mode supply current was taken at the operating point from the `headroom` bench at the `tt` process corner and 27 C, with `signoff sim signoff/mulvira.toml headroom --corner tt --samples 0 --at vdd=1.08,1.2,1.32`, on 2026-12-23, with the core (trsw, lna1, bias) extracted from its layout and lna2, the decoder and the fixtures as schematic. The mixer load and the bench reference have their own supplies and are not counted.

| vdd (V) | Supply current (mA) | M1 saturation margin (mV) | iref pin below vdd (mV) |
|---------|---------------------|---------------------------|-------------------------|
| 1.08    | 6.48                | 236                       | 717                     |
| 1.20    | 6.97                | 339                       | 837                     |
| 1.32    | 7.47                | 442                       | 957                     |

The current moves by 15 % over the supply range. M3's reference diode does not follow its drain, which sits at `vdd`, and the pre-mirror's PMOS copies see their Vds change with `vdd`. All three stay below the 8 mA row, which the specification states at 1.2 V only. The row `supply_current` reads the `function` bench, a transient, in `runs/signoff-mulvira.md`.
