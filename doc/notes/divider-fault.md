# Divider slip that cannot reach the IIP3 row

## Failure

The planted divider fault was meant to be a one-digit slip in Cp, the capacitor from M3's gate to ground, that takes the model's IIP3 below the -12 dBm row. Three slips were run through the `model` bench (`runs/fault-divider.md`). Cp at 2.4 by 24 um read -11.27 dBm at `ss_cold`, 2 by 24 um read -11.45 dBm and 4 by 24 um read -10.54 dBm. The slip lifts the gain ahead of M3 by about 7 dB, but the design keeps 5.7 dB of IIP3 margin at `ss_cold`, and 2 by 24 um is the smallest Cp that a dropped or changed digit can make.

## Fix

The design keeps its margin. The slip of 2 by 24 um is planted (`tests/faults/divider_cp_slip.patch`) and fails the model's `budget` row at every corner, with 2 to 5 misses, since it takes stage 1 out of its gain window and, at `ss_cold`, the model's IIP3 past the -11 dBm cascade line. The shortfall against the IIP3 row itself stays in `signoff/pending` with its best figure.
