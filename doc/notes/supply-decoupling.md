# Supply decoupling and the returns of the tanks

## Design

The block `decap` feeds two returns from the pin `vdd`. `vdd1` takes Ld1 and the cascode gate's Rc, `vdd2` takes Ld2, and the bias and the decoder stay on `vdd`. Each return is 103 pF of cap_cmim (14 squares of 70 um) behind rppd, 3.3 ohm for `vdd1` and 6.7 ohm for `vdd2`. With 1 nH and 0.2 ohm of supply wire the pair peaks by 1.34 near 0.30 GHz (hand figure from the lumped network, Q near 1). Stage 1's current drops 11.5 mV across its resistor at `tt` and M3's drops 18.7 mV. The drawn core labels lna1's supply pad `vdd1`, apart from the bias block's `vdd`, so that the separate returns survive capacitance-only extraction.

## Failure

The first cut gave `vdd2` 51 pF behind 6.7 ohm. Its -j1.27 ohm at 2.44 GHz in series with Ld2 cancelled 5.5 % of the coil's reactance and added 0.23 ohm of loss, so Ld2's tank moved 70 MHz up and, once re-centred by Ct, stage 2's gain from M3's gate at `ss_hot` fell from 9.35 to 7.96 dB, under the third split's 8.5 dB share (`mulvira.sizing` block testbenches, schematic of divider and lna2, core extracted).

## Fix

`vdd2` takes 103 pF, which quarters the loss (about Xc^2/R) and halves the reactance, and both coils carry 40 pH more (Ld1 2.14 nH, Ld2 1.54 nH) for the -j0.63 ohm of their returns, so Cd and Ct keep their values and every tank sits within 5 MHz of its recorded centre. The sizing loop then set the divider to 0.374 (Cc 15.52 um, Cp 18.74 um). Stage 2 reads 9.06 dB at `ss_hot` and the gain to M3's gate 12.35 dB.

## Figures

These come from `signoff sim` of commit cc70990 at the four corners, with the core leaves extracted and divider, lna2 and decap from their schematics.

| Row | Limit | Worst | Corner |
|-----|-------|-------|--------|
| least gain with the supply wire | at least 14 dB | 19.87 dB | `ss_hot` |
| S11 with the supply wire | at most -8 dB | -14.47 dB | `ff_cold` |
| noise figure with the supply wire | at most 4.5 dB | 3.37 dB | `ss_hot` |
| mu with the supply wire | above 1 | 1.0034 | `ss_cold` |

The locked benches of the same commit read a least gain of 19.77 dB and a noise figure of 3.39 dB at `ss_hot`, S11 of -14.46 dB at `ff_cold`, M1's saturation margin 178.8 mV at `ss_cold` (about 10 mV under the figure before the decoupling) and budget 0 at every corner.

The enable edge with the supply wire (`bench/ringing.sp`, run once with a scratch configuration at `tt` and `ss_hot`) moved `vdd1` and `vdd2` by at most 0.08 mV beyond the span between their sleep and receive values, and the pin by at most 0.15 mV. The bias turns on over about 200 ns, so the supply current rises far slower than the 0.3 GHz resonance and the wire does not ring.
