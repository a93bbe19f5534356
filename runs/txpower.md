# Transmit level at the antenna pin

In transmit mode the series switch is off, the shunt switch holds the LNA input down and the bias is disabled, so the antenna pin carries the transmitter's carrier across the off front end. The bench `bench/txpower.sp` drives `ant` from a 50 ohm source at 2.44 GHz with en and tx high through the kit inverters. The available power steps from -10 to +20 dBm in 2 dB steps of 24 carrier periods each, and `mulvira/txpower.py` fits the fundamental of `v(ant)` by least squares over the last 8 periods of each step, with DC and four harmonics in the fit.

## 1 Results

The figures below come from `make txpower` (`python3 -m mulvira.txpower run tt ss_hot`), run on 2026-12-23 on the schematic front end through `mulvira/frontend.py`, with the decoder mapped to kit cells. The 1 dB point is taken against the pin's gain at -10 dBm extrapolated linearly and interpolated between steps. The M1 gate peak is the largest magnitude of `v(xdut.xlna1.g1)` over the fitted window. Each corner took about 8 minutes of transient on one thread, which keeps the bench out of sign-off.

| Figure                | Meaning                                  | tt       | ss_hot   |
|-----------------------|------------------------------------------|----------|----------|
| `p1db_pin_dbm`        | pin 1 dB compression, available power    | 5.57 dBm | 5.22 dBm |
| `m1_gate_peak_v`      | M1 gate peak at +20 dBm                  | 0.639 V  | 0.591 V  |
| `m1_gate_peak_0dbm_v` | M1 gate peak at 0 dBm                    | 0.018 V  | 0.021 V  |
| `pin_gain_db`         | pin over EMF at -10 dBm                  | -0.11 dB | -0.13 dB |
| `drift_db`            | largest change from the 8 periods before | 0.007 dB | 0.005 dB |

## 2 Pin level by step at tt

The pin compresses where the ESD pair and the off switch's junctions begin to conduct, near 0.9 V of pin amplitude. The steps at tt on the schematic are given below.

| Available | Pin amplitude | Pin over EMF | Drift | M1 gate peak |
|-----------|---------------|--------------|-------|--------------|
| -10 dBm | 0.197 V | -0.11 dB | -0.000 dB | 0.006 V |
| -8 dBm | 0.249 V | -0.11 dB | +0.003 dB | 0.007 V |
| -6 dBm | 0.313 V | -0.11 dB | +0.003 dB | 0.009 V |
| -4 dBm | 0.394 V | -0.12 dB | -0.000 dB | 0.011 V |
| -2 dBm | 0.495 V | -0.13 dB | -0.000 dB | 0.014 V |
| +0 dBm | 0.619 V | -0.18 dB | -0.000 dB | 0.018 V |
| +2 dBm | 0.766 V | -0.34 dB | -0.000 dB | 0.030 V |
| +4 dBm | 0.927 V | -0.67 dB | -0.001 dB | 0.067 V |
| +6 dBm | 1.095 V | -1.23 dB | +0.001 dB | 0.116 V |
| +8 dBm | 1.274 V | -1.92 dB | +0.003 dB | 0.167 V |
| +10 dBm | 1.476 V | -2.64 dB | +0.005 dB | 0.228 V |
| +12 dBm | 1.706 V | -3.38 dB | +0.007 dB | 0.312 V |
| +14 dBm | 1.887 V | -4.51 dB | +0.002 dB | 0.380 V |
| +16 dBm | 2.040 V | -5.83 dB | +0.001 dB | 0.445 V |
| +18 dBm | 2.193 V | -7.20 dB | -0.000 dB | 0.523 V |
| +20 dBm | 2.362 V | -8.56 dB | -0.001 dB | 0.639 V |

## 3 Measuring code

`tests/test_txpower.py` checks the fit and the figures on synthetic records of known compression and gate peak, and runs the bench's own control section through ngspice on the stand-in of `tests/cases/txpower/clamp.cir`, a 50 ohm divider with a cubic clamp current. Its 1 dB point and gate peaks are solved point by point in the test and must agree within 0.1 dB and 1 %. A missing, empty, cut or garbled record and an unreadable schedule fail with a message.
