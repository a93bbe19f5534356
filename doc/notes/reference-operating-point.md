# Mirror references off their devices' operating points

## Failure

The stage-1 reference stacked M1r under M2r, with M2r's gate at `vdd` and M1r's gate taken from the top of the stack (`r1`). M1r then sat near M1's Vds, but M2r's drain was M1r's gate voltage, only 0.1 V above M2r's source at `tt`, so M2r was in triode at `tt` and `ff_cold`. M3's reference was a plain diode near 0.57 V while M3's drain rests at `vdd` through Ld2, and with an Early voltage near 1.1 V at L = 0.13 um M3 carried 2.37 to 3.19 mA over the corners against about 2.8 mA intended.

## Fix

Each reference device now sits at its output device's operating point, held there by a small loop. A 20 uA copy of the reference in Rk (rppd, 0.5 by 22 um) sets a knee about 0.33 V below `vdd`. In each loop an NMOS pair (Ma, Mb) compares the reference drain (`r1` or `r3`) with the knee, and the current of Ma, whose gate is the reference drain, is mirrored by Mc and Mo into the diode Md at the reference's gate. A rising drain therefore lifts the gate until the reference sinks exactly the current of its PMOS copies. The loop gain only sets where the drain rests, because every reference ampere still flows through the PMOS copies and the reference devices.

| Reference | Drain held at | Output device's drain | Devices |
|-----------|---------------|-----------------------|---------|
| M1r under M2r | `x1r`, `vdd` less M2r's Vgs | M1's, `vdd` less M2's Vgs | 2 x 5 um fingers each, at M1's density |
| M3r | `r3` at the knee | M3's, at `vdd` through Ld2 | 2 x 5 um fingers of M3 |

M2r keeps its gate at `vdd`, so M1r sits at M1's Vds (within 13 mV at every corner) and M2r's Vds is the knee's distance from M2r's source. For M3 a replica was chosen rather than a cascode mirror, because `lna2` has no cascode to copy. The knee must lie above M2r's saturation voltage and below that of the PMOS copies at every corner, which left a window near 0.1 V wide at `ff_hot_low`. The 4 by 1 um PMOS units needed about 0.33 V at 85 C, so the units are 10 by 0.5 um, which need about 0.2 V. Each reference took eleven 20 uA units at first, and M3's took ten once M3 grew to 24 fingers (see M3 at 24 fingers below). A resistor knee was chosen over a PMOS gate-source drop, because that drop moved from 0.27 to 0.51 V between `ff_hot_low` and `ss_cold` and missed the window at both ends.

## Operating points

The table below gives the operating point of the schematic from the `headroom` bench's fixture at each locked corner and crossing, before (main at 3cf686b) and after the change. Vdsat is the kit model's `vdss`. The bias DC point does not depend on the capacitor corner, so `ss_hot_lowcap`, `ss_cold_lowcap` and `ff_cold_highcap` repeat `ss_hot`, `ss_cold` and `ff_cold` and are left out.

| Corner | M1 mA before | M1 mA after | M3 mA before | M3 mA after | M2r Vds / Vdsat before (V) | M2r Vds / Vdsat after (V) | M3r Vds / Vdsat before (V) | M3r Vds / Vdsat after (V) |
|--------|------|------|------|------|---------------|---------------|---------------|---------------|
| `tt`         | 3.62 | 3.60 | 2.89 | 2.84 | 0.100 / 0.224 | 0.347 / 0.199 | 0.580 / 0.184 | 0.857 / 0.184 |
| `ss_cold`    | 3.19 | 3.21 | 2.37 | 2.50 | 0.312 / 0.174 | 0.455 / 0.170 | 0.654 / 0.159 | 0.788 / 0.162 |
| `ss_hot`     | 3.28 | 3.32 | 2.55 | 2.63 | 0.221 / 0.207 | 0.418 / 0.199 | 0.598 / 0.188 | 0.787 / 0.190 |
| `ff_cold`    | 4.08 | 3.91 | 3.19 | 3.06 | 0.046 / 0.281 | 0.289 / 0.196 | 0.568 / 0.177 | 0.932 / 0.175 |
| `ss_hot_wcs` | 3.28 | 3.37 | 2.55 | 2.70 | 0.221 / 0.207 | 0.381 / 0.202 | 0.598 / 0.188 | 0.748 / 0.191 |
| `ff_hot_low` | 3.68 | 3.67 | 2.93 | 2.94 | 0.079 / 0.255 | 0.262 / 0.220 | 0.498 / 0.203 | 0.729 / 0.204 |
| `ff_cold_bcs`| 4.08 | 3.86 | 3.19 | 2.98 | 0.046 / 0.281 | 0.334 / 0.193 | 0.568 / 0.177 | 0.979 / 0.174 |

M2r is saturated everywhere, with 93 mV or more at the locked corners and 42 mV at `ff_hot_low`. The PMOS copies keep 48 mV or more (`ss_hot`). M3 moves from 2.50 to 3.06 mA, against 2.37 to 3.19 mA before. M3's current over its reference's is now 11.8 to 12.3, so most of what is left comes from the pre-mirror, whose unit current runs from 19.3 to 23.3 uA because Mn1 and the PMOS copies sit at other drain voltages than Mn0 and Mp0. M1 carries 15.3 to 15.4 times its reference where the finger ratio is 16, because Ls drops about 3 mV of M1's gate drive.

## Stability and turn-on

Each loop was broken at the pair's gate on the drain side, with 1 MH carrying the DC and 1 F the AC injection, and the loop gain read as the return over the injection. The same break on a single-pole loop of known gain (1 mS into 100 kohm and 1 pF) read 40.0 dB, 159.1 MHz and 90.6 degrees, as calculated. The capacitor on each reference drain (3.8 pF) sets the dominant pole. The figures below come from the extracted `bias` leaf, with each output loaded by 20 kohm and 2 pF as Rb1 and Cdc load it in the chain.

| Loop | DC gain | Unity gain | Least phase margin | At |
|------|---------|-----------|--------------------|----|
| stage 1 | 18 to 28 dB | 22 to 60 MHz | 60 degrees | `ff_cold` |
| stage 2 | 15 to 22 dB | 25 to 63 MHz | 60 degrees | `ff_cold` |

Cb1 and Cb2 load the gate nodes through Ro1 and Ro2, so they were cut to 10 by 10 um. Ro1 at 20 kohm isolated them instead, but it adds to Rb1 and took the turn-on to 315 ns at `tt` and 345 ns at `ss_cold`. On the schematic, with the same loads, the enable edge settles each reference's gate to 1 % within 9 to 60 ns, with at most 13 mV of overshoot (`ff_cold_highcap`). The 20 kohm and 2 pF loads settle to 1 % 201 to 209 ns after the edge over the corners and crossings.

## M3 at 24 fingers

The sizing from the third split (`doc/notes/budget-split.md`, section 6) took M3 from 22 to 24 fingers, which raised its current to 3.06 mA at `tt` with eleven reference units. M3's reference now takes ten units, so M3 carries 2.83 mA at `tt`, near the 2.8 mA that the sizing assumes. The table below gives the operating point after that change (schematic, the same probe deck as the operating points above, commit 71193cb).

| Corner | M1 mA | M3 mA | Supply mA |
|--------|-------|-------|-----------|
| `tt`              | 3.60 | 2.83 | 7.00 |
| `ss_cold`         | 3.21 | 2.49 | 6.21 |
| `ss_hot`          | 3.32 | 2.63 | 6.48 |
| `ff_cold`         | 3.91 | 3.03 | 7.56 |
| `ss_hot_wcs`      | 3.37 | 2.70 | 6.61 |
| `ff_hot_low`      | 3.67 | 2.94 | 7.18 |
| `ff_cold_bcs`     | 3.86 | 2.95 | 7.42 |

M3 moves from 2.49 to 3.03 mA over the corners and crossings, against 2.37 to 3.19 mA with the plain diode. The layout was drawn again from the netlist and is clean in DRC and LVS (`make layout drc lvs`).
