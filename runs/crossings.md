# Corner crossings

These figures come from `signoff run signoff/crossings.toml`, run on 2026-12-24 as part of `.ci/run` on a clean clone of commit f02052e, with the core (trsw, lna1, bias) extracted from its layout and divider, lna2, the decoder and the fixtures as schematic. The configuration holds the crossings that the locked corners leave out: the slow corners with low cap_cmim, the fast cold corner with high cap_cmim, and the plan's crossings (ss at 85 C with wcs passives, ff at 85 C and 1.08 V, ff at -40 C with bcs passives). Its verdict was SIGNOFF PASS, and the spec check took 998 s on 8 cores. Each drawn leaf's shortest bench runs there too, with the row it holds in `signoff/core.toml`.

The crossings are defined as follows.

| Crossing          | MOS | Supply | Temperature | res | cap |
|-------------------|-----|--------|-------------|-----|-----|
| `ss_hot_lowcap`   | ss  | 1.08 V | 85 C        | bcs | bcs |
| `ss_cold_lowcap`  | ss  | 1.08 V | -40 C       | wcs | bcs |
| `ff_cold_highcap` | ff  | 1.32 V | -40 C       | wcs | wcs |
| `ss_hot_wcs`      | ss  | 1.08 V | 85 C        | wcs | wcs |
| `ff_hot_low`      | ff  | 1.08 V | 85 C        | typ | typ |
| `ff_cold_bcs`     | ff  | 1.32 V | -40 C       | bcs | bcs |

The table below gives each row at each crossing, from the run's `spec/values.csv`. Gain is the least over 2.40 to 2.48 GHz (dB), S11 the worst in band (dB), NF at 2.44 GHz (dB), stability the least mu from 0.1 to 10 GHz, isolation to the LNA input and to M1's gate in transmit (dB), IIP3 the two-tone transistor figure read at the settled level (dBm), switch loss in dB, the stage-1 input impedance at `lna_in` in ohm and vb1 in V.

| Row | ss_hot_lowcap | ss_cold_lowcap | ff_cold_highcap | ss_hot_wcs | ff_hot_low | ff_cold_bcs |
|---|---|---|---|---|---|---|
| gain | 17.31 | 18.99 | 21.09 | 16.98 | 23.28 | 21.17 |
| s11 | -12.9 | -13.92 | -17.99 | -17.95 | -17.2 | -14.52 |
| nf | 3.98 | 2.555 | 2.135 | 3.824 | 3.311 | 2.19 |
| stability | 1.004 | 1.004 | 1.003 | 1.004 | 1.004 | 1.004 |
| isolation | 35.73 | 36.39 | 41.3 | 39.76 | 38.61 | 38.08 |
| iso_gate | 22.67 | 23.32 | 24.28 | 22.67 | 22.59 | 24.82 |
| iip3_transistor | -2.484 | -4.111 | -4.543 | -2.931 | -4.75 | -3.683 |
| switch_loss | 0.5413 | 0.4564 | 0.3386 | 0.5394 | 0.4945 | 0.3409 |
| stage1_input_re | 32.22 | 34.42 | 40.24 | 34.84 | 33.37 | 36.79 |
| stage1_input_im | -2.244 | -1.107 | 17.41 | 15.68 | 10.35 | -0.6845 |
| bias_vb1 | 0.6205 | 0.6757 | 0.5787 | 0.6205 | 0.5122 | 0.5787 |

Every crossing meets every row. The tightest are the gain at `ss_hot_wcs` (16.98 dB against 14), the noise figure at `ss_hot_lowcap` (3.98 dB against 4.5), S11 at `ss_hot_lowcap` (-12.90 dB against -8), where the low cap_cmim moves the input resonance up, and the isolation to M1's gate at `ff_hot_low` (22.59 dB against 20).

Every two-tone run settled at its first pair, -40 and -45 dBm a tone, with IM3 slopes from 2.994 to 3.019, and the intercept is read at -45 dBm. The iip3 bench also prints the model's IIP3 from the block testbenches at each crossing. It lies within 0.93 dB of the two-tone figure at every crossing, the widest at `ff_hot_low` (-3.82 against -4.75 dBm).
