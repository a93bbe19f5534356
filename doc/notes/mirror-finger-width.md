# Mirror error from unequal finger widths

## Failure

M1 was drawn as 80 fingers of 2 um while its reference was one finger of 0.84 um, both at the same nominal current density. The narrow reference finger carries a different current density at the same gate voltage, so M1 drew 4.41 mA at `tt` instead of 3.8 mA, and the supply current rose to 7.4 mA against the 8 mA row.

## Fix

M1 and M2 are now built from 0.84 um fingers (190 and 143 fingers), so each reference is one finger of its output device. M1 draws 3.68 mA at `tt`. M3 and its reference use 1 um fingers for the same reason.

On the RF model the signal-path devices use 5 um fingers (`doc/notes/rf-model.md`), and each reference is two 5 um fingers of the device it sets, fed from the pre-mirror (`doc/notes/reference-mismatch.md`).
