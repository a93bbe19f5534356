# Divider capacitor slip and the model's IIP3

The planted divider fault shrinks Cp, the capacitor from M3's gate to ground in `blocks/lna2.spice` (cap_cmim, 24 um square), by one slipped digit. A smaller Cp raises Cc/(Cc+Cp+Cgs3), so more gain lands ahead of M3 and stage 2's distortion, referred to the antenna, grows. The slip was meant to take the model's IIP3 below the -12 dBm row. The three slips below were run through the `model` bench with `signoff sim signoff/mulvira.toml model --samples 0` on copies of the project, the core simulated from its layout. The first was run before the budget was split again, on the same circuit.

## 1 Attempts

Each attempt changed only the width of Cp. The table below gives the model's IIP3 at the antenna and the stage-1 gain to M3's gate.

| Attempt | Cp        | Corner  | Model IIP3  | Stage 1 to M3's gate | Budget misses |
|---------|-----------|---------|-------------|----------------------|---------------|
| clean   | 24 x 24 um | ss_cold | -6.27 dBm  | 11.77 dB             | 0             |
| 1       | 2.4 x 24 um | tt     | -9.36 dBm  | not kept             | not kept      |
| 1       | 2.4 x 24 um | ff_cold | -10.70 dBm | not kept            | not kept      |
| 1       | 2.4 x 24 um | ss_cold | -11.27 dBm | not kept            | not kept      |
| 2       | 2 x 24 um  | ss_cold | -11.45 dBm  | 19.33 dB             | 5             |
| 3       | 4 x 24 um  | ss_cold | -10.54 dBm  | 18.48 dB             | 3             |

The clean figures are those of the CI run of 717be82 at `ss_cold`. Attempts 2 and 3 were run on 2026-12-23.

## 2 Result

No one-digit slip of Cp takes the model's IIP3 below -12 dBm. A dropped or changed digit in the width or the length gives at least 2 um for 24 um (attempt 2), the smallest Cp that such a slip can make, and that reads -11.45 dBm. Only a Cp far below 75 fF, which no one-digit slip gives, would come nearer the row. It does move the figure past the -11 dBm cascade line of the error budget, which sits 1 dB inside the row, and it lifts stage 1 far out of its 10.5 to 14.5 dB window, so the model's `budget` row fails with 5 misses at `ss_cold`. The planted fault `tests/faults/divider_cp_slip.patch` is that slip, listed in `signoff/mulvira.toml` as failing `spec:budget`. The shortfall against the IIP3 row itself stays in `signoff/pending`.
