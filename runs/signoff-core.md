# signoff run signoff/core.toml

The table below is the `spec/table.md` that `signoff run signoff/core.toml` wrote on 2026-12-24 as part of `.ci/run` on a clean clone of commit b6a1ea8 (extracted leaves, four corners, no mismatch), copied unchanged. The leaf testbenches take their coils, bias and neighbours from the top level's netlists. The RF devices are drawn as two 5 um fingers an instance and the bias references as 5 um units, with the references held at their drains' operating points by two small loops (`doc/notes/reference-operating-point.md`). The run's verdict was SIGNOFF PASS (spec 4 s, DRC 10 s), with DRC, LVS and extraction of trsw, lna1 and bias and the planted fault Cex at half area caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Switch with the pad's ESD pair in receive, 50 ohm source and load, insertion loss at 2.44 GHz | at most 1 | 0.54286 | dB | ss_hot | 0.33727 | 0.54286 | met |
| Stage 1 from the top level's netlists, biased by the bias block, real part of Zin at lna_in, 2.44 GHz | at least 28, at most 48 | 35.007 | ohm | ss_hot | 35.007 | 36.844 | met |
| Stage 1 from the top level's netlists, biased by the bias block, imaginary part of Zin at lna_in, 2.44 GHz | at least -8, at most 25 | -0.36366 | ohm | ff_cold | -0.36366 | 16.497 | met |
| Bias alone from the 20 uA bench reference, enabled, M1 reference output vb1 | at least 0.45, at most 0.85 | 0.57431 | V | ff_cold | 0.57431 | 0.67641 | met |

The values at each corner, from `spec/values.csv` of the same run, are given below.

| Row | tt | ss_cold | ss_hot | ff_cold |
|-----|----|---------|--------|---------|
| Switch with the ESD pair, insertion loss (dB) | 0.40945 | 0.45782 | 0.54286 | 0.33727 |
| Stage 1, Re(Zin) at lna_in (ohm) | 35.047 | 36.844 | 35.007 | 36.209 |
| Stage 1, Im(Zin) at lna_in (ohm) | 9.6366 | 16.497 | 15.556 | -0.36366 |
| Bias output vb1 (V) | 0.59397 | 0.67641 | 0.62181 | 0.57431 |
