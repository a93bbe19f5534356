# Shunt gate fed from rx_on and the isolation row

The planted switch fault feeds the shunt switch's gate from `rx_on` instead of `rx_off`. It was meant to fail the transmit isolation row, at least 20 dB from the antenna pin to the LNA input at 2.44 GHz. In transmit mode `rx_on` is low, so the fault leaves both switches off, and the off series switch Mser (16 x 10 um) alone stands between the pin and the LNA input. The three attempts below looked for a form of the fault, or a corner, at which the isolation falls below 20 dB. Each ran `bench/isolation.sp` with `signoff sim ... isolation --corner C --samples 0`, one corner at a time, on a copy of the project at commit 7609ef4.

## 1 Attempts

The figures below are `iso_db` as the bench printed it, with the clean figures of the clean-clone sign-off run of 7609ef4 beside them where the same corner was run there.

| Attempt | Fault | Source | Corners | Least isolation | Clean at that corner |
|---------|-------|--------|---------|-----------------|----------------------|
| 1 | Rsh fed from `rx_on` (`tests/faults/shunt_gate_from_rx_on.patch`), switch redrawn with `make layout` | extracted | tt, ss_cold, ss_hot, ff_cold | 31.61 dB at ff_cold | 38.08 dB |
| 2 | as attempt 1 | extracted | the six crossings of `signoff/crossings.toml` | 31.53 dB at ss_cold_lowcap | not run |
| 3 | Msh gates wired to `rx_on` with Rsh left out | schematic | tt, ss_cold, ss_hot, ff_cold | 38.13 dB at ff_cold | 38.08 dB (extracted) |

Attempt 1 was run with `signoff/mulvira.toml` on 2026-12-23 (`doc/notes/isolation-fault.md` gives every corner). Attempts 2 and 3 were run on 2026-12-23 after the sign-off run. Attempt 2 used a copy of `signoff/crossings.toml` with the `isolation` bench added, since the project's configuration holds no isolation row at the crossings. It read 31.61 dB (ss_hot_lowcap), 31.53 dB (ss_cold_lowcap), 36.05 dB (ff_cold_highcap), 36.33 dB (ss_hot_wcs), 34.80 dB (ff_hot_low) and 31.58 dB (ff_cold_bcs). Attempt 3 used a copy of `signoff/mulvira.toml` with the layout key of `trsw` removed, since the patched netlist has no gate resistor for `layout/core.py` to draw. It read 41.61 dB (tt), 43.30 dB (ss_cold), 43.55 dB (ss_hot) and 38.13 dB (ff_cold). Attempt 3 isolates more than attempt 1. Tied straight to the driven `rx_on` rather than through 10 kohm, the off shunt's gate capacitance reaches AC ground, which is the likely cause; it was not probed further.

## 2 Result

No form of the fault takes the isolation below 20 dB. The best figure, the least isolation with the fault, is 31.53 dB at `ss_cold_lowcap`, 11.5 dB above the row. The off series switch's capacitance sets it. The corners with low cap_cmim read 31.5 to 31.6 dB and those with high cap_cmim about 36 dB. To first order the isolation falls as the off capacitance rises, so a lost shunt would fail the row only behind a series switch about four times as wide (11.5 dB more coupling), and the design does not need that width. The planted fault is caught by the s11 row instead, because in receive mode the on shunt loads the LNA input (-5.20 dB at `ff_cold` in the sign-off run). The shortfall against the isolation row stays in `signoff/pending`.
