# Divider slips and the model's IIP3

The planted divider fault must move a figure of the model past a row that the clean design meets. Until the third split the `budget` row could not serve, because the clean design missed the split it was sized from, so the row aimed at was the specification's IIP3 row, at least -12 dBm from the model. Sections 1 to 3 record that first divider, and section 4 the fault on the divider sized from the third split. The slips below were each applied to `blocks/divider.spice` in a copy of the project and run with `signoff sim signoff/mulvira.toml model --corner CORNER --samples 0`, the core extracted from its layout, on 2026-12-23. The model is the block-testbench model of `mulvira/model.py`.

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

## 4 Sized divider

The third split's sizing moved the divider to Cc 15.32 um and Cp 19.23 um square, a ratio near 0.36, so the old patch no longer applies, and a swap now raises the ratio by 3.9 dB (the gain to M3's gate by 3.1 dB at `tt` and 4.9 dB at `ff_cold`) rather than the 11 dB of the first divider. The model's IIP3 at `ff_cold` then reads about -10.8 dBm, above the -12 dBm row, so the IIP3 row can no longer catch it. The clean design meets the third split at every corner, so the fault now aims at the `budget` row. `tests/faults/divider_swapped.patch` swaps the two squares (Cc 19.23 um, Cp 15.32 um), and `signoff/mulvira.toml` lists it as failing `spec:budget`.

It was applied to a clean clone of commit b6a1ea8 and run with `signoff sim signoff/mulvira.toml model --corner tt,ff_cold --samples 0 -j 2` on 2026-12-24, the core extracted. At both corners the gain from the antenna to M3's gate passes the window's 16 dB edge, and stage 2 now sees its tones 3 to 5 dB nearer its intercept: at `tt` a7 moves its a3 by 0.137 dB, and at `ff_cold` its top level lies 19.52 dB under its intercept. The model then stopped on its level checks, so the `budget` row had no value at those corners, and the faults check of the clean-clone `.ci/run` of b6a1ea8 did not count the row as failed (`runs/signoff-mulvira.md`). The level checks were then made a figure of their own, `level_problems`, judged by the row `model_levels`, so that the model's other figures still print (commit fbe9c69). `signoff run signoff/mulvira.toml --only faults` on a clean clone of fbe9c69 on 2026-12-24 gave the figures below under the fault, and the `budget` row failed at three corners.

| Corner  | Antenna to M3's gate, clean | Antenna to M3's gate, fault | Budget figures outside the split, fault | Level problems, fault |
|---------|-----------------------------|-----------------------------|-----------------------------------------|-----------------------|
| tt      | 14.63 dB | 17.70 dB | 1 (gain to M3's gate) | 1 (stage 2's a3 with a7) |
| ss_cold | 13.62 dB | 16.13 dB | 1 (gain to M3's gate) | 0 |
| ss_hot  | 12.77 dB | 15.41 dB | 0 | 0 |
| ff_cold | 13.11 dB | 18.04 dB | 2 (gain to M3's gate, stage 2's intercept) | 1 (stage 2's top level) |

The clean figures are those of `doc/notes/block-model.md`, section 3, and the fault's at `tt` and `ff_cold` those of the b6a1ea8 runs above, which the model printed before its level checks stopped it.
