# Corner crossings

These figures come from `signoff run signoff/crossings.toml`, run on 2026-12-24 as part of `.ci/run` on a clean clone of commit b6a1ea8, with the core (trsw, lna1, bias) extracted from its layout and divider, lna2, the decoder and the fixtures as schematic. The configuration holds the crossings that the locked corners leave out: the slow corners with low cap_cmim, the fast cold corner with high cap_cmim, the plan's crossings (ss at 85 C with wcs passives, ff at 85 C and 1.08 V, ff at -40 C with bcs passives), and ff at -40 C and 1.32 V with typical passives, where both tanks sit centred and the gain ahead of M3 is highest. Its verdict was SIGNOFF PASS, and the spec check took 1641 s on 8 cores. Each drawn leaf's shortest bench runs there too, with the row it holds in `signoff/core.toml`.

The crossings are defined as follows.

| Crossing          | MOS | Supply | Temperature | res | cap |
|-------------------|-----|--------|-------------|-----|-----|
| `ss_hot_lowcap`   | ss  | 1.08 V | 85 C        | bcs | bcs |
| `ss_cold_lowcap`  | ss  | 1.08 V | -40 C       | wcs | bcs |
| `ff_cold_highcap` | ff  | 1.32 V | -40 C       | wcs | wcs |
| `ss_hot_wcs`      | ss  | 1.08 V | 85 C        | wcs | wcs |
| `ff_hot_low`      | ff  | 1.08 V | 85 C        | typ | typ |
| `ff_cold_typcap`  | ff  | 1.32 V | -40 C       | typ | typ |
| `ff_cold_bcs`     | ff  | 1.32 V | -40 C       | bcs | bcs |

The table below gives each row at each crossing, from the run's `spec/values.csv`. Gain is the least over 2.40 to 2.48 GHz (dB), S11 the worst in band (dB), NF at 2.44 GHz (dB), stability the least mu from 0.1 to 10 GHz, isolation to the LNA input and to M1's gate in transmit (dB), IIP3 the two-tone transistor figure read at the settled level (dBm), switch loss in dB, the stage-1 input impedance at `lna_in` in ohm and vb1 in V.

| Row | ss_hot_lowcap | ss_cold_lowcap | ff_cold_highcap | ss_hot_wcs | ff_hot_low | ff_cold_typcap | ff_cold_bcs |
|---|---|---|---|---|---|---|---|
| gain | 20.65 | 22.31 | 23.39 | 20.23 | 26.16 | 28.68 | 23.67 |
| s11 | -12.96 | -13.97 | -17.8 | -18.13 | -17.46 | -19.05 | -14.39 |
| nf | 3.372 | 2.176 | 1.973 | 3.331 | 3.027 | 1.875 | 1.977 |
| stability | 1.004 | 1.004 | 1.003 | 1.003 | 1.004 | 1.004 | 1.004 |
| isolation | 35.74 | 36.39 | 41.3 | 39.76 | 38.62 | 40.16 | 38.09 |
| iso_gate | 22.67 | 23.32 | 24.28 | 22.67 | 22.59 | 24.18 | 24.82 |
| iip3_transistor | -4.613 | -6.627 | -6.591 | -5.014 | -5.57 | -7.289 | -5.999 |
| switch_loss | 0.5413 | 0.4564 | 0.3386 | 0.5394 | 0.4945 | 0.3396 | 0.3409 |
| stage1_input_re | 32.31 | 34.47 | 39.63 | 35.1 | 33.77 | 37.22 | 36.12 |
| stage1_input_im | -2.065 | -0.926 | 17.17 | 15.53 | 10.37 | 10.79 | -0.2955 |
| bias_vb1 | 0.6218 | 0.6764 | 0.5743 | 0.6236 | 0.5119 | 0.5736 | 0.5729 |

Every crossing meets every row. The tightest are the gain at `ss_hot_wcs` (20.23 dB against 14), the noise figure at `ss_hot_lowcap` (3.37 dB against 4.5), S11 at `ss_hot_lowcap` (-12.96 dB against -8) and the isolation to M1's gate at `ff_hot_low` (22.59 dB against 20).

Every two-tone run settled with IM3 slopes from 2.952 to 2.999, read at -45 dBm a tone. The iip3 bench also runs the block model at each crossing and prints its IIP3 and its count of figures outside the budget's third split, which no row judges here. The model lies within 0.84 dB of the two-tone figure at every crossing, the widest at `ff_cold_typcap` (-8.13 against -7.29 dBm). The counts outside the split are `ss_hot_lowcap` 0, `ss_cold_lowcap` 0, `ff_cold_highcap` 0, `ss_hot_wcs` 0, `ff_hot_low` 1, `ff_cold_typcap` 0, `ff_cold_bcs` 0. The miss at `ff_hot_low` is stage 1's intercept, listed in `signoff/pending` as `budget-crossings`.
