# One-finger mirror references

## Failure

M1's reference was one 0.84 um finger against 190 in M1, and M3's one 1 um finger. At `tt` 40 mismatch samples gave I(M1) from 2.87 to 4.61 mA (sigma 10.8 %) and a supply current from 5.15 to 8.64 mA, one sample above the 8 mA row. At `ss_hot` only 33 of 40 samples met the gain and S11 rows. The locked mismatch row passed only because `ss_cold` has the most gain margin.

## Fix

The 20 uA enters a long-L NMOS diode (Mn0, 10 um by 2 um) and is copied 1:1 into a PMOS diode (Mp0, 4 um by 1 um), whose unit copies feed 220 uA into M1's reference and 200 uA into M3's. Each reference is then two fingers of 5 um, the finger of the device it sets, about ten times the old gate area at the same current density. With 40 samples on the extracted core the supply current at `tt` spans 6.57 to 7.44 mA, and at `ss_hot` every sample meets the gain, S11 and noise-figure rows (least gain 16.46 dB, NF at most 3.95 dB, `runs/signoff-mulvira.md`). Own rows in `signoff/mulvira.toml` keep these at 38 of 40 or better (`mismatch_hot`, `mismatch_nf`, `mismatch_supply`). The pre-mirror costs about 0.44 mA of supply current.
