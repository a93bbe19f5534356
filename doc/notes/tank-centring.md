# Gain lost to tank detuning at the slow corners

## Failure

Stage 1 (Ld1 tank) and stage 2 (Ld2 tank) each have a loaded Q near 9, set by the coils' Q of 10. Both slow corners take the high cap_cmim corner (+10 %), which moves each tank about 5 % low, roughly half its bandwidth. With both tanks slightly low at `tt` already, the `ac` bench gave a least in-band gain of 10.7 dB at `ss_cold` and about 13 dB at `ss_hot` against the 14 dB row. Widening M2 to 0.84 um fingers had added drain capacitance and moved the Ld1 tank from 2.49 to 2.375 GHz unnoticed.

## Fix

The Ld1 tank was recentred at 2.44 GHz at `tt` by trimming the tank capacitor Cd, and stage 2 was given more gain (Ls2 from 2 to 0.8 nH, Ld2 from 1.2 to 1.5 nH with its tuning capacitor resized), leaving the gain ahead of M3 unchanged. The least in-band gain is now 15.0 dB at `ss_hot` and 16.8 dB at `ss_cold`, and the crossings with low cap_cmim at the slow corners hold too (`runs/crossings.md`). Resistive de-Q was not used, because a resistor that sets gain follows the rppd corner.

## Failure on the RF model

With the RF model the same centring left both tanks at 2.32 GHz at the slow corners (high cap_cmim) and 2.52 to 2.58 GHz at `ff_cold`, and the least gain at `ss_hot` fell to 11.8 dB. cap_cmim moves by 10 % each way, so a tank moves by about 5 %, and two tanks with a loaded Q near 8 lose about 4 dB at that offset. A sweep of the gain from 2.0 to 2.9 GHz at each corner showed that the slow die with low cap_cmim (crossing `ss_hot_lowcap`) peaks 9 % above the slow die with high cap_cmim.

## Fix on the RF model

Both tanks are now centred for the slow die, midway between its two cap_cmim extremes (about 2.40 GHz with high cap_cmim and 2.62 GHz with low), because the fast corners keep several dB of spare gain. The divider was opened (Cp from 32 to 24 um square) to lift the gain ahead of M3. On the extracted core the least gain is 16.96 dB at `ss_hot` and 17.32 dB at `ss_hot_lowcap`, and the noise figure at most 3.84 dB at `ss_hot` and 3.98 dB at `ss_hot_lowcap` (`signoff sim`, one bench at one corner).

## Recorded centres corrected

The centres recorded in the divider's comment and in `TANK_CENTRE_HZ` (2.40 GHz with high cap_cmim and 2.62 GHz with low) were those of the gain peak of the whole chain, not of the tanks. AC sweeps of the impedance at d1 and at `rfout` in the block testbenches, which `make sizing` now runs at every corner, put Ld1 at 2.315 to 2.320 GHz and Ld2 at 2.295 GHz with high cap_cmim, 2.420 and 2.400 to 2.405 GHz at typical, and 2.540 and 2.525 GHz with low (2026-12-24, schematic, after the third split's sizing). The centring itself was kept, because staggering the tanks or damping Ld2 traded the least gain or the noise figure for the tilt (review of the block model, B7), and the divider ratio of 0.357 and the held series capacitance left both tanks where they were. The comment and the table now give these centres, and `make sizing` fails where a sweep moves more than 15 MHz from them. With the new divider the least in-band gain is 20.39 dB at `ss_hot` and the noise figure 3.34 dB there (`signoff sim` of `ac` and `noise` at the four corners, commit 9f0f5f6, core extracted).
