# signoff run signoff/core.toml

The table below is the `spec/table.md` that `signoff run signoff/core.toml` wrote here on 2026-12-23 at commit ae4b6d8 (extracted leaves, four corners, no mismatch), copied unchanged. The leaf testbenches take their coils, bias and neighbours from the top level's netlists. The RF devices were drawn as two 5 um fingers an instance and the bias references as 5 um units. The run's verdict was SIGNOFF PASS in 22 s, with DRC, LVS and extraction of trsw, lna1 and bias and the planted fault Cex at half area caught by LVS. The drawn areas were 1584.9 um2 (trsw), 12133 um2 (lna1) and 7412.5 um2 (bias). The same `spec/values.csv` came out of `signoff run signoff/core.toml` in `.ci/run` on a clean clone of commit f02052e on 2026-12-24, again SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Switch with the pad's ESD pair in receive, 50 ohm source and load, insertion loss at 2.44 GHz | at most 1 | 0.54286 | dB | ss_hot | 0.33727 | 0.54286 | met |
| Stage 1 from the top level's netlists, biased by the bias block, real part of Zin at lna_in, 2.44 GHz | at least 28, at most 48 | 34.696 | ohm | tt | 34.696 | 36.771 | met |
| Stage 1 from the top level's netlists, biased by the bias block, imaginary part of Zin at lna_in, 2.44 GHz | at least -8, at most 25 | -0.72374 | ohm | ff_cold | -0.72374 | 16.688 | met |
| Bias alone from the 20 uA bench reference, enabled, M1 reference output vb1 | at least 0.45, at most 0.85 | 0.57872 | V | ff_cold | 0.57872 | 0.67572 | met |

The values at each corner, from `spec/values.csv` of the same run, are given below.

| Row | tt | ss_cold | ss_hot | ff_cold |
|-----|----|---------|--------|---------|
| Switch with the ESD pair, insertion loss (dB) | 0.40945 | 0.45782 | 0.54286 | 0.33727 |
| Stage 1, Re(Zin) at lna_in (ohm) | 34.696 | 36.771 | 34.901 | 36.724 |
| Stage 1, Im(Zin) at lna_in (ohm) | 9.610 | 16.688 | 15.718 | -0.724 |
| Bias output vb1 (V) | 0.59454 | 0.67572 | 0.62052 | 0.57872 |
