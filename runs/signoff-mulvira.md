# signoff run signoff/mulvira.toml

The table below is the `spec/table.md` that `signoff run signoff/mulvira.toml` wrote on 2026-12-24, as part of `.ci/run` on a clean clone of commit f02052e (45 min 59 s for the whole of `.ci/run` on 8 cores), copied unchanged. The core (trsw, lna1, bias) was simulated from netlists extracted from its layout, with capacitance only, and divider, lna2, the decoder and the bench fixtures from their schematics, so signoff marks each row "met on the schematic". Four locked corners were run, with 40 fixed-seed mismatch samples at `ss_cold` (locked row) and at `ss_hot` and `tt` (own rows). The model rows come from `mulvira/model.py`, whose block parameters come from its three block testbenches, simulated in the same run. The verdict was SIGNOFF OPEN: every row was met but `budget`, which counts 2 to 3 block figures outside the split the design was sized from and stands in `signoff/pending`. The three planted faults were caught (faults check, 3 of 3). The shunt gate fault does not fail the isolation row that the specification meant it for, so that shortfall stays in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain, antenna pin to mixer input, 2.40 to 2.48 GHz | at least 14 | 16.964 | dB | ss_hot | 16.964 | 24.409 | met on the schematic |
| Noise figure at 2.44 GHz, switch included | at most 4.5 | 3.8376 | dB | ss_hot | 2.1794 | 3.8376 | met on the schematic |
| Input reflection, 2.40 to 2.48 GHz | at most -8 | -14.48 | dB | ff_cold | -17.972 | -14.48 | met on the schematic |
| Transmit-mode isolation, antenna pin to LNA input, 2.44 GHz | at least 20 | 38.082 | dB | ff_cold | 38.082 | 40.223 | met on the schematic |
| Input third-order intercept, tones at 2.440 and 2.445 GHz (model) | at least -12 | -4.8846 | dBm | ss_cold | -4.8846 | -3.2733 | met on the schematic |
| Share of 40 mismatch samples that meet the gain and S11 rows | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| Supply current in receive mode | at most 8 | 6.9549 | mA | tt | 6.9549 | 6.9549 | met on the schematic |
| Noise figure at 2.44 GHz, typical (stretch) | at most 3 | 2.7046 | dB | tt | 2.7046 | 2.7046 | met on the schematic (stretch) |
| Input third-order intercept (model, stretch) | at least -8 | -4.8846 | dBm | ss_cold | -4.8846 | -3.2733 | met on the schematic (stretch) |
| Least mu factor, 0.1 to 10 GHz, mixer load and 50-ohm probe at the output | at least 1 | 1.0036 |  | ss_cold | 1.0036 | 1.0042 | met on the schematic |
| Stage-1 input device Vds less its saturation voltage | at least 0 | 189.79 | mV | ss_cold | 189.79 | 466.19 | met on the schematic |
| Whole circuit in transient, receive-mode gain after enable (typical) | at least 14 | 24.92 | dB | tt | 24.92 | 24.92 | met on the schematic |
| Whole circuit in transient, receive-mode gain after enable | at least 14 | 17.979 | dB | ss_hot | 17.979 | 24.92 | met on the schematic |
| Model less transistors, band-centre gain | at least -0.5, at most 0.5 | 0.0034 | dB | ss_hot | 0.0002 | 0.0034 | met on the schematic |
| Model less a transistor two-tone run, IIP3 | at least -1.5, at most 1.5 | 1.002 | dB | tt | 1.002 | 1.002 | met on the schematic |
| Block figures outside their error-budget allocation | at most 0 | 3 |  | ss_hot | 2 | 3 | missed on the schematic |
| Self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.3841 | ns | tt | 0.3841 | 0.3841 | met |
| Worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.2186 | ns | tt | 0.2186 | 0.2186 | met |
| Reference pin below vdd, room for a PMOS reference output | at least 300 | 659.88 | mV | ss_cold | 659.88 | 977.97 | met on the schematic |
| Enable edge to 90 % of the receive swing, inside the 300 ns before the gain window | at most 280 | 245.11 | ns | ss_cold | 194.52 | 245.11 | met on the schematic |
| Share of 40 mismatch samples that meet the gain and S11 rows at ss_hot | at least 0.95 | 1 |  | ss_hot, mean of 40 samples | 1 | 1 | met on the schematic |
| Share of 40 mismatch samples that meet the noise-figure row at ss_hot | at least 0.95 | 1 |  | ss_hot, mean of 40 samples | 1 | 1 | met on the schematic |
| Share of 40 mismatch samples that meet the supply-current row at tt | at least 0.95 | 1 |  | tt, mean of 40 samples | 1 | 1 | met on the schematic |
| Noise figure at 50 ohm less NFmin, 2.44 GHz | at most 0.2 | 0.1384 | dB | tt | 0.0933 | 0.1384 | met on the schematic |
| Transmit-mode isolation, antenna pin to M1's gate, 2.44 GHz, small signal | at least 20 | 22.688 | dB | ss_hot | 22.688 | 24.794 | met on the schematic |
| Two-tone IIP3 of the transistors, read at the settled level (IM3 slope within 3 +/- 0.2) | at least -12 | -4.7771 | dBm | ss_cold | -4.7771 | -2.8884 | met on the schematic |

The values at each corner, from `spec/values.csv` of the same run, are given below in the row's unit.

| Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain | 24.41 | 18.76 | 16.96 | 21.19 |
| nf | 2.705 | 2.458 | 3.838 | 2.179 |
| s11 | -17.28 | -17.6 | -17.97 | -14.48 |
| isolation | 39.35 | 40.22 | 39.72 | 38.08 |
| iip3 | -3.492 | -4.885 | -3.273 | -3.874 |
| supply_current | 6.955 |  |  |  |
| nf_stretch | 2.705 |  |  |  |
| iip3_stretch | -3.492 | -4.885 | -3.273 | -3.874 |
| stability | 1.004 | 1.004 | 1.004 | 1.004 |
| headroom | 339.2 | 189.8 | 206.4 | 466.2 |
| function_typical | 24.92 |  |  |  |
| function | 24.92 | 19.68 | 17.98 | 24.19 |
| model_gain | 0.0017 | 0.002 | 0.0034 | 0.0002 |
| model_iip3 | 1.002 |  |  |  |
| budget | 2 | 2 | 3 | 2 |
| logic_bench | 0 |  |  |  |
| logic_reset | 0 |  |  |  |
| flow_route | 0 |  |  |  |
| flow_slack_slow | 0.3841 |  |  |  |
| flow_slack_fast | 0.2186 |  |  |  |
| iref_compliance | 836.9 | 659.9 | 692.7 | 978 |
| turn_on | 199.9 | 245.1 | 203.3 | 194.5 |
| snim | 0.1384 |  | 0.0933 |  |
| iso_gate | 23.45 | 23.14 | 22.69 | 24.79 |
| iip3_transistor | -4.494 | -4.777 | -2.888 | -3.738 |

The mismatch samples spread as follows (from the sample logs of the same run). At `ss_hot` the least in-band gain of the 40 samples runs from 16.46 to 17.53 dB, the worst S11 from -18.49 to -17.57 dB and the noise figure from 3.72 to 3.95 dB. At `ss_cold` the least gain runs from 18.13 to 19.43 dB. At `tt` the supply current at the operating point runs from 6.57 to 7.44 mA. Every sample meets every row.

The two-tone bench printed these figures besides `iip3_dbm`. Every corner settled at its first pair, so the intercept is read at -45 dBm a tone, and the IM3 slope is that from -40 to -45 dBm. The record runs on trapezoidal steps of 6.25 ps (`doc/notes/twotone-level.md`). The model's IIP3 is printed beside it, with the model less the transistors.

| Corner    | Two-tone IIP3 | IM3 slope | Model IIP3 | Model less transistors |
|-----------|---------------|-----------|------------|------------------------|
| `tt`      | -4.49 dBm     | 2.991     | -3.49 dBm  | +1.00 dB               |
| `ss_cold` | -4.78 dBm     | 2.991     | -4.88 dBm  | -0.11 dB               |
| `ss_hot`  | -2.89 dBm     | 2.994     | -3.27 dBm  | -0.38 dB               |
| `ff_cold` | -3.74 dBm     | 2.999     | -3.87 dBm  | -0.14 dB               |

The agreement row `model_iip3` is judged at `tt` alone, as the specification states it.
