# signoff run signoff/mulvira.toml

The table below is the `spec/table.md` that `signoff run signoff/mulvira.toml` wrote on 2026-12-23, as part of `.ci/run` on a clean clone of commit 7609ef4 (27 min 38 s for the whole of `.ci/run` on 8 cores), copied unchanged. A second clean-clone `.ci/run` of bb63b07, which changed only documents and run records, wrote the same `spec/values.csv` in 29 min 23 s. The core (trsw, lna1, bias) was simulated from netlists extracted from its layout, with capacitance only, and lna2, the decoder and the bench fixtures from their schematics, so signoff marks each row "met on the schematic". Four locked corners were run, with 40 fixed-seed mismatch samples at `ss_cold` (locked row) and at `ss_hot` and `tt` (own rows). The model rows come from `mulvira/model.py`, whose block parameters were simulated in the same run. The verdict was SIGNOFF PASS, with every row met. The three planted faults were caught: the decoder that ignores `tx` by `logic_bench` (48 failures), the divider slip by `budget` (2 to 5 figures outside the budget, 5 at `ss_cold`) and the shunt gate fed from `rx_on` by `s11` (-5.20 dB at `ff_cold`, 3 corners outside). Neither of the last two fails the row that the specification meant it for, so both stay in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain, antenna pin to mixer input, 2.40 to 2.48 GHz | at least 14 | 16.964 | dB | ss_hot | 16.964 | 24.409 | met on the schematic |
| Noise figure at 2.44 GHz, switch included | at most 4.5 | 3.8376 | dB | ss_hot | 2.1794 | 3.8376 | met on the schematic |
| Input reflection, 2.40 to 2.48 GHz | at most -8 | -14.48 | dB | ff_cold | -17.972 | -14.48 | met on the schematic |
| Transmit-mode isolation, antenna pin to LNA input, 2.44 GHz | at least 20 | 38.082 | dB | ff_cold | 38.082 | 40.223 | met on the schematic |
| Input third-order intercept, tones at 2.440 and 2.445 GHz (model) | at least -12 | -6.2683 | dBm | ss_cold | -6.2683 | -3.477 | met on the schematic |
| Share of 40 mismatch samples that meet the gain and S11 rows | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| Supply current in receive mode | at most 8 | 6.9549 | mA | tt | 6.9549 | 6.9549 | met on the schematic |
| Noise figure at 2.44 GHz, typical (stretch) | at most 3 | 2.7046 | dB | tt | 2.7046 | 2.7046 | met on the schematic (stretch) |
| Input third-order intercept (model, stretch) | at least -8 | -6.2683 | dBm | ss_cold | -6.2683 | -3.477 | met on the schematic (stretch) |
| Least mu factor, 0.1 to 10 GHz, mixer load and 50-ohm probe at the output | at least 1 | 1.0036 |  | ss_cold | 1.0036 | 1.0042 | met on the schematic |
| Stage-1 input device Vds less its saturation voltage | at least 0 | 189.79 | mV | ss_cold | 189.79 | 466.19 | met on the schematic |
| Whole circuit in transient, receive-mode gain after enable (typical) | at least 14 | 24.92 | dB | tt | 24.92 | 24.92 | met on the schematic |
| Whole circuit in transient, receive-mode gain after enable | at least 14 | 17.979 | dB | ss_hot | 17.979 | 24.92 | met on the schematic |
| Model less transistors, band-centre gain | at least -0.5, at most 0.5 | -0.2833 | dB | ss_cold | -0.2833 | 0.2386 | met on the schematic |
| Model less a transistor two-tone run, IIP3 | at least -1.5, at most 1.5 | -0.6075 | dB | tt | -0.6075 | -0.6075 | met on the schematic |
| Block figures outside their error-budget allocation | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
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
| Two-tone IIP3 of the transistors at -30 dBm a tone | at least -12 | -4.5275 | dBm | ss_cold | -4.5275 | -2.7426 | met on the schematic |

The values at each corner, from `spec/values.csv` of the same run, are given below in the row's unit.

| Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain | 24.41 | 18.76 | 16.96 | 21.19 |
| nf | 2.705 | 2.458 | 3.838 | 2.179 |
| s11 | -17.28 | -17.6 | -17.97 | -14.48 |
| isolation | 39.35 | 40.22 | 39.72 | 38.08 |
| iip3 | -3.87 | -6.268 | -3.477 | -4.481 |
| supply_current | 6.955 |  |  |  |
| stability | 1.004 | 1.004 | 1.004 | 1.004 |
| headroom | 339.2 | 189.8 | 206.4 | 466.2 |
| function | 24.92 | 19.68 | 17.98 | 24.19 |
| model_gain | -0.0162 | -0.2833 | -0.2811 | 0.2386 |
| model_iip3 | -0.6075 |  |  |  |
| budget | 0 | 0 | 0 | 0 |
| logic_bench | 0 |  |  |  |
| logic_reset | 0 |  |  |  |
| flow_route | 0 |  |  |  |
| flow_slack_slow | 0.3841 |  |  |  |
| flow_slack_fast | 0.2186 |  |  |  |
| iref_compliance | 836.9 | 659.9 | 692.7 | 978 |
| turn_on | 199.9 | 245.1 | 203.3 | 194.5 |
| snim | 0.1384 |  | 0.0933 |  |
| iip3_transistor | -3.262 | -4.527 | -2.743 | -3.686 |

The mismatch samples spread as follows (from the sample logs of the same run). At `ss_hot` the least in-band gain of the 40 samples runs from 16.46 to 17.53 dB, the worst S11 from -18.49 to -17.57 dB and the noise figure from 3.72 to 3.95 dB. At `ss_cold` the least gain runs from 18.13 to 19.43 dB. At `tt` the supply current at the operating point runs from 6.57 to 7.44 mA. Every sample meets every row.

The two-tone bench printed these figures besides `iip3_dbm` (dBm, and the ratio of dB changes).

| Corner    | IIP3 at -30 dBm | IIP3 at -35 dBm | IM3 slope |
|-----------|-----------------|-----------------|-----------|
| `tt`    | -3.26           | -4.46           | 2.52      |
| `ss_cold`    | -4.53           | -4.66           | 2.94      |
| `ss_hot`    | -2.74           | -2.87           | 2.94      |
| `ff_cold`    | -3.69           | -3.81           | 2.94      |
