# signoff run signoff/mulvira.toml

The table below is the `spec/table.md` that `signoff run signoff/mulvira.toml` wrote on 2026-12-24, as part of `.ci/run` on a clean clone of commit b6a1ea8 (69 min 0 s for the whole of `.ci/run` on 8 cores), copied unchanged. The core (trsw, lna1, bias) was simulated from netlists extracted from its layout, with capacitance only, and divider, lna2, the decoder and the bench fixtures from their schematics, so signoff marks each row "met on the schematic". Four locked corners were run, with 40 fixed-seed mismatch samples at `ss_cold` (locked row) and at `ss_hot` and `tt` (own rows). The model rows come from `mulvira/model.py`, whose block parameters come from its three block testbenches, simulated in the same run, and the `budget` row judges them against the third split of `mulvira/budget.py`. Its spec check met all 28 rows, `budget` included, and its verdict was SIGNOFF FAIL, because its faults check failed on the divider fault (2 of 3 caught). Under that fault the model stopped on its own level checks at `tt` and `ff_cold`, so the `budget` row had no value there, and signoff did not count the row as failed by the fault. The level checks were then made a figure of their own, judged by the row `model_levels` (commit fbe9c69), so that the model's other figures still print. `signoff run signoff/mulvira.toml --only faults` on a clean clone of fbe9c69 then caught all three faults, the divider fault by `budget` at `tt`, `ss_cold` and `ff_cold` (`runs/fault-divider.md`). The shunt gate fault does not fail the isolation row that the specification meant it for, so that shortfall stays in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain, antenna pin to mixer input, 2.40 to 2.48 GHz | at least 14 | 20.027 | dB | ss_hot | 20.027 | 27.168 | met on the schematic |
| Noise figure at 2.44 GHz, switch included | at most 4.5 | 3.3667 | dB | ss_hot | 1.9533 | 3.3667 | met on the schematic |
| Input reflection, 2.40 to 2.48 GHz | at most -8 | -14.4 | dB | ff_cold | -18.063 | -14.4 | met on the schematic |
| Transmit-mode isolation, antenna pin to LNA input, 2.44 GHz | at least 20 | 38.084 | dB | ff_cold | 38.084 | 40.222 | met on the schematic |
| Input third-order intercept, tones at 2.440 and 2.445 GHz (model) | at least -12 | -7.0011 | dBm | ss_cold | -7.0011 | -5.0072 | met on the schematic |
| Share of 40 mismatch samples that meet the gain and S11 rows | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| Supply current in receive mode | at most 8 | 7.0289 | mA | tt | 7.0289 | 7.0289 | met on the schematic |
| Noise figure at 2.44 GHz, typical (stretch) | at most 3 | 2.4889 | dB | tt | 2.4889 | 2.4889 | met on the schematic (stretch) |
| Input third-order intercept (model, stretch) | at least -8 | -7.0011 | dBm | ss_cold | -7.0011 | -5.0072 | met on the schematic (stretch) |
| Least mu factor, 0.1 to 10 GHz, mixer load and 50-ohm probe at the output | at least 1 | 1.0034 |  | ss_cold | 1.0034 | 1.004 | met on the schematic |
| Stage-1 input device Vds less its saturation voltage | at least 0 | 188.75 | mV | ss_cold | 188.75 | 472.84 | met on the schematic |
| Whole circuit in transient, receive-mode gain after enable (typical) | at least 14 | 27.388 | dB | tt | 27.388 | 27.388 | met on the schematic |
| Whole circuit in transient, receive-mode gain after enable | at least 14 | 20.978 | dB | ss_hot | 20.978 | 27.388 | met on the schematic |
| Model less transistors, band-centre gain | at least -0.5, at most 0.5 | -0.0011 | dB | ff_cold | -0.0011 | -0.0008 | met on the schematic |
| Model less a transistor two-tone run, IIP3 | at least -1.5, at most 1.5 | -0.6344 | dB | tt | -0.6344 | -0.6344 | met on the schematic |
| Block figures outside their error-budget allocation | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.3841 | ns | tt | 0.3841 | 0.3841 | met |
| Worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.2186 | ns | tt | 0.2186 | 0.2186 | met |
| Reference pin below vdd, room for a PMOS reference output | at least 300 | 659.88 | mV | ss_cold | 659.88 | 977.97 | met on the schematic |
| Enable edge to 90 % of the receive swing, inside the 300 ns before the gain window | at most 280 | 239.79 | ns | ss_cold | 188.38 | 239.79 | met on the schematic |
| Share of 40 mismatch samples that meet the gain and S11 rows at ss_hot | at least 0.95 | 1 |  | ss_hot, mean of 40 samples | 1 | 1 | met on the schematic |
| Share of 40 mismatch samples that meet the noise-figure row at ss_hot | at least 0.95 | 1 |  | ss_hot, mean of 40 samples | 1 | 1 | met on the schematic |
| Share of 40 mismatch samples that meet the supply-current row at tt | at least 0.95 | 1 |  | tt, mean of 40 samples | 1 | 1 | met on the schematic |
| Noise figure at 50 ohm less NFmin, 2.44 GHz | at most 0.2 | 0.1711 | dB | tt | 0.1378 | 0.1711 | met on the schematic |
| Transmit-mode isolation, antenna pin to M1's gate, 2.44 GHz, small signal | at least 20 | 22.691 | dB | ss_hot | 22.691 | 24.795 | met on the schematic |
| Two-tone IIP3 of the transistors, read at the settled level (IM3 slope within 3 +/- 0.2) | at least -12 | -7.0565 | dBm | ss_cold | -7.0565 | -4.8733 | met on the schematic |
| Model less a transistor two-tone run, IIP3, at every corner | at least -1, at most 1 | -0.6344 | dB | tt | -0.6344 | 0.0554 | met on the schematic |

The values at each corner, from `spec/values.csv` of the same run, are given below in the row's unit.

| Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain | 27.17 | 21.79 | 20.03 | 23.85 |
| nf | 2.489 | 2.179 | 3.367 | 1.953 |
| s11 | -17.51 | -17.68 | -18.06 | -14.4 |
| isolation | 39.35 | 40.22 | 39.72 | 38.08 |
| iip3 | -6.496 | -7.001 | -5.007 | -6.55 |
| supply_current | 7.029 |  |  |  |
| nf_stretch | 2.489 |  |  |  |
| iip3_stretch | -6.496 | -7.001 | -5.007 | -6.55 |
| stability | 1.004 | 1.003 | 1.003 | 1.004 |
| headroom | 340 | 188.8 | 204.6 | 472.8 |
| function_typical | 27.39 |  |  |  |
| function | 27.39 | 22.64 | 20.98 | 26.78 |
| model_gain | -0.001 | -0.0009 | -0.0008 | -0.0011 |
| model_iip3 | -0.6344 |  |  |  |
| budget | 0 | 0 | 0 | 0 |
| logic_bench | 0 |  |  |  |
| logic_reset | 0 |  |  |  |
| flow_route | 0 |  |  |  |
| flow_slack_slow | 0.3841 |  |  |  |
| flow_slack_fast | 0.2186 |  |  |  |
| iref_compliance | 836.9 | 659.9 | 692.7 | 978 |
| turn_on | 192.6 | 239.8 | 200.4 | 188.4 |
| snim | 0.1711 |  | 0.1378 |  |
| iso_gate | 23.45 | 23.14 | 22.69 | 24.79 |
| iip3_transistor | -5.862 | -7.056 | -4.873 | -6.144 |
| model_iip3_corners | -0.6344 | 0.0554 | -0.1339 | -0.4059 |

The mismatch samples spread as follows (from the sample logs of the same run). At `ss_hot` the least in-band gain of the 40 samples runs from 19.45 to 20.39 dB, the worst S11 from -18.34 to -17.58 dB and the noise figure from 3.32 to 3.45 dB. At `ss_cold` the least gain runs from 21.06 to 22.25 dB. At `tt` the supply current at the operating point runs from 6.53 to 7.32 mA. Every sample meets every row.

The two-tone bench printed these figures besides `iip3_dbm`. The intercept is read at the lower level of the settled pair, and the IM3 slope is that of the pair. The record runs on trapezoidal steps of 6.25 ps (`doc/notes/twotone-level.md`). The model's IIP3 (in-phase sum) is printed beside it, with the model less the transistors, which the own row `model_iip3_corners` holds within 1 dB at every corner.

| Corner    | Two-tone IIP3 | Read at | IM3 slope | Model IIP3 | Model less transistors |
|-----------|---------------|---------|-----------|------------|------------------------|
| `tt`      | -5.86 dBm     | -45 dBm | 2.962     | -6.50 dBm  | -0.63 dB               |
| `ss_cold` | -7.06 dBm     | -45 dBm | 2.985     | -7.00 dBm  | +0.06 dB               |
| `ss_hot`  | -4.87 dBm     | -45 dBm | 2.989     | -5.01 dBm  | -0.13 dB               |
| `ff_cold` | -6.14 dBm     | -45 dBm | 2.987     | -6.55 dBm  | -0.41 dB               |

The locked agreement row `model_iip3` is judged at `tt` alone, as the specification states it.
