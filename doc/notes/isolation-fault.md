# Shunt gate fault that cannot fail the isolation row

## Failure

The planted switch fault feeds the shunt switch's gate resistor Rsh from `rx_on` instead of `rx_off`. It was meant to fail the transmit isolation row (at least 20 dB, antenna pin to LNA input). In transmit mode the fault leaves both switches off, and the off series switch alone still isolates the LNA input by more than 30 dB. The patched core was redrawn with `make layout` and run with `signoff sim` on 2026-12-23 (extracted core), with the figures below.

| Corner | Isolation, fault | Isolation, clean | S11, fault | Gain, fault |
|--------|------------------|------------------|------------|-------------|
| tt      | 34.69 dB | 39.35 dB | -6.06 dB | 18.34 dB |
| ss_cold | 36.24 dB | 40.22 dB | -7.10 dB | 12.55 dB |
| ss_hot  | 36.27 dB | 39.72 dB | -8.02 dB | 11.62 dB |
| ff_cold | 31.61 dB | 38.08 dB | -5.20 dB | 13.98 dB |

The clean figures come from the clean-clone sign-off run of the datasheet.

## Fix

The design keeps its series switch. Before the fault could be planted, `layout/core.py` had to take the switch's gate-resistor nets from `blocks/trsw.spice` instead of fixing them, so that a patched netlist is drawn as patched. The fault (`tests/faults/shunt_gate_from_rx_on.patch`) is listed with `build = "make layout"` and is caught by the s11 row, because in receive mode the on shunt loads the LNA input. The shortfall against the isolation row stays in `signoff/pending`.

Two more attempts followed, recorded in `runs/fault-isolation.md`: the same fault at the six crossings (least 31.53 dB at `ss_cold_lowcap`) and the shunt gates wired straight to `rx_on` (least 38.13 dB at `ff_cold`, schematic). Neither comes near 20 dB.
