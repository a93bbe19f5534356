# Core layout after the move to 5 um fingers

## Failure

When the RF devices went from ten 1 um fingers an instance to two 5 um fingers, two faults appeared in the drawn core.

In `lna1`, the cascode-gate capacitor Cc was placed 4 um below the gc bus and its vss landing at the M1 row's mid-height. That only cleared Cex while the row was tall (8.0 um with 1 um fingers). The 5 um row is 3.84 um high, so Cc and its landing were drawn over Cex. The kit's LVS then found s1 shorted to vss, gc shorted to g1 and Cex extracted with no area.

In `bias`, the PMOS mirror column grew with the 11:1 copy, and its top ntap ended 0.38 um above the column's n-well. The DRC deck grows nBuLay from the n-well less 1 um and adds each ntap's own nBuLay, so a thin sliver remained and rule NBL.a (1 um width) failed twice.

## Fix

Cex is now placed from the g1 feed, Cc's vss landing sits 1 um above Cex or at the row's mid-height if that is higher, and `layout/core.py` stops with a message if a plate feed misses its plate or a capacitor comes closer than 1 um to Cex. The PMOS column's n-well runs 1 um past every tie. `tests/test_layout_redraw.py` redraws a narrow-finger and a wide-finger netlist and runs the kit's LVS on both, and `make drc lvs` is clean on every leaf and on `core`.
