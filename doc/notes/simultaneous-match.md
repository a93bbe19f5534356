# Simultaneous noise and input match missed

## Failure

The first cut sized Cex from a hand model of M1 alone and then raised it by hand from 160 to 198 fF to correct S11. A source pull of the whole front end at `tt` put Zopt near 105 + j28 ohm with the input matched to 50 ohm, and NF at 50 ohm was 0.40 dB above NFmin at `ss_hot`. The hand model left out the ESD pair, the switch, Cdc, the coil losses and, with the RF model, the gate network.

## Fix

`python3 -m mulvira.sizing --network CEX LS LG` solves Cex, Ls and Lg on the whole front end at a corner. It runs the input impedance and the source-pull deck (`bench/sourcepull.sp`, fitted by `mulvira/noiseparams.py`) for each trial and drives three residuals to zero: Re(Zin) at the antenna 40 ohm, Im(Zin) zero and NF at 50 ohm 0.15 dB above NFmin. Holding Zopt at exactly 50 ohm cost 0.5 dB of NF at `tt`, because it needs a much larger Cex and Ls, so the solve asks for the smallest Cex that keeps the noise match inside 0.15 dB. Zin of 40 ohm keeps S11 near -17 dB at the band edges. At `tt` the solve gave Cex 15.2 um square, Ls 0.57 nH and Lg 8.0 nH. Lg was then raised to 8.3 nH to move the input resonance down for the low cap_cmim crossings.
