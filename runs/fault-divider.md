# Divider slips and the model's IIP3

The planted divider fault must move a figure of the model past a row that the clean design meets. The `budget` row can no longer serve, because the clean design misses the split it was sized from (`signoff/pending`), so the row aimed at is the specification's IIP3 row, at least -12 dBm from the model. The slips below were each applied to `blocks/divider.spice` in a copy of the project and run with `signoff sim signoff/mulvira.toml model --corner CORNER --samples 0`, the core extracted from its layout, on 2026-12-23. The model is the block-testbench model of `mulvira/model.py`.

## 1 Attempts

The table below gives the model's IIP3 at the antenna, the stage-1 gain to M3's gate and the count of budget misses for each slip, with the clean design beside them.

| Attempt | Slip in the divider                         | Corner  | Model IIP3 | Stage 1 to M3's gate | Budget misses |
|---------|---------------------------------------------|---------|------------|----------------------|---------------|
| clean   | none                                        | ff_cold | -3.87 dBm  | 12.00 dB             | 2             |
| clean   | none                                        | ss_cold | -4.88 dBm  | 11.96 dB             | 2             |
| 1       | Cp 2 um wide for 24 um                      | ff_cold | -7.97 dBm  | 16.96 dB             | 2             |
| 2       | Cc 141 um long for 14.1 um                  | ff_cold | -9.26 dBm  | 19.35 dB             | 3             |
| 2       | Cc 141 um long for 14.1 um                  | ss_cold | -4.64 dBm  | 13.02 dB             | 2             |
| 3       | Cc and Cp swapped (24 and 14.1 um squares)  | ff_cold | -13.25 dBm | 23.28 dB             | 4             |
| 3       | Cc and Cp swapped (24 and 14.1 um squares)  | ss_cold | -6.79 dBm  | 18.31 dB             | 2             |

The ss_cold runs of attempts 2 and 3 were made with the model's tone records under gear integration, before the model moved to trapezoidal steps. That move changed the stage-1 gain by under 0.2 dB and the intercept by under 0.5 dB at the corners run both ways. The ff_cold rows were run again under trapezoidal steps.

## 2 Result

A larger Cc, or a smaller Cp, also loads the Ld1 tank and detunes it, so much of the gain it adds ahead of M3 is lost at the band centre (attempts 1 and 2). Swapping the two capacitors keeps their series value within about 65 fF, so the tank stays near its centre while the divider passes about 11 dB more to M3's gate. At ff_cold, the corner with the most gain, the model's IIP3 then falls to -13.25 dBm, below the -12 dBm row, while the model still agrees with the whole chain's AC gain within 0.001 dB. The planted fault `tests/faults/divider_swapped.patch` is that swap, listed in `signoff/mulvira.toml` as failing `spec:iip3`.

## 3 Earlier attempts with the in-situ model

Before the model was built from block testbenches, three slips of Cp were run through the in-situ model of the whole chain. The least IIP3 was -11.45 dBm at ss_cold, with Cp 2 um wide for 24 um, against -6.27 dBm clean, and the fault was then caught only by the `budget` row against a split made after the stage figures were known.
