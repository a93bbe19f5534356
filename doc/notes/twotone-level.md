# Two-tone level of the transistor IIP3

## 1 Design

The `iip3` bench reads the transistor IIP3 from two-tone transients of the whole front end at 2.440 and 2.445 GHz. Each tone level is one ngspice process of `bench/iip3.sp`, whose `tone_dbm` parameter `mulvira/iip3.py` sets per process. Every run keeps 100 ns of settling and one 200 ns beat period on a 5 ps grid, and the tone and IM3 amplitudes come from a least-squares fit at their own frequencies.

The first pair of levels is run side by side, and the pair steps down by 5 dB until the IM3 slope between its two levels settles. The intercept is read at the lower level of the first settled pair. A level already run is reused. The rule is given in the table below.

| Item | Value |
|---|---|
| First pair | -40 and -45 dBm a tone |
| Later pairs | -45 and -50 dBm, then -50 and -55 dBm |
| Settled IM3 slope | 3 +/- 0.2 |
| Intercept read at | lower level of the settled pair |
| No settled pair in three | bench fails and prints the slopes seen |

The bench prints `iip3_dbm`, `im3_slope` and `level_dbm` of the settled pair, with `fund_slope`, `gain_db`, the model's `model_iip3_dbm` and `error_db` (model less transistors). The own row `iip3_transistor` and the agreement row `model_iip3` take the settled intercept.

## 2 Reading at -30 dBm

The earlier bench ran -30 and -35 dBm in one process and read the intercept at -30 dBm. At `tt` its IM3 slope was 2.52 from -35 to -30 dBm and 4.29 from -30 to -25 dBm, because the third- and fifth-order terms partly cancel there. The intercept read -4.46, -3.26, -6.57 and -9.11 dBm at -35, -30, -25 and -20 dBm, and the rows used -3.26 dBm, the highest of them. Nothing checked the slope.

## 3 Numerical floor

A behavioural cubic (`tests/cases/twotone/cubic.cir`, intercept -10 dBm) is run through the bench's own source, solver settings and record at every level that the stepping can use. The figures below are from `tests/test_twotone.py::test_cubic_intercept_through_ngspice`.

| Tone level | IM3 read | IM3 of the cubic | IM3 slope to the level above | Intercept |
|---|---|---|---|---|
| -40 dBm | -90.005 dBV | -90.000 dBV | | -10.013 dBm |
| -45 dBm | -105.004 dBV | -105.000 dBV | 3.000 | -10.005 dBm |
| -50 dBm | -120.002 dBV | -120.000 dBV | 3.000 | -10.003 dBm |
| -55 dBm | -135.008 dBV | -135.000 dBV | 3.001 | -9.999 dBm |

The cubic reads equally well under the earlier `reltol=1e-4`, so it does not show the floor of the front end. On the extracted core at `tt`, single runs at -55 dBm a tone gave the larger IM3 product below for each solver setting. A run with one tone alone under `reltol=1e-4` read -152.6 dBV at the IM3 frequencies, so the error appears only with two tones.

| Solver setting | IM3 at -55 dBm | Solver points in the record |
|---|---|---|
| reltol=1e-4 | -130.04 dBV | 40001 |
| reltol=1e-5 | -110.63 dBV | 41624 (4151 steps rejected) |
| reltol=1e-5, trtol=70 | -139.00 dBV | 40001 |
| reltol=1e-6, trtol=700 | -140.53 dBV | 40001 |
| reltol=1e-7, trtol=7000 | -140.59 dBV | 40001 |

The bench therefore uses `reltol=1e-6` with `trtol=700`, which tightens the Newton tolerance and keeps the truncation tolerance of `reltol=1e-4`. Tightening `reltol` alone cut the 5 ps steps short inside the record. Each level costs about a quarter more Newton iterations (168,000 against 127,000 at -55 dBm). A test holds these settings, because the cubic cannot.

## 4 Figures at tt

The `iip3` bench was run once by `signoff sim signoff/mulvira.toml iip3 --corner tt --samples 0 --out build/sim/iip3_tt`, with the core (trsw, lna1 and bias) extracted from its layout and divider, lna2 and the decoder from their schematics. It settled at the first pair and took 240 s of wall time with the model's runs beside it. Its levels are listed below.

| Tone level | Fundamental at rfout | IM3 at rfout | Intercept |
|---|---|---|---|
| -40 dBm | -24.800 dBV | -95.829 dBV | -4.486 dBm |
| -45 dBm | -29.797 dBV | -110.785 dBV | -4.506 dBm |

The figures of that run are given in the next table.

| Figure | Value |
|---|---|
| `iip3_dbm` | -4.506 dBm |
| `im3_slope` (-40 to -45 dBm) | 2.991 |
| `level_dbm` | -45 dBm |
| `model_iip3_dbm` | -3.870 dBm |
| `error_db` | +0.637 dB |

That run's model was the earlier in-situ model of the whole chain. With the model from block testbenches, the same bench run again at `tt` (`signoff sim signoff/mulvira.toml iip3 --corner tt --samples 0`, 2026-12-23, 3 min 59 s) read the same transistor figures and a model IIP3 of -3.492 dBm, an `error_db` of +1.014 dB.

Separate runs at -50 and -55 dBm under the same settings and netlists (outside sign-off) read IM3 of -125.730 and -140.527 dBV, intercepts of -4.535 and -4.636 dBm, and slopes of 2.989 from -45 to -50 dBm and 2.960 from -50 to -55 dBm. Under `reltol=1e-4` the same four levels read intercepts of -4.486, -4.919, -4.457 and -9.879 dBm, with slopes of 2.826, 3.184 and 0.831, because the floor had already moved the IM3 at -45 dBm by 0.83 dB.

No other corner and none of the crossings were run with the stepping outside the sign-off runs of `.ci/run`.
