# Signal path on the standard MOS model

## Failure

The first cut simulated M1, M2, M3, Mser, Msh and the mixer's input device with the kit's standard model (`rfmode=0`). That model has no gate resistance, no substrate network and no charge of the RF layout. With `rfmode=1` one `sg13_lv_nmos` instance carries about 40 ohm of gate resistance (`rgo`) whatever its finger count, and each finger gains 0.48 um of charge width (`dwq`). A four-line AC deck at M1's bias showed Re(Zin) of one 10-finger instance at 2.44 GHz rising from 10 ohm (`rfmode=0`) to 58 ohm (`rfmode=1`), and to 36 ohm with the same device split into two instances.

Switching the model alone, with M1 as 16 instances of 10 fingers of 1 um and nothing re-centred, gave NF 3.68 dB at `tt` and 5.69 dB at `ss_hot`, and a least in-band gain of 11.8 dB at `ss_hot`. The tanks and the input match had moved low with the extra charge, and the gain ahead of M3 fell to 4.9 dB at `ss_hot`, so M3's channel noise became the largest term.

## Fix

Every signal-path device is now a set of repeated `rfmode=1` instances of at most 10 um and 10 fingers, so the gate resistance divides down (16 instances of M1 give about 2.5 ohm). The gm/ID tables are swept on the RF model with M1's finger geometry. The divider Cc/Cp was opened (Cp 32 to 24 um), both tanks were re-centred for the slow corners with the high cap_cmim, and Cex, Ls and Lg were solved on the whole front end (`python3 -m mulvira.sizing --network`).

The re-centred netlist of 1 um fingers, before the move to 5 um fingers, reads as below on both models (schematic, direct ngspice runs of the `ac`, `noise` and `sourcepull` decks on 2026-12-22).

| Figure                      | Corner   | `rfmode=0`    | `rfmode=1`    |
|-----------------------------|----------|---------------|---------------|
| Least gain, 2.40 to 2.48 GHz | `tt`     | 23.02 dB      | 21.94 dB      |
| Least gain, 2.40 to 2.48 GHz | `ss_hot` | 20.84 dB      | 18.18 dB      |
| NF at 2.44 GHz              | `tt`     | 2.54 dB       | 3.01 dB       |
| NF at 2.44 GHz              | `ss_hot` | 3.26 dB       | 3.98 dB       |
| NFmin                       | `tt`     | 2.18 dB       | 2.84 dB       |
| Zopt at the antenna         | `tt`     | 77.8 + j39.2 ohm | 70.1 + j20.0 ohm |
| S11, worst in band          | `tt`     | -10.8 dB      | -16.8 dB      |

The standard model reads about 0.5 dB of NF and 1 to 2.7 dB of gain too well, which is why the first cut's margins did not hold. Moving to fingers of 5 um then cut the extra charge and gave back 0.2 to 0.4 dB of NF (2.84 dB at `tt` and 3.66 dB at `ss_hot`, schematic). On the extracted core the final design reads 2.70 and 3.84 dB (`runs/signoff-mulvira.md`).
