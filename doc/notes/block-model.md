# Block model from block testbenches

## Failure

The first model of `mulvira/model.py` read each block's gain as the ratio of two node voltages of one whole-chain transient, and divided the chain's own `.noise` among the blocks. The block gains then added to the chain's gain whatever the split, so the `model_gain` row compared the chain with itself and could not fail. Its -0.28 dB "error" was transient against AC numerics. The design review of the completed design gives the failing case (finding E2), and three mutants of the tone-record path passed every test (finding E3).

## Fix

Each block now has its own testbench, which holds only the block and the bias it needs.

| Testbench               | Block                                                 | Driven from                      | Terminated in                 |
|-------------------------|-------------------------------------------------------|----------------------------------|-------------------------------|
| `bench/block_switch.sp` | `rfin`: ESD pair, pad wire load and `trsw`, decoder drives | the 50 ohm antenna           | stage 1's input impedance     |
| `bench/block_stage1.sp` | `stage1`: Lg, `lna1`, Ls, Ld1, `divider`, with `bias` | the switch's output impedance    | stage 2's input impedance     |
| `bench/block_stage2.sp` | `stage2`: `lna2`, Ls2, Ld2, with `bias`               | stage 1's output impedance       | the mixer load                |

The blocks are the subcircuits `rfin`, `stage1` and `stage2` of `blocks/mulvira.spice`, which the top level also uses, so the testbenches hold no copy of a coil or a wire load. The divider (Cd, Cc, Cp, Rb2) was cut out of `lna2` into `blocks/divider.spice`, so that the boundary at M3's gate is a port. No circuit changed, and the `ac`, `noise`, `isolation`, `headroom`, `stability`, `sourcepull` and `modes` benches read the same figures at `tt` before and after the cut.

The `model` bench runs the three testbenches twice at the corner that signoff sets. The first run records each block's two-port over 2.40 to 2.48 GHz from two drives, one at each port. Two-port parameters do not depend on the terminations, so the neighbours' impedances at 2.44 GHz follow from them. The second run places each block between a passive equivalent of its neighbours at 2.44 GHz (a resistor with a coil, or with a capacitor) and takes `.noise` and single-tone records at five levels. Every equivalent is silent. The source's 290 K term is added from the input-referred density, as in the noise bench. A 1 F capacitor blocks DC where the equivalent is a coil, a silent 1 Mohm returns `lna_in` to ground, and M3's gate takes vb2 through a silent 1 Mohm, because Rb2 belongs to stage 1.

The model's equations are in `model.linear_cascade`, `model.friis` and `model.block_results`.

- Gain: the ABCD matrices of the switch and stage 1, with stage 2's input impedance and gain into the mixer, give the gain from half the antenna EMF to `rfout` and the input impedance at the antenna at each frequency.
- Noise: each block's noise factor is taken at the source impedance it sees, and the factors cascade by Friis with available gains.
- Intercepts: each block's a1 and a3 are fitted from its own source EMF to its output, and referred to the antenna by the open-circuit gain ahead. A fit from the input node instead would leave out the input's nonlinear loading of its source, and read the cascade's intercept 0.9 dB lower at `tt`.

No model figure comes from a node of the whole chain. The bench also runs the whole chain in AC and prints `gain_error_db`, model less transistors at 2.44 GHz.

Each block's gain between its equivalents in the tone records must lie within 0.2 dB of its two-port gain, or the run fails, because a wrong termination would show there first. Under gear integration at 5 ps the tone records read stage 1 0.21 dB under its two-port gain at `ss_hot`, where the Ld1 tank sits on its slope. Trapezoidal steps at 5 ps and gear at 2.5 ps both read 0.05 dB under, so the tone records use trapezoidal steps.

In a mismatch sample the reference and the bias come first in both stage testbenches, so both draw the same bias devices for one seed. Run once at `ss_hot` with seed 7, vb1 and vb2 agreed between the two testbenches to 0.1 uV, and moved by 1 to 7 mV with seed 8.

## Agreement

The figures below come from `signoff sim signoff/mulvira.toml model --samples 0` at each corner on 2026-12-23, with the core extracted. The model's figures are predictions from the block testbenches, and the chain's come from the whole-chain AC run of the same bench.

| Corner  | Model gain at 2.44 GHz | Chain gain | Model least in-band gain | Chain least in-band gain | Model S11 | Chain S11 | Model NF |
|---------|------------------------|------------|--------------------------|--------------------------|-----------|-----------|----------|
| tt      | 25.217 dB              | 25.215 dB  | 24.410 dB                | 24.409 dB                | -17.30 dB | -17.28 dB | 2.703 dB |
| ss_cold | 21.007 dB              | 21.005 dB  | 18.761 dB                | 18.759 dB                | -17.59 dB | -17.60 dB | 2.456 dB |
| ss_hot  | 19.188 dB              | 19.185 dB  | 16.968 dB                | 16.964 dB                | -17.96 dB | -17.97 dB | 3.834 dB |
| ff_cold | 23.418 dB              | 23.417 dB  | 21.191 dB                | 21.191 dB                | -14.49 dB | -14.48 dB | 2.179 dB |

The noise bench on the same netlists read 2.705 dB at `tt` and 3.838 dB at `ss_hot`. The model's IIP3 was -3.49, -4.88, -3.27 and -3.87 dBm at the four corners.

The tests in `tests/test_model.py` cascade a 6 dB pad, a cubic transconductor and a cubic amplifier through the same testbench control lines in ngspice, and read gain, noise figure and intercepts within 0.01 dB (0.1 dB for intercepts) of the hand result. Three mutants of the tone-record path were each made once in a scratch copy, and each failed a test: the switch's source phasor not halved, the settling periods kept instead of the last ones, and stage 1 read from its source node instead of `lna_in`.
