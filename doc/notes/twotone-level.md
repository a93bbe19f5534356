# Two-tone level of the transistor IIP3

## 1 Design

The `iip3` bench reads the transistor IIP3 from two-tone transients of the whole front end at 2.440 and 2.445 GHz. Each tone level is one ngspice process of `bench/iip3.sp`, whose `tone_dbm` parameter `mulvira/iip3.py` sets per process. Every run starts from the operating point, keeps 100 ns of settling and one 200 ns beat period on a 6.25 ps grid under trapezoidal steps, and saves `v(rfout)` alone. The tone and IM3 amplitudes come from a least-squares fit at their own frequencies.

The first pair of levels is run side by side, and the pair steps down by 5 dB until the IM3 slope between its two levels settles. The intercept is read at the lower level of the first settled pair. A level already run is reused. The rule is given in the table below.

| Item | Value |
|---|---|
| First pair | -40 and -45 dBm a tone |
| Later pairs | -45 and -50 dBm, then -50 and -55 dBm |
| Settled IM3 slope | 3 +/- 0.2 |
| Intercept read at | lower level of the settled pair |
| No settled pair in three | bench fails and prints the slopes seen |

A record also fails when it is truncated, garbled, coarser than 6.25 ps or shorter than one beat period, and when more than 1 % of its solver steps were rejected, since a trapezoidal record that rings rejects many of them. The bench prints `iip3_dbm`, `im3_slope` and `level_dbm` of the settled pair, with `fund_slope`, `gain_db`, the model's `model_iip3_dbm` and `error_db` (model less transistors). The own row `iip3_transistor` and the agreement row `model_iip3` take the settled intercept.

## 2 Reading at -30 dBm

The earlier bench ran -30 and -35 dBm in one process and read the intercept at -30 dBm. At `tt` its IM3 slope was 2.52 from -35 to -30 dBm and 4.29 from -30 to -25 dBm, because the third- and fifth-order terms partly cancel there. The intercept read -4.46, -3.26, -6.57 and -9.11 dBm at -35, -30, -25 and -20 dBm, and the rows used -3.26 dBm, the highest of them. Nothing checked the slope.

## 3 Known answers and numerical floor

Two behavioural cubics are run through the bench's own source, solver settings, record and fit at every level that the stepping can use (`tests/test_twotone.py`). The first (`tests/cases/twotone/cubic.cir`) has no memory and an intercept of -10 dBm. The second (`tests/cases/twotone/tuned_cubic.cir`) places the cubic between two tanks with a Q of 10 at 2.44 GHz, as Ld1 and Ld2 have, so that the step and the method act on it as on the front end, and its exact answer comes from the tanks' phasors. Each must read its intercept within 0.05 dB. The figures below are from the bench's settings on 2026-12-23.

| Tone level | Memoryless IM3 read | Exact | Intercept read | Tuned IM3 read | Exact | Tuned intercept less exact |
|---|---|---|---|---|---|---|
| -40 dBm | -90.008 dBV | -90.000 dBV | -10.013 dBm | -90.107 dBV | -90.015 dBV | +0.038 dB |
| -45 dBm | -105.007 dBV | -105.000 dBV | -10.004 dBm | -105.107 dBV | -105.015 dBV | +0.038 dB |
| -50 dBm | -120.005 dBV | -120.000 dBV | -10.003 dBm | -120.107 dBV | -120.015 dBV | +0.038 dB |
| -55 dBm | -135.002 dBV | -135.000 dBV | -10.003 dBm | -135.107 dBV | -135.015 dBV | +0.038 dB |

The IM3 slope between adjacent levels was 3.000 +/- 0.001 for both cubics. The cubics read equally well under the earlier `reltol=1e-4`, so they do not show the floor of the front end. On the extracted core at `tt`, single runs at -55 dBm a tone gave the larger IM3 product below for each solver setting (gear at 5 ps). A run with one tone alone under `reltol=1e-4` read -152.6 dBV at the IM3 frequencies, so the error appears only with two tones.

| Solver setting | IM3 at -55 dBm | Solver points in the record |
|---|---|---|
| reltol=1e-4 | -130.04 dBV | 40001 |
| reltol=1e-5 | -110.63 dBV | 41624 (4151 steps rejected) |
| reltol=1e-5, trtol=70 | -139.00 dBV | 40001 |
| reltol=1e-6, trtol=700 | -140.53 dBV | 40001 |
| reltol=1e-7, trtol=7000 | -140.59 dBV | 40001 |

The bench therefore uses `reltol=1e-6` with `trtol=700`, which tightens the Newton tolerance and keeps the truncation tolerance of `reltol=1e-4`. Tightening `reltol` alone cut the steps short inside the record. A test holds these settings, because the cubics cannot. Under the present trapezoidal steps of 6.25 ps the front end read -140.52 dBV at -55 dBm, so the floor stays below every IM3 that the stepping reads.

## 4 Cost of the record

Each level costs about 2.95 Newton iterations a solver point, and a point costs the same under gear and trapezoidal steps, so the cost follows the number of points. The settling, the step and the solver options were each tried on the extracted core at `tt` with the runs kept in `build/citime/explore/`, and only the step made the record cheaper.

### 4.1 Settling

The tones move M1's gate through Rb1 and Cdc. The slow part of that node, taken as the difference of the record and itself one beat period later, decays with about 56 ns at `tt`. Long records at the bench's settings were read over windows of 200 ns from several start times, with the figures below.

| Window from | IIP3 at -40 dBm | IIP3 at -45 dBm | IM3 at -55 dBm |
|---|---|---|---|
| 60 ns | -4.485 dBm | -4.585 dBm | -137.70 dBV |
| 70 ns | -4.477 dBm | -4.518 dBm | -138.84 dBV |
| 80 ns | -4.474 dBm | -4.493 dBm | -139.87 dBV |
| 90 ns | -4.473 dBm | -4.491 dBm | -140.48 dBV |
| 100 ns | -4.474 dBm | -4.494 dBm | -140.52 dBV |

At -55 dBm, the lowest level that the stepping can use, a window from 80 ns reads IM3 0.65 dB off the one from 100 ns, so the settling stays at 100 ns. Under the earlier gear steps a window from 100 ns read IIP3 at -45 dBm within 0.005 dB of one from 300 ns.

### 4.2 Step and method

At the steps that the record can afford, gear's second order damps the tanks and detunes them, while trapezoidal steps detune them less and do not damp them. The table below gives the tuned cubic's intercept at -45 dBm less its exact answer, and the front end's IIP3 at -45 dBm with a window from 100 ns, for each step tried.

| Method and step | Tuned cubic less exact | Front end IIP3 | Front end solver points, 300 ns |
|---|---|---|---|
| gear, 2.5 ps | +0.008 dB | not run | |
| trap, 5 ps | +0.024 dB | -4.487 dBm | 60054 |
| gear, 5 ps (earlier bench) | +0.045 dB | -4.506 dBm | 60069 |
| trap, 6.25 ps (bench) | +0.038 dB | -4.494 dBm | 48050 |
| trap, 8 ps | +0.064 dB | not run | |
| trap, 10 ps | +0.102 dB | -4.526 dBm | 30041 |
| trap, 12.5 ps | +0.165 dB | -4.553 dBm | 24038 |
| trap, 15 ps | not run | failed to start (timestep too small) | |
| trap, 20 ps | IM3 21 dB high | IM3 -74.9 dBV, 3079 steps rejected | 19350 |
| gear, 10 ps | +0.280 dB, IM3 30 dB high at -55 dBm | not run | |

Of the steps tried, trapezoidal steps of 6.25 ps are the largest that keep the tuned cubic within 0.05 dB. On the tuned cubic most of the error at 10 ps comes from where Newton stops rather than from the integration, because `reltol=1e-8` with `trtol=70000`, `vntol=1e-10` and `abstol=1e-16` read it within 0.002 dB at 10 ps. Such tolerances were not tried on the front end. At `ff_cold` on the same netlist, the IIP3 at -45 dBm read -3.825 dBm under gear at 5 ps, -3.714 dBm under trap at 5 ps and -3.738 dBm under trap at 6.25 ps, so the new figure lies within 0.024 dB of the finer trapezoidal run.

Run side by side at `tt` and -45 dBm, gear at 5 ps took 557 s and 176,720 iterations, and trap at 6.25 ps 436 s and 141,926 iterations, about a fifth less.

### 4.3 Solver options

`reltol=1e-5` with `trtol=70` under trap at 10 ps cut the iterations at -55 dBm by 3 % (84,275 against 87,266) and read IM3 there 0.55 dB off (-139.97 against -140.52 dBV), so the options stay. The record from the operating point and `linearize` onto the grid were kept, and `v(ant)`, which the fit does not use, is no longer saved.

### 4.4 Function bench

The `function` bench (480 ns under gear at 10 ps) was not changed. At `tt` trap at 12.5 ps took 304 s against 394 s but read `rx_gain_db` 0.27 dB higher (25.193 against 24.920 dB), and a transmit window ending before 480 ns read `tx_iso_db` 0.8 to 1.7 dB higher, because the LNA input still drifts after the transmit edge. Both exceed the 0.05 dB that the bench's figures may move. The runs are in `build/citime/explore/func/`.

## 5 Figures

The `iip3` bench was run by `signoff sim signoff/mulvira.toml iip3 --corner CORNER --samples 0` on 2026-12-23, with the core (trsw, lna1 and bias) extracted from its layout and divider, lna2 and the decoder from their schematics. Every run settled at the first pair. The figures are given in the table below, with the run folders under `build/citime/`.

| Figure | tt, gear at 5 ps | tt, trap at 6.25 ps | ff_cold, trap at 6.25 ps |
|---|---|---|---|
| `iip3_dbm` | -4.506 dBm | -4.494 dBm | -3.738 dBm |
| `im3_slope` (-40 to -45 dBm) | 2.991 | 2.991 | 2.999 |
| `level_dbm` | -45 dBm | -45 dBm | -45 dBm |
| `gain_db` | 25.203 dB | 25.224 dB | 23.641 dB |
| `model_iip3_dbm` | -3.492 dBm | -3.492 dBm | -3.874 dBm |
| `error_db` | +1.014 dB | +1.002 dB | -0.137 dB |
| Wall time of the bench | 8 min 53 s | 6 min 46 s | 7 min 43 s |
| Wall time of each level | 520 and 528 s | 396 and 402 s | |
| Run folder | `base_iip3_tt` | `after_iip3_tt` | `after_iip3_ff_cold` |

The run under gear at 5 ps shared the machine with other sign-off runs, so its wall time overstates the gain, and the side-by-side runs of section 4.2 give the fairer measure. The levels of the run at `tt` under trap at 6.25 ps are listed below.

| Tone level | Fundamental at rfout | IM3 at rfout | Intercept |
|---|---|---|---|
| -40 dBm | -24.779 dBV | -95.832 dBV | -4.474 dBm |
| -45 dBm | -29.776 dBV | -110.788 dBV | -4.494 dBm |

Separate runs at -50 and -55 dBm under gear at 5 ps (outside sign-off) read IM3 of -125.730 and -140.527 dBV, intercepts of -4.535 and -4.636 dBm, and slopes of 2.989 from -45 to -50 dBm and 2.960 from -50 to -55 dBm. Under `reltol=1e-4` the same four levels read intercepts of -4.486, -4.919, -4.457 and -9.879 dBm, with slopes of 2.826, 3.184 and 0.831, because the floor had already moved the IM3 at -45 dBm by 0.83 dB.

The other corners and the crossings were not run with the present settings outside the sign-off runs of CI.
