# signoff run signoff/core.toml

The table below is the `spec/table.md` that `signoff run signoff/core.toml` wrote on 2026-12-23 (extracted leaves, four corners, no mismatch), copied unchanged. The RF devices were drawn as two 5 um fingers an instance and the bias references as 5 um units. The run's verdict was SIGNOFF PASS in 13 s, with DRC, LVS and extraction of trsw, lna1 and bias and the planted fault Cex at half area caught by LVS. The drawn areas were 1584.9 um2 (trsw), 12133 um2 (lna1) and 7412.5 um2 (bias). The same table came out of `signoff run signoff/core.toml` in `.ci/run` on a clean clone on 2026-12-23, again SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Switch alone in receive, 50 ohm source and load, insertion loss at 2.44 GHz | at most 1 | 0.51601 | dB | ss_hot | 0.31681 | 0.51601 | met |
| Stage 1 alone with Lg, Ls and Ld1, real part of the input impedance at 2.44 GHz | at least 25, at most 100 | 37.771 | ohm | ss_hot | 37.771 | 42.51 | met |
| Bias alone from 20 uA, enabled, M1 reference output vb1 | at least 0.45, at most 0.85 | 0.57737 | V | ff_cold | 0.57737 | 0.67609 | met |

The values at each corner, from `spec/values.csv` of the same run, are given below.

| Row | tt | ss_cold | ss_hot | ff_cold |
|-----|----|---------|--------|---------|
| Switch insertion loss (dB) | 0.38593 | 0.43424 | 0.51601 | 0.31681 |
| Stage 1 input resistance (ohm) | 40.126 | 40.703 | 37.771 | 42.510 |
| Bias output vb1 (V) | 0.59396 | 0.67609 | 0.62078 | 0.57737 |
