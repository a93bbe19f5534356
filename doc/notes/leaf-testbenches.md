# Leaf testbenches on stale copies

## Failure

The stage-1 leaf testbench of `signoff/core.toml` carried its own coils and bias: Lg of 10.2 nH and Ls of 0.5 nH against the top level's 8.3 nH and 0.57 nH, and M1 biased from an 8-finger replica on the standard model at 160 uA against the bias block's two 5 um fingers at 220 uA. M1 drew 4.37 mA on that bench against 3.62 mA in the front end, and the row read only Re(Zin) with a 25 to 100 ohm window, so the leaf row described another circuit and could not see a detuned input.

## Fix

Each leaf testbench now instantiates the top level's own subcircuits. `bench/lna1_zin.sp` runs `stage1` (Lg, `lna1`, Ls, Ld1, `divider` and wire loads) with `stage2` and the mixer load behind it, biased by the `bias` block from the 20 uA bench reference, and prints Zin at `lna_in` and S11 into 50 ohm. `bench/trsw_loss.sp` runs `rfin` (ESD pair, pad wire load, `trsw`), and `bench/bias_iout.sp` takes the bench reference. A test fails if the stage-1 deck holds a coil or a transistor of its own.

S11 into 50 ohm does not serve as the row, because the match is set for the antenna through the switch and ESD pair, so `lna_in` sits near 35 + j10 ohm and reads only -12 to -16 dB. Lg 20 % low still read -13.0 dB at `ss_cold`. Both parts of Zin are judged instead. The cases below were run once in a scratch copy at the four corners on 2026-12-23 (extracted, Cex case on the schematic).

| Case | Re(Zin) | Im(Zin) | Caught by |
|------|---------|---------|-----------|
| clean | 34.7 to 36.8 ohm | -0.7 to +16.7 ohm | |
| Lg 10.2 nH | 38.1 to 40.3 ohm | +28.5 to +46.2 ohm | Im at most +25 ohm |
| Lg 6.6 nH | 31.7 to 33.8 ohm | -26.6 to -9.4 ohm | Im at least -8 ohm |
| Cex at half area | 43.1 to 50.9 ohm | -27.0 to -12.7 ohm | Im at least -8 ohm |
| bias off | 13.9 to 14.0 ohm | -19.9 to -0.5 ohm | Re at least 28 ohm |

Ls 30 % low (0.40 nH) gave Re(Zin) of 28.5 to 30.6 ohm and stays inside the window. The whole-front-end S11 row still catches it.
