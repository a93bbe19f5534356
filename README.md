# Mulvira

Mulvira is the 2.4 GHz receive front end of a wireless microcontroller on IHP SG13G2. The antenna pin is shared with the transmitter through a series-shunt NMOS switch. In receive mode the switch feeds a two-stage low-noise amplifier whose output drives the input transistor of the on-chip mixer. Stage 1 is an inductively degenerated cascode with an added gate-source capacitor Cex (cap_cmim), sized for simultaneous noise and input matching on the whole front end. Every signal-path transistor is the kit's RF MOS (`sg13_lv_nmos` with `rfmode=1`), built from repeated instances of two 5 um fingers. Its tank Ld1 feeds a cap_cmim divider into stage 2, a common-source amplifier with source degeneration Ls2 and an inductive load Ld2. A mirror bias from a 20 uA reference, multiplied by a long-L pre-mirror into wide references, sets both stages, and a two-cell decoder turns `en` and `tx` into the switch drives and the bias enable.

## 1 Block diagram

The signal path and the control are shown below. The coils are lumped elements with a Q of 10 at 2.44 GHz, outside the drawn core.

```
            ESD pair       Lg             Ld1 (vdd)                        Ld2 (vdd)
               |  +------+      +-------+   |   +---------+    +-------+    |
 ant ----------+--| trsw |------| lna1  |-d1+---| divider |-g3-| lna2  |----+---- rfout --> mixer
                  | Mser |lna_in| M1 M2 |       | Cd      |    | M3 Ct |
                  | Msh  |      | Cex   |       | Cc/Cp   |    |       |
                  +------+      +-------+       | Rb2     |    +-------+
                   ^    ^        |    ^ vb1     +---------+      |
               rx_on    rx_off   Ls   |              ^ vb2       Ls2
  en, tx --> trx_ctrl --+-----------> bias ----------+  <-- iref (20 uA into the pin)
```

## 2 Ports

The top-level subcircuit `mulvira` in `blocks/mulvira.spice` has these ports.

| Port    | Direction | Level or load                                                                                                               |
|---------|-----------|-----------------------------------------------------------------------------------------------------------------------------|
| `ant`   | inout     | 50 ohm antenna, shared with the transmitter, held at 0 V DC from outside, because the pin has no DC path on chip in receive |
| `rfout` | output    | mixer input transistor, DC at `vdd`                                                                                         |
| `en`    | input     | CMOS, high enables the front end                                                                                            |
| `tx`    | input     | CMOS, high selects transmit mode and wins over `en`                                                                         |
| `iref`  | input     | 20 uA into the pin; the pin sits near 0.4 V                                                                                 |
| `vdd`   | supply    | 1.08 to 1.32 V                                                                                                              |
| `vss`   | ground    | substrate and return                                                                                                        |

## 3 Results

The figures below come from `signoff run signoff/mulvira.toml` on 2026-12-24, run by `.ci/run` on a clean clone of commit b6a1ea8, with every row met, the `budget` row included. Its verdict was SIGNOFF FAIL on the faults check, because the model stopped on its own level checks under the divider fault and so gave the `budget` row no value at two corners. The level checks are now a figure of their own, judged by the row `model_levels`, and `signoff run signoff/mulvira.toml --only faults` on a clean clone of fbe9c69 caught all three faults (`runs/signoff-mulvira.md`). The core (trsw, lna1, bias) was simulated from its extracted layout (capacitance only, RF transistors finger by finger), and divider, lna2, the decoder and the fixtures from their schematics, so each transistor figure is marked extracted. The IIP3, budget and agreement rows come from the model in `mulvira/model.py`, a prediction from three block testbenches (the switch with its ESD pair, stage 1 to M3's gate, stage 2 into the mixer load), each block alone between passive equivalents of its neighbours, simulated on the same extracted core in the same run (`doc/notes/block-model.md`). The `budget` row judges the block figures against the third split of `mulvira/budget.py`, written before the sizing that produced the netlists (`doc/notes/budget-split.md`). The whole of `.ci/run` took 69 min 0 s on 8 cores, so it does not keep within its 30-minute aim (`runs/ci-time.md`, `signoff/pending`). `runs/signoff-mulvira.md` holds the whole table and the mismatch spread, `runs/crossings.md` the crossings and `runs/signoff-core.md` the drawn leaves alone.

| Row | Limit | tt | Worst | Worst at | Source |
|-----|-------|----|-------|----------|--------|
| Gain, 2.40 to 2.48 GHz | at least 14 dB | 27.17 dB | 20.03 dB | ss_hot | extracted |
| Noise figure, 2.44 GHz | at most 4.5 dB | 2.49 dB | 3.37 dB | ss_hot | extracted |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -17.51 dB | -14.40 dB | ff_cold | extracted |
| Transmit isolation | at least 20 dB | 39.35 dB | 38.08 dB | ff_cold | extracted |
| Mismatch yield, 40 samples | at least 38 of 40 | | 40 of 40 | ss_cold | extracted |
| Supply current | at most 8 mA | 7.03 mA | | tt only | extracted |
| Least mu, 0.1 to 10 GHz | above 1 | 1.0037 | 1.0034 | ss_cold | extracted |
| M1 saturation margin | at least 0 mV | 340 mV | 189 mV | ss_cold | extracted |
| Receive gain in transient | at least 14 dB | 27.39 dB | 20.98 dB | ss_hot | extracted |
| IIP3 | at least -12 dBm | -6.50 dBm | -7.00 dBm | ss_cold | model |
| IIP3, stretch | at least -8 dBm | -6.50 dBm | -7.00 dBm | ss_cold | model |
| Model less transistors, band-centre gain | -0.5 to 0.5 dB | -0.001 dB | -0.001 dB | ff_cold | model and extracted |
| Model less two-tone transistors, IIP3 | -1.5 to 1.5 dB | -0.63 dB | | tt only | model and extracted |
| Stage figures outside the budget's third split | none | 0 | 0 | every corner | model |
| Decoder testbench failures | none | 0 | | RTL | Icarus |
| Unknown outputs after reset | none | 0 | | RTL | Icarus |
| Routing violations | none | 0 | | flow | OpenROAD |
| Worst slack, slow and fast, 5 % derate | at least 0 ns | 0.384 and 0.219 ns | | flow | OpenROAD |
| Noise figure, stretch | 3.0 dB at tt | 2.49 dB | | tt only | extracted |

The project's own rows, from the same run, are given below.

| Row | Limit | tt | Worst | Worst at |
|-----|-------|----|-------|----------|
| Two-tone IIP3 of the transistors, at the settled level | at least -12 dBm | -5.86 dBm | -7.06 dBm | ss_cold |
| Model less two-tone transistors, IIP3, every corner | -1 to 1 dB | -0.63 dB | -0.63 dB | tt |
| Model blocks failing a level check | none | | | not in that run; 0 at every corner in the `--only faults` run's clean pass |
| NF at 50 ohm less NFmin (source pull) | at most 0.2 dB | 0.171 dB | 0.171 dB | tt |
| Gain and S11, 40 samples at ss_hot | at least 38 of 40 | | 40 of 40 | ss_hot |
| Noise figure, 40 samples at ss_hot | at least 38 of 40 | | 40 of 40 | ss_hot |
| Supply current, 40 samples at tt | at least 38 of 40 | | 40 of 40 | tt |
| Reference pin below vdd | at least 300 mV | 837 mV | 660 mV | ss_cold |
| Turn-on from the enable edge | at most 280 ns | 193 ns | 240 ns | ss_cold |
| Transmit isolation to M1's gate, small signal | at least 20 dB | 23.45 dB | 22.69 dB | ss_hot |

Every crossing of `signoff/crossings.toml` meets the gain, S11, noise-figure, mu, isolation, gate isolation, transistor IIP3 and leaf rows, the tightest being 20.23 dB of gain at `ss_hot_wcs`, 3.37 dB of noise figure and -12.96 dB of S11 at `ss_hot_lowcap` (extracted, `runs/crossings.md`). The model runs beside the two-tone record at each crossing. It meets every share of the third split there but stage 1's intercept at `ff_hot_low`, -2.60 dBm against -2 dBm, which stands in `signoff/pending`. The two-tone bench runs -40 and -45 dBm a tone side by side, on trapezoidal steps of 6.25 ps, and steps down until the IM3 slope lies within 3 +/- 0.2, and every corner and crossing settled at the first pair, so the intercept is read at -45 dBm (`doc/notes/twotone-level.md`). `signoff/pending` lists what is still unmet or not built: the first split's gain edges, kept as a record, which add to 1 dB under its own cascade line, the isolation fault, which the present design does not let fail its own row, so it is caught by S11, the CI time, the crossing's intercept share, the low-gain mode, the supply decoupling, and the bias loops' stability and start-up rows, which are not built. CI prints the list. The divider fault (Cc and Cp swapped) lifts the gain to M3's gate past the budget's 16 dB edge and is caught by the `budget` row (`runs/fault-divider.md`). The transmit level is measured by `make txpower` outside sign-off, with the 50 ohm antenna load at the pin (`runs/txpower.md`, extracted core, made at commit 595eb80 before the third split's sizing): the power delivered to the antenna compresses by 1 dB at +11.1 dBm at `tt` and +10.7 dBm at `ss_hot`, where the off series switch and then the ESD diode to `vss` conduct on the negative half-wave.

## 4 Set-up

The project needs ngspice, Yosys, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with its Python module, gdstk, the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

```
make          # Python packages, decoder netlist, gm/ID tables, sizing, budget, typical-corner results
make packages # the pinned Python packages of requirements.txt, once
make sizing   # input stage, mirrors, then stage 2 and the divider from the budget's split, in the loop with the block testbenches
make logic    # decoder testbench and reset test in Icarus
make flow     # decoder through the stock OpenROAD flow in build/flow/
make layout   # device library and the GDS of trsw, lna1, bias and core in build/layout/
make drc      # the kit's KLayout DRC on each leaf and on core
make lvs      # the kit's KLayout LVS on each leaf and on core
make plot     # doc/layout-core.png
make txpower  # transmit level into the antenna load, harmonics and M1 gate swing, runs/txpower.md
make yield    # model bench at 40 mismatch samples a corner, margins and bounds, runs/yield.md
make plots    # datasheet curves in doc/plots/ from runs on the extracted core
make test     # pytest, DRC, LVS, then signoff run on each configuration in signoff/
```

The first make target that runs Python installs the pinned packages of `requirements.txt` into the interpreter that `PYTHON` names (`python3` by default) and records it in `build/packages.stamp`, so `make` and `make test` need nothing installed by hand beyond the tools above. `make packages` does this step alone. `.ci/run` installs `make` with apt, checks the tools and the kit, and calls `make test`. `make txpower`, `make yield` and `make plots` take too long for CI and are run by hand.

## 5 Repository

The folders hold the following.

| Folder     | Contents                                                          |
|------------|-------------------------------------------------------------------|
| `blocks/`  | one SPICE subcircuit a file, the coil model and the top level     |
| `rtl/`     | decoder RTL and its Yosys script                                  |
| `bench/`   | ngspice testbenches, the mixer load, the shared bench fixture and the decoder testbench (`bench/logic/`) |
| `flow/`    | OpenROAD flow configuration, constraints and script of the decoder |
| `mulvira/` | Python: ngspice runner, tables, netlist values, sizing, budget, block model, yield, plots, netlist writer |
| `layout/`  | device library, leaf and core layouts, LVS netlists, DRC and LVS runs |
| `signoff/` | locked limits copy, configurations, `pending`                     |
| `tests/`   | pytest, with test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/`     | datasheet and its plots, design review table and design notes     |
| `runs/`    | recorded results                                                  |

## 6 Layout

The drawn core holds the three leaves `trsw`, `lna1` and `bias`. `layout/devices.py` places each distinct device of `blocks/trsw.spice`, `blocks/lna1.spice` and `blocks/bias.spice` once from the kit's PCells, and `layout/core.py` draws the leaves from those cells with straight wires. Repeat counts and sizes are read from the block netlists, so a changed count or capacitor redraws without edits. The signal-path transistors are rfnmos rows with shared guard rings. Cex sits at the right end of the M1 row, fed from the g1 and s1 buses by plate tabs of equal length, which leaves the left end free for the bias's M1 reference. Cc stands above Cex with its vss landing between the two, and their heights are taken from Cex rather than from the row, so that a short row of wide fingers keeps them apart. In `bias` every device is a column of single fingers turned so that its gates run along x like those of the device it sets, with dummies at both ends of each reference and mirror array. The mirror fingers Mp0, Mp1 and Mp3 are interleaved about a common centre, as are Mn0, Mn1, the knee's Mk and the loops' tails Mt1 and Mt3. The two loops that hold the references' drains at the knee share two columns, and the loop and output capacitors sit above the rails. The assembled `core` places the bias with its M1 reference column facing the M1 row of `lna1`, and the switch below both.

![core](doc/layout-core.png)

The labelled nets of each leaf are given below. Ports are labelled on metal in each leaf's top cell, and the nodes that benches probe carry labels too.

| Leaf   | Ports                                   | Probed nodes |
|--------|-----------------------------------------|--------------|
| `trsw` | `ant lna_in rx_on rx_off vss`           |              |
| `lna1` | `g s1 d1 vb1 vdd vss`                   | `x1`, `g1`   |
| `bias` | `iref en vb1 vb2 vdd vss`               | `r1`, `r3`   |

The dummies of `bias` are listed in `blocks/bias.spice` under each array's name with the suffix `dum`, with gate, drain and source on one supply. The kit's KLayout LVS keeps such a device, so the schematic must list it.

`signoff/core.toml` runs DRC, LVS and extraction of the three leaves, with rows on each leaf alone at the four corners of the specification, and plants the layout fault, Cex drawn at half its area, which LVS must catch. Each leaf testbench takes its coils, bias and neighbours from the netlists that the top level uses. `bench/trsw_loss.sp` runs the top level's `rfin` (ESD pair, pad wire load and `trsw`) between 50 ohm ends with the decoder's receive levels. `bench/lna1_zin.sp` runs the top level's `stage1` (Lg, `lna1`, Ls, Ld1, `divider` and wire loads) with `stage2` and the mixer load behind it, biased by the `bias` block from the 20 uA bench reference, and reads both parts of Zin at `lna_in` from a 50 ohm port. M1 draws 3.60 mA there at `tt`, as in the whole front end. The two windows were chosen so that Lg 20 % high or low, Cex at half area or the bias switched off leaves one of them at every corner, which was run once in a scratch copy. `bench/bias_iout.sp` feeds the bias from the bench reference.

The figures below come from `signoff run signoff/core.toml` in `.ci/run` on a clean clone of commit b6a1ea8 on 2026-12-24, on the extracted leaves, with the verdict SIGNOFF PASS. The same benches run at the seven crossings of `signoff/crossings.toml` in the same run, where Zin lies between 32.3 and 39.6 ohm and -2.1 and +17.2 ohm (`runs/crossings.md`). `make drc` and `make lvs` in the same run found every leaf and the core clean and matched.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|-----|-------|----|---------|--------|---------|
| Switch with the ESD pair, insertion loss, 2.44 GHz | at most 1.0 dB | 0.41 dB | 0.46 dB | 0.54 dB | 0.34 dB |
| Stage 1, Re(Zin) at `lna_in`, 2.44 GHz | 28 to 48 ohm | 35.0 ohm | 36.8 ohm | 35.0 ohm | 36.2 ohm |
| Stage 1, Im(Zin) at `lna_in`, 2.44 GHz | -8 to +25 ohm | +9.6 ohm | +16.5 ohm | +15.6 ohm | -0.4 ohm |
| Bias output vb1 from the 20 uA bench reference | 0.45 to 0.85 V | 0.594 V | 0.676 V | 0.622 V | 0.574 V |
| Cex at half area (planted fault) | fails LVS | caught | | | |

## 7 Decoder

`rtl/trx_ctrl.sv` sets `rx_on = en & !tx` and `rx_off = !rx_on`. The testbench in `bench/logic/` compares it in Icarus with a reference model over every start and end pair of `en` and `tx`, reached by changing either input first, and checks both outputs after each change (96 checks). The reset test holds `en` low with `tx` at x and then z, and counts x or z on either output. `flow/run.sh` takes the same RTL through the stock OpenROAD flow on ihp-sg13g2 in `build/flow/`, with a 10 ns virtual clock, 2 ns input and output budgets, a 5 % early and late derate on cells and nets, and the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries. A step after the flow's final report writes the worst setup and hold slack at each corner on the extracted parasitics.

The figures below come from `signoff sim signoff/mulvira.toml logic` and `signoff sim signoff/mulvira.toml flow`. The planted fault, a decoder that ignores `tx`, gives 48 failures.

| Row | Limit | Figure |
|-----|-------|--------|
| Testbench failures | 0 | 0 of 96 checks |
| Unknown outputs with `en` low | 0 | 0 |
| Routing violations | 0 | 0 |
| Worst slack, slow corner | at least 0 ns | 0.384 ns (hold) |
| Worst slack, fast corner | at least 0 ns | 0.219 ns (hold) |
