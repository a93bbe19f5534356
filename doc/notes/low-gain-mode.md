# Low-gain mode devices

## 1 Design

The low-gain step is made in two parts. A switched pi pad at the 50 ohm boundary cuts the voltage at `lna_in` by 8 to 9.5 dB, so that M1 holds -10 dBm at the pin when cold. Steering part of M1's current to `vdd` takes 9 to 10 dB more after M1. Nothing of the mode is built yet. The sizes below are chosen on paper so that the third split can carry their off-state loading on its own line.

The pad reuses Mser. Its 16 units are split into a bank of one unit on `rx_on`, which stays on in both receive modes, and a bank of 15 units that is on in high gain only, each bank with its own 10 kohm rppd gate resistor. In low gain the one unit forms the series arm (50 to 86 ohm over the corners). A shunt leg is placed at `ant` and another at `lna_in`. Each leg is an rppd resistor in series with RF NMOS of the same 10 um unit, so the legs' on-resistance follows the series arm over the corners and the step spreads by 1.3 dB rather than 2.5 dB with legs of four units.

The leg at `ant` is stacked. It is two devices of two units each in series, each gate fed through its own 20 kohm rppd, so that at 2.44 GHz the gates follow the channel and each device should see about half the pin swing. The alternative, a DC block with the leg held at `vdd` while off, would keep the channel and the drain junction off until the pin falls below -(vdd + 0.6 V). It would also put vdd plus the pin's peak (about 2.1 V at +8 dBm delivered and 1.32 V) across the off device's gate and drain, and it needs a block of several picofarads in the leg. By hand the stack keeps every device within the supply, its channel should not conduct before the ESD diode to `vss` clamps the pin, and its pin-side junction forward-biases together with that diode, through the 30 ohm leg resistor. `txpower` must still be run with the pad fitted. The leg at `lna_in` is a single unit, because `lna_in` is shorted by Msh in transmit and sees no swing.

The step after M1 uses the cascode. M2's 12 units are split into 4 kept units on `gc` and 8 switched units on a gate of their own, and 8 steering units run from `x1` to `vdd`. In high gain the 12 units of M2 are on and the steering units are off. In low gain the 8 switched units are off and the 8 steering units are on, so 12 units stay on at `x1` in both modes and only a third of M1's current reaches `d1`. M1's current, Vds and gate bias do not move between modes. A second cascode that left M2 whole would need 24 off units at `x1` for the same step.

## 2 Sizes

The devices are listed in the table below. Every transistor is `sg13_lv_nmos` with w=10u, l=0.13u, ng=2 and rfmode=1.

| Device | Node | Size | Gate drive |
|--------|------|------|------------|
| Mser, receive bank | `ant` to `lna_in` | 1 unit | `rx_on` through 10 kohm (w=0.5u l=19u) |
| Mser, high-gain bank | `ant` to `lna_in` | 15 units | new drive through 10 kohm (w=0.5u l=19u) |
| Ra | `ant` to the stack | rppd w=8u l=0.65u (30 ohm) | |
| Ma1, Ma2 (stack) | Ra to `vss` | 2 units each, in series | leg drive through 20 kohm each (w=0.5u l=38u) |
| Rb | `lna_in` to Mb | rppd w=4u l=0.6u (57 ohm) | |
| Mb | Rb to `vss` | 1 unit | leg drive through 20 kohm (w=0.5u l=38u) |
| M2, kept | `x1` to `d1` | 4 units | `gc`, as now |
| M2, switched | `x1` to `d1` | 8 units | new drive through 2 kohm (w=0.5u l=4u), cap_cmim 25 x 25 um |
| M2b (steering) | `x1` to `vdd` | 8 units | new drive through 2 kohm (w=0.5u l=4u), cap_cmim 25 x 25 um |

The legs read 91.8, 103.5, 112.9 and 82.3 ohm at `ant` and 118.5, 132.4, 137.5 and 111.1 ohm at `lna_in`, on, at `tt`, `ss_cold`, `ss_hot` and `ff_cold`. One on unit reads 62.1, 71.3, 85.6 and 50.1 ohm.

## 3 Low-gain figures

The step of each part is given below at 2.44 GHz. The pad's step is the ratio of the voltage at `lna_in` in high gain to that in low gain, with stage 1 replaced by its extracted Zin at `lna_in` (`tt` 34.7 + j9.6, `ss_cold` 36.8 + j16.7, `ss_hot` 34.9 + j15.7, `ff_cold` 36.7 - j0.7 ohm), and the ESD pair and the pad wire load at `ant`. The steering step is the drop of the voltage at M3's gate with stage 1 fed from 50 ohm at `lna_in`. The total is their sum and no chained run was made.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|--------|----|---------|--------|---------|
| Pad step | 8.80 dB | 8.96 dB | 9.53 dB | 8.26 dB |
| S11 at `ant` in low gain | -23.0 dB | -26.6 dB | -21.3 dB | -17.9 dB |
| S11 at `ant` in high gain, pad fitted | -18.36 dB | -18.05 dB | -18.22 dB | -17.00 dB |
| Steering step | 9.72 dB | 8.95 dB | 8.93 dB | 10.16 dB |
| Total step | 18.5 dB | 17.9 dB | 18.5 dB | 18.4 dB |

The pad holds 8 dB at both cold corners, which moves the level at which M1's signal current meets its bias from -17.1 dBm to about -8.1 dBm at `ss_cold` and -8.8 dBm at `ff_cold`. Stage 1's supply current reads 3.284 mA in high gain and 3.285 mA in low gain at `ss_hot`. The steering ratio is 12/4 in width (9.5 dB), and the steering figures spread from 8.9 to 10.2 dB about it.

## 4 Off-state loading in high gain

An off part is a shunt admittance Y = G + jB at a node whose source admittance is Ys. With Ga the available gain from the antenna to the node and T the corner's temperature, its available-gain loss L and its added noise factor at the antenna are

    L = 1 + G / Re(Ys)
    dF = (L - 1) (T / T0) / Ga

At `ant` Ys is 1/50 S and Ga is 1. At `lna_in` Ys is the switch's output admittance (Zout = 52.63 - j9.43 ohm) and Ga is -0.53 dB, both from the pad deck at `ss_hot`.

The steering units add dY = dG + j omega dC at `x1`, where the node admittance is Yx (M2's gm2 and the rest, Yr = Yx - gm2). The part of M1's current that reaches `d1` falls by |Yx / (Yx + dY)|, and the channel noise of M2 and the units' own loss add at M1's drain, referred to the antenna by M1's transconductance from the source EMF, Gm1, with Rs = 50 ohm:

    loss = 20 log10 |1 + dY / Yx|
    dF = (T / T0) [gamma (|Yr + dY|^2 - |Yr|^2) / gm2 + dG] / (Rs Gm1^2) / Ga

The hand figures take gamma = 1, Yx = 24.2 + j11.0 mS (read at `x1` from stage 1 at `ss_hot`), gm2 near Re(Yx) and Gm1 = 26.5 mA/V. The lost gain also raises stage 2's share (0.449 at `ss_hot`) by the same ratio.

The unit admittances come from decks of one off part at `ss_hot`, and are set beside the hand and deck figures in the table below. One off unit alone, with its drain at 0 V, reads 13.3 uS and 5.72 fF, and with its drain at `vdd` it reads 10.2 uS and 4.67 fF.

| Part at `ss_hot` | Off admittance (deck) | Loss, hand | Loss, deck | dF, hand | dF, deck |
|------------------|-----------------------|------------|------------|----------|----------|
| Leg at `ant` | 15.0 uS, 11.6 fF | 0.0033 dB | | 0.0009 | |
| Leg at `lna_in` | 8.3 uS, 6.3 fF | 0.0020 dB | | 0.0006 | |
| Pad, both legs | | 0.0053 dB | 0.0064 dB | 0.0015 | 0.0018 |
| Steering, 8 units at `x1` | 74 uS, 62 fF (8 x 9.3 uS, 7.81 fF) | 0.154 dB | 0.139 dB | 0.039 | 0.011 |
| Stage 2 behind the lost gain | | | | 0.016 | 0.015 |
| Pad and step together | | 0.16 dB | 0.145 dB | 0.057 | 0.028 |

Both figures are inside the line of 0.2 dB and 0.10. Note that the hand noise of the steering units reads about 3.5 times the deck's, so the budget line takes the hand figure. Splitting the cascode gate also gave back 0.12 dB of stage-1 gain at `ss_hot`, because the switched group's gate has more decoupling per unit. That gain is not counted above.

The `sourcepull` run at `ss_hot` reads 0.093 dB of NF at 50 ohm above NFmin (Rn 32.4 ohm, Zopt 67.7 + j7.5 ohm at the antenna). Both legs' capacitance placed at `ant` moves it by 0.003 dB by the noise-parameter equation, so the margin risk at this size is small. `sourcepull` must still be run with the pad fitted, where it holds 0.138 dB at `tt`.

## 5 Decoder drives and settling

The decoder gains four outputs, with `lg = en & !tx & low_gain`. Their levels are given below. Transmit and sleep hold both legs off.

| Mode | `rx_on` | `rx_off` | high-gain bank | legs | switched M2 | M2b |
|------|---------|----------|----------------|------|-------------|-----|
| sleep | 0 | 1 | 0 | 0 | 1 | 0 |
| receive | 1 | 0 | 1 | 0 | 1 | 0 |
| receive, low gain | 1 | 0 | 0 | 1 | 0 | 1 |
| transmit | 0 | 1 | 0 | 0 | 1 | 0 |

The mode moves only switch gates. The cascode gates settle through 2 kohm into the 25 um cap_cmim in a few nanoseconds, and the pad's gates through 10 and 20 kohm into their gate capacitance in less. M1's bias (Rb1 with Cdc, about 46 ns) does not move, because 12 cascode units stay on at `x1` in both modes. The `gainstep` row of 100 ns should therefore hold, and it is checked once the mode is built.

## 6 What was run

Every figure above comes from scratch decks on the schematic with the kit's models and the project's corner header, at commit 3cf686b, except the `sourcepull` figures, which come from `signoff sim signoff/mulvira.toml sourcepull --corner ss_hot` on the extracted core (14 s). The decks were one unit or one leg, on and off, the pad between 50 ohm and a fixed Zin at the four corners, and stage 1 with the bias block, the divider, stage 2 and the mixer load, in the base, split and steering forms at the four corners. The capacitance read-back was first run on an ideal 50 ohm and 100 fF, which it read to 1e-6. No transmit, compression, band-edge or noise run was made in low gain, and no crossing was run.
