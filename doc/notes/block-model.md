# Block model from block testbenches

## 1 Design

The model in `mulvira/model.py` predicts the chain's gain, noise figure and IIP3 from three block testbenches, each holding one block between passive equivalents of its neighbours. The blocks are the subcircuits `rfin`, `stage1` and `stage2` of `blocks/mulvira.spice`, which the top level also uses, so no testbench holds a copy of a coil or a wire load. The testbenches are listed below.

| Testbench               | Block                                                   | Driven from                   | Terminated in             |
|-------------------------|---------------------------------------------------------|-------------------------------|---------------------------|
| `bench/block_switch.sp` | `rfin`: ESD pair, pad wire load and `trsw`              | the 50 ohm antenna            | stage 1's input impedance |
| `bench/block_stage1.sp` | `stage1`: Lg, `lna1`, Ls, Ld1 and `divider`             | the switch's output impedance | stage 2's input impedance |
| `bench/block_stage2.sp` | `stage2`: `lna2`, Ls2 and Ld2                           | stage 1's output impedance    | the mixer load            |

Every testbench takes its supply, the 20 uA reference, the control inverters and the mixer load from `bench/fixture.spice`, as the whole chain does. The decoder `trx_ctrl` is driven by the fixture's inverters in receive mode, and its `rx_on` enables the bias block. The decoder and the bias follow the fixture in the same order in all three testbenches, so a mismatch sample draws the same reference, decoder and bias devices in each. In the switch and stage-1 testbenches no block drives `rfout`, so the fixture's mixer load is held at `vdd` there by a 0 V source, as Ld2 holds it in the chain.

The `model` bench runs the testbenches twice at the corner that signoff sets. The first run records each block's two-port over 2.40 to 2.48 GHz from a drive at each port. The second places each block between passive equivalents of its neighbours at 2.44 GHz and takes `.noise` and the single-tone records of section 2. Every equivalent is silent, and the source's 290 K term is added from the input-referred density, as in the noise bench. A 1 F capacitor blocks DC where the equivalent is a coil or a plain resistance, a silent 1 Mohm returns `lna_in` to ground, and M3's gate takes vb2 through a silent 1 Mohm, because Rb2 belongs to stage 1.

The equations are in `model.linear_cascade`, `model.friis` and `model.block_results`. The ABCD matrices of the switch and stage 1, with stage 2's input impedance and gain into the mixer, give the gain from half the antenna EMF to `rfout`. Each block's noise factor is taken at the source impedance that it sees and cascades by Friis with available gains. Each block's a1 and a3 are fitted from its own source EMF to its output and referred to the antenna by the open-circuit gain ahead. No model figure is read from a node of the whole chain, which the bench runs in AC only to print `gain_error_db`.

## 2 Level plan and fit

Each block has its own six tone levels at the antenna, 3 dB apart, from its top level down by 15 dB. The top levels were set from tone sweeps of each block at `tt` from -56 to -14 dBm (stages) and -20 to +12 dBm (switch). They are given in the table below with the intercept that the sweep read at the antenna.

| Block  | Top level | Intercept at the antenna | High orders from  |
|--------|-----------|--------------------------|-------------------|
| switch | -4 dBm    | +31.8 dBm                | +4 dBm (ESD pair) |
| stage 1 | -30 dBm  | -1.3 dBm                 | -24 dBm           |
| stage 2 | -30 dBm  | -2.6 dBm                 | -24 dBm           |

The records are fitted with a1, a3 and a5, and again with a7 added, with complex coefficients. The run fails when a block's top level lies less than 20 dB under the intercept of its own fit, or when |a3| moves by more than 0.1 dB between the two fits. Each block's complex a3 over a1, referred to the antenna, is kept. The bench prints the phased cascade, in which these terms add with their phases, beside the in-phase sum of reciprocal intercepts in mW. The rows use the in-phase sum (`iip3_dbm`), and `iip3_phased_dbm` is printed for information.

The tone records use the two-tone bench's `reltol=1e-6` with `trtol=700` under trapezoidal steps of 5 ps. A polynomial with fifth- and seventh-order terms, placed 21 dB over the top level, read a3 0.09 dB low under the earlier `reltol=1e-4` and 0.02 dB low under these settings. On stage 2 at `tt`, |a3| moved by up to 0.3 dB when a7 joined under `reltol=1e-4` and by 0.02 to 0.04 dB under these settings. The model bench took 2 min 13 s at `tt` on this machine with three ngspice processes, against 1 min 10 s with the earlier five levels and `reltol=1e-4`.

Each block's gain between its equivalents in the tone records must lie within 0.2 dB of its two-port gain, or the run fails, because a wrong termination shows there first. Gear steps at 5 ps read stage 1 0.21 dB low at `ss_hot`, where the Ld1 tank sits on its slope, so the records use trapezoidal steps.

## 3 Results

The figures below come from `signoff sim signoff/mulvira.toml model --samples 0 -j 3` at each corner on 2026-12-24, run one corner at a time with the core extracted. Intercepts and top levels are at each block's own source, and the run failed at every corner on the blocks named in the last column. Its table of block figures is printed before the failure, which is where these were read. The `iip3` bench was not run, because it takes the model's figure and would fail with it.

| Corner  | Block   | Intercept | Top level | \|a3\| | \|a3\| with a7 | In-phase IIP3 | Phased IIP3 | Gain error | Run time | Fails on |
|---------|---------|-----------|-----------|--------|----------------|---------------|-------------|------------|----------|----------|
| tt      | switch  | +31.84 dBm | -4.01 dBm | -42.98 dB | -42.88 dB | -5.00 dBm | -4.86 dBm | -0.0008 dB | 2 min 13 s | stage 1 (+0.174 dB) |
|         | stage 1 | +4.44 dBm | -24.24 dBm | +19.85 dB | +20.03 dB | | | | | |
|         | stage 2 | +11.73 dBm | -15.71 dBm | +9.96 dB | +9.99 dB | | | | | |
| ss_hot  | switch  | +28.47 dBm | -4.00 dBm | -35.87 dB | -35.73 dB | -3.49 dBm | -3.13 dBm | -0.0007 dB | 2 min 0 s | switch (+0.134 dB), stage 1 (+0.310 dB) |
|         | stage 1 | +5.34 dBm | -24.27 dBm | +16.01 dB | +16.32 dB | | | | | |
|         | stage 2 | +11.14 dBm | -18.31 dBm | +7.69 dB | +7.70 dB | | | | | |
| ss_cold | switch  | +28.92 dBm | -4.00 dBm | -36.42 dB | -36.25 dB | -5.01 dBm | -4.89 dBm | -0.0009 dB | 1 min 48 s | switch (+0.169 dB), stage 1 (+0.310 dB) |
|         | stage 1 | +5.63 dBm | -24.24 dBm | +16.32 dB | +16.63 dB | | | | | |
|         | stage 2 | +9.43 dBm | -17.29 dBm | +11.91 dB | +11.92 dB | | | | | |
| ff_cold | switch  | +33.75 dBm | -4.01 dBm | -46.80 dB | -46.34 dB | -4.28 dBm | -3.60 dBm | -0.0012 dB | 1 min 59 s | switch (+0.465 dB) |
|         | stage 1 | +7.41 dBm | -24.21 dBm | +12.10 dB | +12.10 dB | | | | | |
|         | stage 2 | +9.46 dBm | -17.56 dBm | +14.57 dB | +14.59 dB | | | | | |

Stage 1's a3 moved by 0.14 to 0.27 dB when a7 joined for every top level from 26 to 35 dB under its intercept in the sweep at `tt`, and by 0.174 and 0.179 dB on the plan's levels under `reltol=1e-6` and `reltol=1e-7`, so the shift is not the solver's. Stage 1's single-tone response is therefore not described by a1, a3 and a5 over those levels, and the model bench fails until the cause is found. At `ff_cold` stage 1 moved by only 0.009 dB. The switch's a3 moved by 0.13 to 0.47 dB at the three extreme corners, where its top level lies 32 to 38 dB under its intercept and its compression at the top level is only 0.001 to 0.005 dB. The ESD pair adds high orders from about +4 dBm, so the switch's levels cannot be raised far.

The in-phase figures lie under the transistors' settled two-tone figures by 0.51 dB at `tt` (-4.49 dBm), 0.66 dB at `ss_hot` (-2.83 dBm), 0.28 dB at `ss_cold` (-4.73 dBm) and 0.46 dB at `ff_cold` (-3.82 dBm), taking the transistor figures of the design review of the block model.

## 4 Tests

`tests/test_model.py` cascades a cubic T pad (30 ohm series arms, 100 ohm shunt), a cubic transconductor and a cubic voltage amplifier through the testbenches' own control lines in ngspice. The pad's output impedance is 74.4 ohm, so a block fed from 50 ohm in place of its neighbour moves a figure. The cascade reads gain and noise figure within 0.01 dB of the hand result, and each intercept within 0.1 dB. A polynomial with fifth- and seventh-order terms (`tests/cases/model/polynomial.cir`) is run through the model's own level plan and fit, with its intercept 21 dB over the top level, and must read a3 within 0.1 dB and pass both level checks. `tests/test_top_level.py` fails if `.subckt mulvira` holds anything but `rfin`, `stage1`, `stage2`, `trx_ctrl` and `bias`, once each.

The mutants below were each made once in a scratch copy, and each failed the tests named.

| Mutant | Failed tests |
|--------|--------------|
| stage 1 fed from 50 ohm in place of the pad's output | `test_analytic_terminations_come_from_the_neighbours`, `test_analytic_noise_figure_by_friis`, `test_analytic_intercepts_referred_to_the_antenna` |
| stage 1's available gain taken at 50 ohm | `test_stage1_available_gain_is_taken_at_the_pad_output`, `test_analytic_noise_figure_by_friis` |
| levels 16 dB under the polynomial's intercept, steps as in the first plan (-16, -10, -6, -3, 0 dB) | `test_polynomial_with_fifth_and_seventh_order_reads_its_a3`: a3 moved by 0.31 dB with a7, and read 0.30 dB low with the check removed |
| 150 fF wire load on `g3` in `.subckt mulvira` | `test_top_level_holds_only_the_blocks_decoder_and_bias` |

In a mismatch sample at `ss_cold` the three testbenches read vb1 and vb2 within 0.03 uV of each other with seed 7, and seed 8 moved them by 0.9 and 5.4 mV, so each testbench draws the same reference and bias devices.
