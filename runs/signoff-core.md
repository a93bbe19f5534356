# signoff run signoff/core.toml

The table below is the `spec/table.md` that `signoff run signoff/core.toml` wrote on 2026-12-22 (extracted leaves, four corners, no mismatch), copied unchanged. The run's verdict was SIGNOFF PASS in 42 s, with DRC, LVS and extraction of trsw, lna1 and bias and the planted fault Cex at half area caught by LVS. The drawn areas were 1029.9 um2 (trsw), 7289.7 um2 (lna1) and 5912.4 um2 (bias).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Switch alone in receive, 50 ohm source and load, insertion loss at 2.44 GHz | at most 1 | 0.54345 | dB | ss_hot | 0.32543 | 0.54345 | met |
| Stage 1 alone with Lg, Ls and Ld1, real part of the input impedance at 2.44 GHz | at least 25, at most 100 | 34.927 | ohm | ss_hot | 34.927 | 37.899 | met |
| Bias alone from 20 uA, enabled, M1 reference output vb1 | at least 0.45, at most 0.85 | 0.70575 | V | ss_cold | 0.59728 | 0.70575 | met |
