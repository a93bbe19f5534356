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

Each block has its own six tone levels at the antenna, 3 dB apart, from its top level down by 15 dB. The top levels were first set from tone sweeps of each block at `tt` from -56 to -14 dBm (stages) and -20 to +12 dBm (switch), and the switch's was then lowered after the runs of section 3. They are given in the table below with the intercept at the antenna that the final runs read.

| Block   | Top level | Intercept at the antenna | High orders from |
|---------|-----------|--------------------------|------------------|
| switch  | -7 dBm    | +28.6 to +34.3 dBm       | about -4 dBm when cold (ESD pair) |
| stage 1 | -30 dBm   | -0.8 to +1.4 dBm         | -24 dBm          |
| stage 2 | -30 dBm   | -6.1 to -3.5 dBm         | -24 dBm          |

The records are fitted with a1, a3 and a5, and again with a7 added, with complex coefficients. A block fails its level check when its top level lies less than 20 dB under the intercept of its own fit, or when |a3| moves by more than 0.1 dB between the two fits. The bench prints the count of such blocks as `level_problems`, which the row `model_levels` holds at zero, and writes no `model.json`, so the yield takes no such sample, and the two-tone bench fails outright. At first a failed check stopped the bench, which under the divider fault left the `budget` row with no value at two corners (`runs/fault-divider.md`). Each block's complex a3 over a1, referred to the antenna, is kept. The bench prints the phased cascade, in which these terms add with their phases, beside the in-phase sum of reciprocal intercepts in mW. The rows use the in-phase sum (`iip3_dbm`), and `iip3_phased_dbm` is printed for information.

The tone records use the two-tone bench's `reltol=1e-6` with `trtol=700` under trapezoidal steps of 5 ps. A polynomial with fifth- and seventh-order terms, placed 21 dB over the top level, read a3 0.09 dB low under the earlier `reltol=1e-4` and 0.02 dB low under these settings.

The tone rises over 3 ns of raised cosine (`Btone` in each block testbench), because a sine switched on at full amplitude broke the a7 check. Such a sine carries a DC area of emf/omega, which a slow pole holds through the whole record (the 40 ns of Rb1 with Cdc at M1's gate), and its second-order product with the tone adds a term in |x| to the output over the input, which no odd polynomial describes. On stage 1 at `ss_hot` that term moved |a3| by +0.31 dB when a7 joined, the same under `reltol=1e-6` and `1e-7` and at 2.5 ps steps. Averaging a record at +x with one at -x cut it to 0.04 dB, and so did the raised cosine, at no cost in time. `tests/cases/model/ramp.cir` shows the effect on a single 40 ns pole: the sine's offset reads 1.2303 mV in the window against 1.2317 mV by hand, and the raised cosine's 2.3 uV. The switch's compression still moved after 10 and 20 ns at `ff_cold`, where a7 moved its a3 by 0.18 and 0.10 dB against 0.04 dB after 30 ns, so the switch's records settle 30 ns and the stages' 10 ns. With its top at -4 dBm the switch's a3 moved by 0.12 dB at `ss_cold`, where the top level's step in compression grew with the settling, and dropping that level left 0.008 dB, so its top lies at -7 dBm.

Each block's gain between its equivalents in the tone records must lie within 0.2 dB of its two-port gain, or the run fails, because a wrong termination shows there first. Gear steps at 5 ps read stage 1 0.21 dB low at `ss_hot`, where the Ld1 tank sits on its slope, so the records use trapezoidal steps.

## 3 Results

The first runs of the level plan, with the sine switched on at full amplitude and the switch's top at -4 dBm after 10 ns, failed the a7 check at every corner: stage 1 by +0.17 to +0.31 dB at `tt`, `ss_hot` and `ss_cold`, and the switch by +0.13 to +0.47 dB at the three extreme corners. The figures below come from `signoff sim signoff/mulvira.toml model --samples 0 -j 4` at the four corners on 2026-12-24 (commit 9f0f5f6, core extracted, the third split's sizing in the netlists). Intercepts and top levels are at each block's own source, and every run passed both level checks.

| Corner  | Block   | Intercept  | Top level  | a7 moves a3 | In-phase IIP3 | Phased IIP3 | Gain error |
|---------|---------|------------|------------|-------------|---------------|-------------|------------|
| tt      | switch  | +31.93 dBm | -7.00 dBm  | -0.006 dB   | -6.87 dBm     | -6.59 dBm   | -0.0010 dB |
|         | stage 1 | +5.00 dBm  | -24.23 dBm | +0.008 dB   |               |             |            |
|         | stage 2 | +12.19 dBm | -12.18 dBm | +0.017 dB   |               |             |            |
| ss_cold | switch  | +29.14 dBm | -7.01 dBm  | -0.007 dB   | -6.97 dBm     | -6.97 dBm   | -0.0009 dB |
|         | stage 1 | +6.30 dBm  | -24.23 dBm | -0.012 dB   |               |             |            |
|         | stage 2 | +10.37 dBm | -13.52 dBm | -0.005 dB   |               |             |            |
| ss_hot  | switch  | +28.61 dBm | -7.01 dBm  | -0.001 dB   | -5.07 dBm     | -5.01 dBm   | -0.0008 dB |
|         | stage 1 | +5.94 dBm  | -24.27 dBm | +0.008 dB   |               |             |            |
|         | stage 2 | +11.94 dBm | -14.53 dBm | +0.002 dB   |               |             |            |
| ff_cold | switch  | +34.28 dBm | -7.00 dBm  | +0.047 dB   | -6.62 dBm     | -5.93 dBm   | -0.0012 dB |
|         | stage 1 | +7.24 dBm  | -24.20 dBm | -0.022 dB   |               |             |            |
|         | stage 2 | +9.89 dBm  | -14.23 dBm | +0.002 dB   |               |             |            |

The model bench took 6 min at four corners side by side on 8 cores, with the switch's 30 ns records the longest of the three.

## 4 Tests

`tests/test_model.py` cascades a cubic T pad (30 ohm series arms, 100 ohm shunt), a cubic transconductor and a cubic voltage amplifier through the testbenches' own control lines in ngspice. The pad's output impedance is 74.4 ohm, so a block fed from 50 ohm in place of its neighbour moves a figure. The cascade reads gain and noise figure within 0.01 dB of the hand result, and each intercept within 0.1 dB. A polynomial with fifth- and seventh-order terms (`tests/cases/model/polynomial.cir`) is run through the model's own level plan and fit, with its intercept 21 dB over the top level, and must read a3 within 0.1 dB and pass both level checks. `tests/test_model.py` also runs `tests/cases/model/ramp.cir` against its hand figure and holds every block testbench to the raised-cosine start. `tests/test_top_level.py` fails if `.subckt mulvira` holds anything but `rfin`, `stage1`, `stage2`, `trx_ctrl` and `bias`, once each.

The mutants below were each made once in a scratch copy, and each failed the tests named.

| Mutant | Failed tests |
|--------|--------------|
| stage 1 fed from 50 ohm in place of the pad's output | `test_analytic_terminations_come_from_the_neighbours`, `test_analytic_noise_figure_by_friis`, `test_analytic_intercepts_referred_to_the_antenna` |
| stage 1's available gain taken at 50 ohm | `test_stage1_available_gain_is_taken_at_the_pad_output`, `test_analytic_noise_figure_by_friis` |
| levels 16 dB under the polynomial's intercept, steps as in the first plan (-16, -10, -6, -3, 0 dB) | `test_polynomial_with_fifth_and_seventh_order_reads_its_a3`: a3 moved by 0.31 dB with a7, and read 0.30 dB low with the check removed |
| 150 fF wire load on `g3` in `.subckt mulvira` | `test_top_level_holds_only_the_blocks_decoder_and_bias` |

In a mismatch sample at `ss_cold` the three testbenches read vb1 and vb2 within 0.03 uV of each other with seed 7, and seed 8 moved them by 0.9 and 5.4 mV, so each testbench draws the same reference and bias devices.
