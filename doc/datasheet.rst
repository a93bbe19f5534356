=====================================================
Mulvira 2.4 GHz receive front end, IHP SG13G2
=====================================================

1 Description
=============

Mulvira is the receive front end of a 2.4 GHz wireless microcontroller on IHP SG13G2. The antenna pin is shared with the transmitter through a series-shunt NMOS switch. In receive mode the switch feeds an inductively degenerated cascode whose added gate-source capacitor Cex sets a simultaneous noise and input match at 2.44 GHz. Its tank Ld1 drives a cap_cmim divider into a common-source second stage M3 with source degeneration Ls2, whose tank Ld2 drives the input transistor of the mixer. The bias block copies a 20 uA reference through a long-L pre-mirror into one reference for each stage, and each reference is held at its output device's operating point by a small loop. A two-gate decoder of ``en`` and ``tx`` drives the switches and the bias enable. Every signal-path transistor is the kit's RF MOS (``sg13_lv_nmos``, ``rfmode=1``), built from repeated instances of two 5 um fingers.

The divider, M3 and Ls2 are sized from the error budget's third split, with the divider ratio set in a loop with the block testbenches (sections 5 and 9). The coils are lumped elements with a Q of 10 at 2.44 GHz and sit outside the drawn core. There is no trim, so every figure in this datasheet is untrimmed. The low-gain receive mode and the supply decoupling are not built yet (section 17).

Each figure is marked with its source:

- *extracted* figures come from transistor-level ngspice with the core (``trsw``, ``lna1``, ``bias``) extracted from its layout with capacitance, and with ``divider``, ``lna2``, the decoder and the bench fixtures from their schematics.
- *schematic* figures come from transistor-level ngspice with every block from its schematic.
- *model* figures come from the block model of ``mulvira/model.py``, a prediction from three block testbenches, each block alone between passive equivalents of its neighbours, on the extracted core at the same corner (section 10).

Unless a figure names another run, it comes from ``signoff run signoff/mulvira.toml`` in the clean-clone ``.ci/run`` of commit b6a1ea8 on 2026-12-24, called *the sign-off run* below. A figure from a record that was not made again names the commit it was made at.

2 Block diagram
===============

The signal path and the control are shown below.

.. code-block:: text

               ESD pair       Lg             Ld1 (vdd)                        Ld2 (vdd)
                  |  +------+      +-------+   |   +---------+    +-------+    |
    ant ----------+--| trsw |------| lna1  |-d1+---| divider |-g3-| lna2  |----+---- rfout --> mixer
                     | Mser |lna_in| M1 M2 |       | Cd      |    | M3 Ct |
                     | Msh  |      | Cex   |       | Cc/Cp   |    |       |
                     +------+      +-------+       | Rb2     |    +-------+
                      ^    ^        |    ^ vb1     +---------+      |
                  rx_on    rx_off   Ls   |              ^ vb2       Ls2
     en, tx --> trx_ctrl --+-----------> bias ----------+  <-- iref (20 uA into the pin)

3 Ports
=======

The top-level subcircuit ``mulvira`` in ``blocks/mulvira.spice`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Direction
     - Level or load
   * - ``ant``
     - inout
     - 50 ohm antenna, shared with the transmitter, ESD pair to ``vdd`` and ``vss``, held at 0 V DC from outside, because the pin has no DC path on chip in receive
   * - ``rfout``
     - output
     - gate of the mixer's input transistor, DC at ``vdd`` through Ld2
   * - ``en``
     - input
     - CMOS, high enables the front end
   * - ``tx``
     - input
     - CMOS, high selects transmit mode
   * - ``iref``
     - input
     - 20 uA into the pin from a PMOS reference output, pin at least 300 mV below ``vdd``
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
   * - ``vss``
     - ground
     - substrate and return

A DC block in series with the antenna leaves the pin floating, and the front end then fails its gain, S11 and noise-figure rows at ``ss_cold``.

4 Operating modes
=================

The decoder sets ``rx_on = en & !tx`` and ``rx_off = !rx_on``. The modes are given below.

.. list-table::
   :header-rows: 1
   :widths: 8 8 14 22 22 26

   * - ``en``
     - ``tx``
     - Mode
     - Series switch Mser
     - Shunt switch Msh
     - Bias
   * - 0
     - x
     - off
     - off
     - on, LNA input held at ``vss``
     - off, every output known whatever ``tx`` is
   * - 1
     - 0
     - receive
     - on
     - off
     - on
   * - 1
     - 1
     - transmit
     - off
     - on, LNA input held at ``vss``
     - off

The supply current in each mode is given below (``signoff sim signoff/mulvira.toml modes``, extracted, 2026-12-23, recorded at commit 7609ef4). It was taken before the held references of section 6 and the sizing of section 5, and the ``modes`` bench, which no row uses, was not run again. In the sign-off run the receive current at ``tt`` is 7.03 mA (section 7). The mixer load and the 20 uA reference have their own supplies and are not counted.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Mode
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - receive
     - 6.97 mA
     - 5.97 mA
     - 6.26 mA
     - 7.77 mA
   * - off
     - 118 nA
     - 0.7 nA
     - 356 nA
     - 24 nA
   * - transmit
     - 118 nA
     - 0.7 nA
     - 357 nA
     - 24 nA

After a rising ``en`` the receive gain reaches 90 % of its swing within 240 ns at the slowest corner (``ss_cold``, extracted). In transmit mode the antenna pin carries the transmitter's carrier across the off front end (section 14).

5 Blocks
========

The top level ``mulvira`` in ``blocks/mulvira.spice`` holds the decoder, the bias and three signal blocks, ``rfin`` (the ESD pair, the pad wire load and ``trsw``), ``stage1`` (Lg, ``lna1``, Ls, Ld1 and ``divider``) and ``stage2`` (``lna2``, Ls2 and Ld2). The block testbenches of the model use the same three subcircuits (section 10). The blocks and their main devices are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Block
     - Contents
     - Main sizes
   * - ``trsw``
     - series switch Mser and shunt switch Msh, each with a 10 kohm rppd gate resistor
     - Mser 16 x 10 um, Msh 3 x 10 um
   * - ``lna1``
     - input device M1, cascode M2, Cex, DC block Cdc, gate bias Rb1 (20 kohm), cascode gate held at ``vdd`` through 2 kohm and 1.35 pF
     - M1 16 x 10 um, M2 12 x 10 um, Cex 15.2 um square, Cdc 36.5 um square
   * - ``divider``
     - tank capacitor Cd, divider Cc and Cp to M3's gate, gate bias Rb2 of M3
     - Cd 32.8 um, Cc 15.32 um and Cp 19.23 um square
   * - ``lna2``
     - common-source M3 and the output tuning capacitor Ct
     - M3 12 x 10 um (24 fingers of 5 um), Ct 43 um square
   * - ``bias``
     - pre-mirror, knee and the two held references (section 6), enable and sleep pull-downs
     - 20 uA copied 11 times for M1 and 10 times for M3
   * - ``trx_ctrl``
     - ``rx_on = en & !tx`` and ``rx_off = !rx_on`` in kit cells
     - two cells
   * - coils
     - series L and R with a Q of 10 at 2.44 GHz
     - Lg 8.3 nH, Ls 0.57 nH, Ld1 2.1 nH, Ls2 0.984 nH, Ld2 1.5 nH

Every signal-path transistor of the table is a repeated ``rfmode=1`` instance of two 5 um fingers, so that the gate resistance of about 40 ohm an instance divides down.

The divider ratio Cc/(Cc+Cp+Cgs3) is 0.357. ``make sizing`` sets it in a loop. Each step runs the three block testbenches at the four corners and at ff, -40 C and 1.32 V with typical cap_cmim, reads the voltage gain from half the antenna EMF to M3's gate, and scales the ratio so that those gains sit in the third split's 11 to 16 dB window (section 9). Cd and the series capacitance that the divider shows to d1 are held, so the Ld1 tank does not move with the ratio. M3 takes M1's gm/ID at ``ss_hot`` at 2.8 mA, and Ls2 is the least coil that holds +7 dBm at M3's gate at ``ff_cold``. The hand equations of the gm/ID tables read the gain to M3's gate 3.2 to 5.6 dB above the block testbenches, because they load the Ld1 tank with its coil alone and leave out the RF model's gate network, so the ratio rests on the testbenches.

Both tanks are centred for the slow die, midway between its two cap_cmim extremes, because the fast corners keep several dB of spare gain. ``make sizing`` reads each tank's centre from an AC sweep of the impedance at d1 and at ``rfout`` in the block testbenches, and fails where one moves more than 15 MHz from the centre recorded in ``mulvira/sizing.py``. The centres and the gain to M3's gate at the loop's last step are given below (schematic, ``make sizing`` on 2026-12-24 with the netlists of commit 71193cb, design note *Error budget splits*, section 6).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff, -40 C, typical cap_cmim
   * - Ld1 centre
     - 2.420 GHz
     - 2.320 GHz
     - 2.315 GHz
     - 2.540 GHz
     - 2.420 GHz
   * - Ld2 centre
     - 2.405 GHz
     - 2.295 GHz
     - 2.295 GHz
     - 2.525 GHz
     - 2.400 GHz
   * - Half the antenna EMF to M3's gate
     - 14.14 dB
     - 13.11 dB
     - 12.35 dB
     - 12.91 dB
     - 14.66 dB

The same loop at the six other crossings of ``signoff/crossings.toml`` read 11.52 dB (``ss_hot_lowcap``) to 13.77 dB (``ff_cold_highcap``). Staggering the tanks or damping Ld2 was tried and traded the least in-band gain or the noise figure for the in-band tilt, so the tilt is carried in the budget's cascade line instead (design note *Gain lost to tank detuning at the slow corners*, last section).

6 Bias
======

The bias block takes the 20 uA at ``iref`` into a long-L NMOS pre-mirror (Mn0 and Mn1, 10 um by 2 um), which copies it 1:1 into the PMOS unit Mp0. Copies of Mp0, each 10 um by 0.5 um, feed 11 x 20 uA into M1's reference and 10 x 20 uA into M3's. A further 20 uA in Rk (rppd, 0.5 by 22 um) sets a knee about 0.33 V below ``vdd``. The PMOS units are short and wide so that they stay saturated with about 0.2 V across them at 85 C.

Each reference is held at its output device's operating point by a small loop. An NMOS pair compares the reference drain with the knee, and the current of its reference-side device is mirrored into a diode at the reference's gate, so a rising drain lifts the gate until the reference sinks the current of its PMOS copies. The loop gain only sets where the drain rests, because every reference ampere still flows through the PMOS copies and the reference devices. The references are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 26 22

   * - Reference
     - Devices
     - Current
     - Drain held at
     - Output device
   * - M1r under M2r
     - 2 x 5 um fingers each, M2r's gate at ``vdd``
     - 11 x 20 uA
     - M1r at M1's Vds, M2r's drain ``r1`` at the knee
     - M1, 32 fingers, ratio 16
   * - M3r
     - 2 x 5 um fingers
     - 10 x 20 uA
     - ``r3`` at the knee, near M3's drain at ``vdd``
     - M3, 24 fingers, ratio 12

M2r is saturated at every corner and crossing, with 93 mV or more over its saturation voltage at the locked corners and 42 mV at ``ff_hot_low``, and the PMOS copies keep 48 mV or more (``ss_hot``). A resistor knee was chosen over a PMOS gate-source drop, because that drop moved from 0.27 to 0.51 V between ``ff_hot_low`` and ``ss_cold`` and left the knee's window at both ends. M3's reference takes ten copies rather than eleven, so that M3's 24 fingers carry near the 2.8 mA that the sizing assumes. The operating points are given below (schematic, from the ``headroom`` bench's fixture, commit 71193cb).

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16

   * - Corner
     - M1
     - M3
     - Supply
   * - ``tt``
     - 3.60 mA
     - 2.83 mA
     - 7.00 mA
   * - ``ss_cold``
     - 3.21 mA
     - 2.49 mA
     - 6.21 mA
   * - ``ss_hot``
     - 3.32 mA
     - 2.63 mA
     - 6.48 mA
   * - ``ff_cold``
     - 3.91 mA
     - 3.03 mA
     - 7.56 mA
   * - ``ss_hot_wcs``
     - 3.37 mA
     - 2.70 mA
     - 6.61 mA
   * - ``ff_hot_low``
     - 3.67 mA
     - 2.94 mA
     - 7.18 mA
   * - ``ff_cold_bcs``
     - 3.86 mA
     - 2.95 mA
     - 7.42 mA

The capacitor on each reference drain (3.8 pF) sets the loop's dominant pole. The loop figures below come from the extracted ``bias`` leaf with eleven copies in each reference, before M3's took ten, with each output loaded by 20 kohm and 2 pF as Rb1 and Cdc load it in the chain, over the corners and crossings (design note *Mirror references off their devices' operating points*).

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 24 12

   * - Loop
     - DC gain
     - Unity gain
     - Least phase margin
     - At
   * - stage 1
     - 18 to 28 dB
     - 22 to 60 MHz
     - 60 degrees
     - ``ff_cold``
   * - stage 2
     - 15 to 22 dB
     - 25 to 63 MHz
     - 60 degrees
     - ``ff_cold``

Each output leaves the loop through Ro1 or Ro2 into a 10 by 10 um cap_cmim, kept small because it loads the loop's gate node. With ``rx_on`` low the pull-downs hold ``vb1`` and ``vb2`` at ``vss``. On the schematic the enable edge settles each reference's gate to 1 % within 9 to 60 ns, and the 20 kohm and 2 pF loads settle to 1 % 201 to 209 ns after the edge.

7 Electrical characteristics
============================

The table below holds every row of the specification. The limits apply at the four corners of the specification (``tt`` at 1.2 V and 27 C, ``ss_cold`` at 1.08 V and -40 C, ``ss_hot`` at 1.08 V and 85 C, ``ff_cold`` at 1.32 V and -40 C, each with its resistor and capacitor corners), unless a row names one corner. Typical is ``tt``, and worst is the worst over the corners that the row covers.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 10 12

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
     - Source
   * - Voltage gain, ``ant`` to mixer input, 2.40 to 2.48 GHz
     - at least 14 dB
     - 27.17 dB
     - 20.03 dB
     - ss_hot
     - extracted
   * - Noise figure at 2.44 GHz, switch included
     - at most 4.5 dB
     - 2.49 dB
     - 3.37 dB
     - ss_hot
     - extracted
   * - Noise figure at 2.44 GHz (stretch)
     - at most 3.0 dB at tt
     - 2.49 dB
     -
     - tt
     - extracted
   * - Input reflection S11, 2.40 to 2.48 GHz
     - at most -8 dB
     - -17.51 dB
     - -14.40 dB
     - ff_cold
     - extracted
   * - Transmit isolation, ``ant`` to LNA input, 2.44 GHz
     - at least 20 dB
     - 39.35 dB
     - 38.08 dB
     - ff_cold
     - extracted
   * - IIP3, tones at 2.440 and 2.445 GHz
     - at least -12 dBm
     - -6.50 dBm
     - -7.00 dBm
     - ss_cold
     - model
   * - IIP3 (stretch)
     - at least -8 dBm
     - -6.50 dBm
     - -7.00 dBm
     - ss_cold
     - model
   * - Mismatch, 40 samples meeting gain and S11
     - at least 95 %
     -
     - 40 of 40
     - ss_cold
     - extracted
   * - Supply current in receive mode
     - at most 8 mA at tt
     - 7.03 mA
     -
     - tt
     - extracted
   * - Least mu, 0.1 to 10 GHz, mixer load and 50 ohm probe at the output
     - at least 1
     - 1.0037
     - 1.0034
     - ss_cold
     - extracted
   * - M1 Vds less its saturation voltage
     - at least 0 mV
     - 340 mV
     - 189 mV
     - ss_cold
     - extracted
   * - Receive gain in transient after enable (typical)
     - at least 14 dB at tt
     - 27.39 dB
     -
     - tt
     - extracted
   * - Receive gain in transient after enable
     - at least 14 dB
     - 27.39 dB
     - 20.98 dB
     - ss_hot
     - extracted
   * - Model less transistors, band-centre gain
     - -0.5 to 0.5 dB
     - -0.001 dB
     - -0.001 dB
     - ff_cold
     - model and extracted
   * - Model less two-tone transistors, IIP3
     - -1.5 to 1.5 dB at tt
     - -0.63 dB
     -
     - tt
     - model and extracted
   * - Stage figures outside the error budget
     - none
     - 0
     - 0
     - every corner
     - model
   * - Decoder testbench failures
     - none
     - 0 of 96 checks
     -
     - RTL
     - Icarus
   * - Unknown decoder outputs with ``en`` low
     - none
     - 0
     -
     - RTL
     - Icarus
   * - Routing violations of the decoder
     - none
     - 0
     -
     - flow
     - OpenROAD
   * - Worst setup or hold slack, slow corner, 5 % derate
     - at least 0 ns
     - 0.384 ns
     -
     - flow
     - OpenROAD
   * - Worst setup or hold slack, fast corner, 5 % derate
     - at least 0 ns
     - 0.219 ns
     -
     - flow
     - OpenROAD

The values at each corner are given below, in the row's unit.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Gain, least in band (dB)
     - 27.17
     - 21.79
     - 20.03
     - 23.85
   * - Noise figure (dB)
     - 2.489
     - 2.179
     - 3.367
     - 1.953
   * - S11, worst in band (dB)
     - -17.51
     - -17.68
     - -18.06
     - -14.40
   * - Isolation (dB)
     - 39.35
     - 40.22
     - 39.72
     - 38.08
   * - IIP3, model (dBm)
     - -6.50
     - -7.00
     - -5.01
     - -6.55
   * - Least mu
     - 1.0037
     - 1.0034
     - 1.0035
     - 1.0040
   * - M1 saturation margin (mV)
     - 340
     - 189
     - 205
     - 473
   * - Receive gain in transient (dB)
     - 27.39
     - 22.64
     - 20.98
     - 26.78
   * - Model less transistors, gain (dB)
     - -0.0010
     - -0.0009
     - -0.0008
     - -0.0011
   * - Stage figures outside the error budget
     - 0
     - 0
     - 0
     - 0

Every row of the specification is met at every corner, and the error budget's row counts no figure outside the third split (section 9). The own rows of section 8 are met as well. The sign-off run nevertheless ended in SIGNOFF FAIL, because the planted divider fault was not counted as caught. The model's level checks were then made a figure of their own, judged by the row ``model_levels``, and the faults check run again on a clean clone of commit fbe9c69 caught all three faults (section 13).

The supply current moves with ``vdd`` at ``tt`` as given below. It was taken on 2026-12-23 from the operating point of the ``headroom`` bench at 1.08, 1.2 and 1.32 V (extracted, record *Supply current against vdd at tt*, made before commit 59d24db), before the held references of section 6 and the sizing of section 5, and it was not taken again. The mixer load and the 20 uA reference are not counted.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - ``vdd``
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Supply current
     - 6.48 mA
     - 6.97 mA
     - 7.47 mA

8 Own rows
==========

The project holds the rows below beside the specification's, in the same sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 10 10

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
     - Source
   * - Two-tone IIP3 of the transistors, at the settled level
     - at least -12 dBm
     - -5.86 dBm
     - -7.06 dBm
     - ss_cold
     - extracted
   * - Model less two-tone transistors, IIP3, every corner
     - -1 to 1 dB
     - -0.63 dB
     - -0.63 dB
     - tt
     - model and extracted
   * - Noise figure at 50 ohm less NFmin (source pull)
     - at most 0.2 dB, tt and ss_hot
     - 0.171 dB
     - 0.171 dB
     - tt
     - extracted
   * - Gain and S11, 40 samples at ss_hot
     - at least 95 %
     -
     - 40 of 40
     - ss_hot
     - extracted
   * - Noise figure, 40 samples at ss_hot
     - at least 95 %
     -
     - 40 of 40
     - ss_hot
     - extracted
   * - Supply current, 40 samples at tt
     - at least 95 %
     - 40 of 40
     -
     - tt
     - extracted
   * - ``iref`` pin below ``vdd``
     - at least 300 mV
     - 837 mV
     - 660 mV
     - ss_cold
     - extracted
   * - Turn-on, enable edge to 90 % of the receive swing
     - at most 280 ns
     - 193 ns
     - 240 ns
     - ss_cold
     - extracted
   * - Transmit isolation, ``ant`` to M1's gate, 2.44 GHz, small signal
     - at least 20 dB
     - 23.45 dB
     - 22.69 dB
     - ss_hot
     - extracted

The two-tone figures and the model's error against them at each corner are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Two-tone IIP3 of the transistors (dBm)
     - -5.86
     - -7.06
     - -4.87
     - -6.14
   * - Model IIP3 (dBm)
     - -6.50
     - -7.00
     - -5.01
     - -6.55
   * - Model less transistors (dB)
     - -0.63
     - +0.06
     - -0.13
     - -0.41
   * - IM3 slope, -40 to -45 dBm
     - 2.962
     - 2.985
     - 2.989
     - 2.987

The two-tone bench runs -40 and -45 dBm a tone side by side on trapezoidal steps of 6.25 ps and steps the pair down until the IM3 slope between them lies within 3 +/- 0.2, reading the intercept at the lower level (design note *Two-tone level of the transistor IIP3*, section 1). Every corner settled at the first pair, with slopes from 2.962 to 2.989, so the intercept is read at -45 dBm. The model reads the intercept below the transistors at three corners, by at most 0.63 dB at ``tt``.

9 Error budget
==============

The error budget in ``mulvira/budget.py`` splits the voltage gain, the added noise factor and the IIP3 across the parts of the chain. The design is sized from its third split, which was written on 2026-12-24 before the sizing that followed it, and the ``budget`` row counts the block figures outside that split at every locked corner. The third split judges the switch on its available gain, gives the low-gain devices' off-state loading a line of its own, splits the voltage gain at M3's gate and carries the droop to 2.48 GHz in its cascade line. Its shares are given below. The corner in each heading is where the share is expected to bind, and every share must hold at every locked corner. Noise factors and intercepts are referred to the antenna.

.. list-table::
   :header-rows: 1
   :widths: 28 28 22 22

   * - Part
     - Gain (``ss_hot``)
     - Added noise factor (``ss_hot``)
     - IIP3 at the antenna (``ff_cold``)
   * - Switch and ESD pair
     - available gain at least -0.8 dB
     - at most 0.20
     - at least +20 dBm
   * - Low-gain devices, off
     - at most 0.2 dB of loss
     - at most 0.10
     - no share
   * - Antenna to M3's gate
     - 11 to 16 dB (voltage)
     - at most 0.90
     - at least -2 dBm
   * - M3's gate to the mixer
     - at least 8.5 dB (voltage)
     - at most 0.35
     - at least -9 dBm
   * - Cascade at 2.44 GHz
     - at least 16.7 dB
     - at most 1.55 (NF 4.1 dB)
     - at least -11 dBm

The voltage gain from half the antenna EMF to M3's gate contains the switch, the match and stage 1. Below 11 dB at ``ss_hot`` the channel noise of M3 referred back breaks the noise share, and above 16 dB stage 2's intercept, near +7 dBm at M3's gate, breaks the intercept share. The cascade line holds the 2.2 dB droop from 2.44 to 2.48 GHz at ``ss_hot`` and 0.5 dB of margin over the 14 dB gain row. The lower gain edges less the 0.2 dB of the low-gain devices add to 19.3 dB, the noise shares to 1.55 and the intercepts to -9.8 dBm, so the shares at their edges meet the cascade line. The low-gain devices are not built, so their line has no figure yet, and the ``model`` bench prints it as not judged.

The figures of the sign-off run's ``model`` bench against the third split are given below (model, block testbenches on the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 30 18 10 10 10 10

   * - Figure
     - Share
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Switch, available gain (dB)
     - at least -0.8
     - -0.36
     - -0.41
     - -0.49
     - -0.29
   * - Switch, added noise factor
     - at most 0.20
     - 0.092
     - 0.081
     - 0.150
     - 0.057
   * - Switch, IIP3 (dBm)
     - at least +20
     - +31.9
     - +29.1
     - +28.6
     - +34.3
   * - Antenna to M3's gate, gain (dB)
     - 11 to 16
     - 14.66
     - 13.62
     - 12.78
     - 13.12
   * - Stage 1, added noise factor
     - at most 0.90
     - 0.600
     - 0.482
     - 0.818
     - 0.424
   * - Stage 1, IIP3 (dBm)
     - at least -2
     - -0.80
     - +0.51
     - +0.18
     - +1.45
   * - M3's gate to the mixer, gain (dB)
     - at least 8.5
     - 13.09
     - 10.29
     - 9.35
     - 12.93
   * - Stage 2, added noise factor
     - at most 0.35
     - 0.082
     - 0.090
     - 0.203
     - 0.087
   * - Stage 2, IIP3 (dBm)
     - at least -9
     - -5.13
     - -6.15
     - -3.44
     - -5.80
   * - Cascade gain at 2.44 GHz (dB)
     - at least 16.7
     - 27.75
     - 23.90
     - 22.13
     - 26.05
   * - Cascade noise figure (dB)
     - at most 4.1
     - 2.49
     - 2.18
     - 3.37
     - 1.95
   * - Cascade IIP3 (dBm)
     - at least -11
     - -6.50
     - -7.00
     - -5.01
     - -6.55

Every figure lies inside its share at every corner, so the ``budget`` row counts none. The tightest shares all bind at ``ss_hot``, where stage 1 adds 0.818 of noise factor against 0.90, the gain from M3's gate into the mixer is 9.35 dB against 8.5 dB and the switch's available gain is -0.49 dB against -0.8 dB. The least in-band gain lies 0.58 to 2.20 dB under the cascade's gain at 2.44 GHz, and 2.10 dB under it at ``ss_hot``, where the cascade line allows 2.2 dB. At the crossings the same figures come from the model run beside the two-tone record (section 11).

The first split, written with the first cut on 2026-12-22, stays in ``mulvira/budget.py`` as a record. It judged the switch on its voltage ratio into ``lna_in``, which measures the match rather than the switch, its stage-1 window of 1.5 dB was narrower than stage 1's spread over the corners, and its lower gain edges add to 13.7 dB, under its own 14.7 dB cascade line. ``tests/test_budget.py`` keeps that case as a listed miss. Both splits and their reasons are given in the design note *Error budget splits* (sections 1 and 3).

10 Block model
==============

The model in ``mulvira/model.py`` predicts the chain's gain, noise figure and IIP3 from three block testbenches. Each testbench holds one block of the top level between passive equivalents of its neighbours, taken from the neighbours' own testbenches at the same corner. It takes its supply, reference, control inverters and mixer load from ``bench/fixture.spice``, and its bias is enabled by the decoder's ``rx_on`` as in the chain. The testbenches are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 36 20 22

   * - Testbench
     - Block
     - Driven from
     - Terminated in
   * - ``bench/block_switch.sp``
     - ``rfin``, the ESD pair, pad wire load and ``trsw``
     - the 50 ohm antenna
     - stage 1's input impedance
   * - ``bench/block_stage1.sp``
     - ``stage1``, Lg, ``lna1``, Ls, Ld1 and ``divider``
     - the switch's output impedance
     - stage 2's input impedance
   * - ``bench/block_stage2.sp``
     - ``stage2``, ``lna2``, Ls2 and Ld2
     - stage 1's output impedance
     - the mixer load

The ``model`` bench runs each testbench twice. The first run records the block's two-port from 2.40 to 2.48 GHz, and the second places the block between its equivalents at 2.44 GHz for ``.noise`` and the single-tone records. The gains cascade from the two-ports, the noise factors by Friis with available gains, each at the source impedance that the block sees, and the intercepts from each block's a1 and a3, referred to the antenna. Every equivalent is silent, and the source's 290 K term is added as in the noise bench. No model figure is read from a node of the whole chain, which the bench runs in AC only to print the gain error.

Each block has six tone levels 3 dB apart, from its top level at the antenna down by 15 dB. The top levels and the settling of each record are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 26 20

   * - Block
     - Top level at the antenna
     - Settling
   * - switch
     - -7 dBm
     - 30 ns
   * - stage 1
     - -30 dBm
     - 10 ns
   * - stage 2
     - -30 dBm
     - 10 ns

The records are fitted with complex a1, a3 and a5, and again with a7 added. The run fails when a block's top level lies less than 20 dB under the intercept of its own fit, when the magnitude of a3 moves by more than 0.1 dB as a7 joins the fit, or when a block's gain between its equivalents lies more than 0.2 dB from its two-port gain. The tone rises over 3 ns of raised cosine, because a sine switched on at full amplitude leaves a slow offset on the 40 ns gate bias network (Rb1 with Cdc), and its product with the tone bends a3. The switch's compression at ``ff_cold`` still moved after 20 ns of settling, so its records settle 30 ns. The records use ``reltol=1e-6`` with ``trtol=700`` under trapezoidal steps of 5 ps.

Each block's complex a3 over a1, referred to the antenna, is kept. The rows use the in-phase sum of reciprocal intercepts (``iip3_dbm``), and the bench prints the phased cascade (``iip3_phased_dbm``), in which the terms add with their phases, beside it.

``tests/test_model.py`` cascades an unmatched cubic T pad (74.4 ohm out), a cubic transconductor and a cubic amplifier through the testbenches' own control lines, and must read the gain and noise figure within 0.01 dB and each intercept within 0.1 dB of the hand result. A polynomial with fifth- and seventh-order terms, 21 dB over its top level, must read its a3 within 0.1 dB through the model's own level plan and fit, and a single 40 ns pole must show the tone start's offset as calculated by hand. ``tests/test_top_level.py`` fails if ``.subckt mulvira`` holds anything but ``rfin``, ``stage1``, ``stage2``, ``trx_ctrl`` and ``bias``, once each, because the model sees nothing else.

Three rows hold the model to the transistors. ``model_gain`` compares the band-centre gain with the whole chain's AC at every corner, the locked ``model_iip3`` compares the IIP3 with the two-tone bench at ``tt``, and the own row ``model_iip3_corners`` holds the same error within 1 dB at every corner.

The level checks and the model's figures at each corner of the sign-off run are given below (model, extracted core). Intercepts and top levels are at each block's own source.

.. list-table::
   :header-rows: 1
   :widths: 11 11 13 13 13 13 13 13

   * - Corner
     - Block
     - Intercept
     - Top level
     - a7 moves a3
     - In-phase IIP3
     - Phased IIP3
     - Gain error
   * - tt
     - switch
     - +31.93 dBm
     - -7.00 dBm
     - -0.006 dB
     - -6.50 dBm
     - -6.31 dBm
     - -0.0010 dB
   * -
     - stage 1
     - +4.97 dBm
     - -24.23 dBm
     - +0.008 dB
     -
     -
     -
   * -
     - stage 2
     - +12.65 dBm
     - -12.22 dBm
     - +0.024 dB
     -
     -
     -
   * - ss_cold
     - switch
     - +29.14 dBm
     - -7.01 dBm
     - -0.007 dB
     - -7.00 dBm
     - -6.99 dBm
     - -0.0009 dB
   * -
     - stage 1
     - +6.28 dBm
     - -24.23 dBm
     - -0.012 dB
     -
     -
     -
   * -
     - stage 2
     - +10.29 dBm
     - -13.56 dBm
     - -0.004 dB
     -
     -
     -
   * - ss_hot
     - switch
     - +28.60 dBm
     - -7.01 dBm
     - -0.001 dB
     - -5.01 dBm
     - -4.87 dBm
     - -0.0008 dB
   * -
     - stage 1
     - +5.92 dBm
     - -24.27 dBm
     - +0.008 dB
     -
     -
     -
   * -
     - stage 2
     - +11.99 dBm
     - -14.57 dBm
     - +0.003 dB
     -
     -
     -
   * - ff_cold
     - switch
     - +34.28 dBm
     - -7.00 dBm
     - +0.045 dB
     - -6.55 dBm
     - -5.92 dBm
     - -0.0011 dB
   * -
     - stage 1
     - +7.25 dBm
     - -24.20 dBm
     - -0.022 dB
     -
     -
     -
   * -
     - stage 2
     - +9.94 dBm
     - -14.27 dBm
     - +0.001 dB
     -
     -
     -

Every run passed both level checks. Each top level lies at least 23.9 dB under its block's intercept, and a7 moves a3 by at most 0.045 dB (the switch at ``ff_cold``). The phased cascade reads 0.01 to 0.63 dB above the in-phase sum, so the rows take the lower figure. The model's band-centre gain agrees with the whole chain within 0.0011 dB, and its IIP3 with the two-tone bench within 0.63 dB (section 8).

11 Corner crossings
===================

``signoff/crossings.toml`` runs the crossings that the four corners leave out. They are defined below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 14 10 10

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - res
     - cap
   * - ``ss_hot_lowcap``
     - ss
     - 1.08 V
     - 85 C
     - bcs
     - bcs
   * - ``ss_cold_lowcap``
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - bcs
   * - ``ff_cold_highcap``
     - ff
     - 1.32 V
     - -40 C
     - wcs
     - wcs
   * - ``ss_hot_wcs``
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - wcs
   * - ``ff_hot_low``
     - ff
     - 1.08 V
     - 85 C
     - typ
     - typ
   * - ``ff_cold_typcap``
     - ff
     - 1.32 V
     - -40 C
     - typ
     - typ
   * - ``ff_cold_bcs``
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - bcs

``ff_cold_typcap`` leaves both tanks centred on the fast die, where the gain to M3's gate is highest, so the third split's 16 dB edge binds there. The figures below come from ``signoff run signoff/crossings.toml`` in the same ``.ci/run``, extracted, with the verdict SIGNOFF PASS. The model's error is printed by the two-tone bench without a row at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 20 11 11 11 11 11 11 11

   * - Row
     - ss_hot_lowcap
     - ss_cold_lowcap
     - ff_cold_highcap
     - ss_hot_wcs
     - ff_hot_low
     - ff_cold_typcap
     - ff_cold_bcs
   * - Gain, least in band (dB)
     - 20.65
     - 22.31
     - 23.39
     - 20.23
     - 26.16
     - 28.68
     - 23.67
   * - S11, worst in band (dB)
     - -12.96
     - -13.97
     - -17.80
     - -18.13
     - -17.46
     - -19.05
     - -14.39
   * - Noise figure (dB)
     - 3.37
     - 2.18
     - 1.97
     - 3.33
     - 3.03
     - 1.87
     - 1.98
   * - Least mu
     - 1.0042
     - 1.0041
     - 1.0034
     - 1.0035
     - 1.0037
     - 1.0036
     - 1.0040
   * - Isolation to the LNA input in transmit (dB)
     - 35.74
     - 36.39
     - 41.30
     - 39.76
     - 38.62
     - 40.16
     - 38.09
   * - Isolation to M1's gate in transmit (dB)
     - 22.67
     - 23.32
     - 24.28
     - 22.67
     - 22.59
     - 24.18
     - 24.82
   * - Two-tone IIP3 (dBm)
     - -4.61
     - -6.63
     - -6.59
     - -5.01
     - -5.57
     - -7.29
     - -6.00
   * - Switch loss, 2.44 GHz (dB)
     - 0.54
     - 0.46
     - 0.34
     - 0.54
     - 0.49
     - 0.34
     - 0.34
   * - Stage 1, Re(Zin) at ``lna_in`` (ohm)
     - 32.3
     - 34.5
     - 39.6
     - 35.1
     - 33.8
     - 37.2
     - 36.1
   * - Stage 1, Im(Zin) at ``lna_in`` (ohm)
     - -2.1
     - -0.9
     - +17.2
     - +15.5
     - +10.4
     - +10.8
     - -0.3
   * - Bias output vb1 (V)
     - 0.622
     - 0.676
     - 0.574
     - 0.624
     - 0.512
     - 0.574
     - 0.573
   * - Model IIP3 (dBm)
     - -4.62
     - -6.65
     - -6.42
     - -5.11
     - -6.15
     - -8.13
     - -6.46
   * - Model less transistors, IIP3 (dB)
     - -0.01
     - -0.02
     - +0.17
     - -0.10
     - -0.58
     - -0.84
     - -0.46
   * - Antenna to M3's gate, model (dB)
     - 11.69
     - 12.29
     - 14.38
     - 12.84
     - 14.05
     - 15.25
     - 13.07
   * - Figures outside the third split, model
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0

Every crossing meets every row, the leaf rows of section 15 included. The low cap_cmim of ``ss_hot_lowcap`` moves the input resonance up, which gives the highest noise figure (3.37 dB) and the worst S11 (-12.96 dB) of all runs. ``ff_cold_typcap`` has the most gain (28.68 dB) and the lowest two-tone IIP3 (-7.29 dBm), and the model's error reaches -0.84 dB there. The gain to M3's gate lies between 11.69 and 15.25 dB, inside its 11 to 16 dB window. Every other share of the third split holds at the crossings except stage 1's intercept at ``ff_hot_low``, which reads -2.60 dBm at the antenna against its -2 dBm share, so the crossings carry no budget row until stage 1 is sized again (section 17).

12 Mismatch and yield
=====================

Each mismatch row draws 40 fixed-seed samples of the kit's mismatch models (seeds 1 to 40) on the extracted core. Every sample met its rows: gain and S11 at ``ss_cold`` and ``ss_hot``, the noise figure at ``ss_hot`` and the supply current at ``tt`` (sections 7 and 8).

``make yield`` runs the ``model`` bench for 40 fixed-seed mismatch samples at ``ss_cold``, ``ss_hot`` and ``ff_cold`` (seeds 1 to 40) and states what those samples support. The figures below come from the record *Mismatch yield of the model rows*, made at commit 3c00926 on 2026-12-23 (model, block testbenches on the extracted core), before the held references of section 6 and the sizing of section 5, and not made again since. In each sample the reference and bias come first in both stage testbenches, so both stages draw the same bias devices. The margin is the distance of the 40 samples' mean from the limit in their own standard deviations, and the bound is the highest failure rate that 40 passing samples allow at 95 % confidence (one-sided Clopper-Pearson, 7.2 %). The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 18 14 14 12

   * - Row
     - Corner
     - Mean and standard deviation
     - Margin
     - Samples passing
     - Failure bound
   * - Gain, least in band
     - ss_cold
     - 18.69, 0.30 dB
     - 15.9 sigma
     - 40 of 40
     - 7.2 %
   * - Gain, least in band
     - ss_hot
     - 16.92, 0.24 dB
     - 12.2 sigma
     - 40 of 40
     - 7.2 %
   * - Gain, least in band
     - ff_cold
     - 21.14, 0.24 dB
     - 29.4 sigma
     - 40 of 40
     - 7.2 %
   * - S11, worst in band
     - ss_cold
     - -17.58, 0.24 dB
     - 40.7 sigma
     - 40 of 40
     - 7.2 %
   * - S11, worst in band
     - ss_hot
     - -17.95, 0.19 dB
     - 51.4 sigma
     - 40 of 40
     - 7.2 %
   * - S11, worst in band
     - ff_cold
     - -14.49, 0.11 dB
     - 61.2 sigma
     - 40 of 40
     - 7.2 %
   * - Noise figure
     - ss_cold
     - 2.46, 0.04 dB
     - 51.7 sigma
     - 40 of 40
     - 7.2 %
   * - Noise figure
     - ss_hot
     - 3.84, 0.05 dB
     - 13.3 sigma
     - 40 of 40
     - 7.2 %
   * - Noise figure
     - ff_cold
     - 2.18, 0.03 dB
     - 68.2 sigma
     - 40 of 40
     - 7.2 %
   * - IIP3
     - ss_cold
     - -4.91, 0.18 dBm
     - 40.4 sigma
     - 40 of 40
     - 7.2 %
   * - IIP3
     - ss_hot
     - -3.30, 0.18 dBm
     - 48.9 sigma
     - 40 of 40
     - 7.2 %
   * - IIP3
     - ff_cold
     - -3.86, 0.15 dBm
     - 56.2 sigma
     - 40 of 40
     - 7.2 %

The mean and covariance of eleven block parameters were also fitted at each corner, and 100,000 vectors drawn from that normal fit and cascaded with the model's equations missed no row. Those draws extend the normal fit of 40 samples and add no information beyond it, so the yield that the simulations support is the bound above, however large the margins.

13 Planted faults
=================

Each planted fault is a patch that sign-off applies to a copy of the project, which must then fail the named check. The faults and their outcome in the sign-off run are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 14 26

   * - Fault
     - Patch
     - Must fail
     - Outcome
   * - Decoder that ignores ``tx``
     - ``tests/faults/decoder_ignores_tx.patch``
     - ``logic_bench``
     - caught, 48 failures at ``tt``
   * - Divider capacitors Cc and Cp swapped
     - ``tests/faults/divider_swapped.patch``
     - ``budget`` (model)
     - not caught in the run of b6a1ea8, where the ``model`` bench gave no value at ``tt`` and ``ff_cold``; caught at ``tt``, ``ss_cold`` and ``ff_cold`` by the faults check on a clean clone of fbe9c69
   * - Shunt switch's gate resistor fed from ``rx_on``, layout redrawn
     - ``tests/faults/shunt_gate_from_rx_on.patch``
     - ``s11``
     - caught, S11 -5.18 dB at ``ff_cold``, 3 corners outside
   * - Cex drawn at half its area (``signoff/core.toml``)
     - ``tests/faults/cex_half_area.patch``
     - LVS
     - caught, Cex area 231.04 um2 in the schematic and 115.56 um2 in the layout

With Cc and Cp swapped (19.23 and 15.32 um squares) the Ld1 tank stays near its centre, while the gain from the antenna to M3's gate rises past the third split's 16 dB edge, by 1.70 dB at ``tt``, 0.13 dB at ``ss_cold`` and 2.04 dB at ``ff_cold`` (model). At ``ss_cold`` the ``budget`` row counted that figure. At ``tt`` and ``ff_cold`` the larger swing at M3's gate stopped the ``model`` bench on its level checks, because a7 moved stage 2's a3 by 0.137 dB at ``tt`` and stage 2's top level lay 19.52 dB under its intercept at ``ff_cold``. Two of the four runs gave no value, so signoff did not count the row as failed by the fault, and the faults check failed. The level checks were then made a figure of their own (``level_problems``, judged by the row ``model_levels``), so that the model's other figures still print. ``signoff run signoff/mulvira.toml --only faults`` on a clean clone of commit fbe9c69 on 2026-12-24 then caught all three faults, the divider fault by the ``budget`` row at ``tt``, ``ss_cold`` and ``ff_cold``, with no level problem in its clean pass (record *Divider slips and the model's IIP3*, which also holds earlier slips of the first cut's divider).

The specification meant the shunt gate fault to fail the isolation row. It cannot fail that row in this design, so it is caught by the S11 row, and the shortfall stays in ``signoff/pending``. With the shunt gate fault both switches are off in transmit mode, and the off series switch alone still gives 34.7 dB of isolation at ``tt`` and 31.6 dB at ``ff_cold`` (extracted, design note *Shunt gate fault that cannot fail the isolation row*). Of three recorded attempts the least is 31.53 dB at the crossing ``ss_cold_lowcap`` (extracted, record *Shunt gate fed from rx_on and the isolation row*). Those runs were made on 2026-12-23, before the sizing of section 5, and the switch has not changed since. In receive mode the on shunt loads the LNA input, and in the sign-off run S11 rises to -6.07 dB at ``tt`` and -5.18 dB at ``ff_cold``.

14 Transmit level
=================

In transmit mode the series switch is off, the shunt switch holds the LNA input down and the bias is off, so the transmitter drives the antenna with the off front end hanging on the same pin. ``make txpower`` drives ``ant`` from a 50 ohm source into a 50 ohm antenna load at the pin, with ``en`` and ``tx`` high, and steps a 2.44 GHz carrier from -4 to +20 dBm of available power in 1 dB steps. The delivered power is the pin's fundamental into the antenna load. The figures below come from the record *Transmit level at the antenna* (``make txpower``, started on 2026-12-23 22:16 UTC from commit 595eb80 with the bench's changes uncommitted), on the extracted core with ``divider``, ``lna2`` and the decoder from their schematics. They were made before the sizing of section 5 and not made again. The bias is off in transmit, and the switch and the ESD pair have not changed since. Once the low-gain pad is built, the bench must run again with it fitted, because the pad's leg at ``ant`` also conducts on the negative half-wave. The bench runs outside sign-off, because a corner takes about 19 minutes of transient.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Figure
     - tt
     - ss_hot
   * - Delivered power at 1 dB compression
     - +11.13 dBm
     - +10.71 dBm
   * - Second and third harmonic at 0 dBm delivered
     - -51.0 and -64.7 dBc
     - -48.3 and -60.6 dBc
   * - Second and third harmonic at +4 dBm delivered
     - -45.6 and -54.3 dBc
     - -42.7 and -50.7 dBc
   * - Second and third harmonic at +8 dBm delivered
     - -34.7 and -38.3 dBc
     - -32.7 and -36.4 dBc
   * - Carrier at M1's gate, at 0, +4 and +8 dBm delivered
     - 0.021, 0.034 and 0.065 V
     - 0.023, 0.037 and 0.065 V
   * - M1 gate peak at +20 dBm available (+16.0 and +15.7 dBm delivered)
     - 0.604 V
     - 0.492 V

The pin carries up to about +11 dBm delivered within 1 dB of compression. It is limited on the negative half-wave. Once ``ant`` falls about a threshold below the off Mser's gate, which follows the pin only in part through the gate resistor, Mser conducts into the held-down ``lna_in``, and near -0.7 V the ESD diode to ``vss`` conducts as well. In a probed copy of the ``tt`` deck the switch branch carried 1.9 mA at +7.8 dBm delivered (pin low at -0.74 V) and 6.8 mA at +10.3 dBm (-0.89 V), with 2.6 mA in the ESD diode to ``vss``, which takes the larger share above about +12.4 dBm. The positive half is held only at the top step, by the ESD diode to ``vdd`` at +2.3 V. The harmonics at the antenna rise from -51 dBc at 0 dBm to about -35 dBc at +8 dBm delivered at ``tt``. The small-signal isolation to M1's gate, the weaker of the two transmit paths, is held at 20 dB or more by the own row ``iso_gate`` at every corner (22.7 to 24.8 dB, section 8).

15 Layout
=========

The drawn core holds ``trsw``, ``lna1`` and ``bias`` in 319.1 um by 184.5 um (0.059 mm2), drawn by ``layout/core.py`` from the block netlists with the kit's PCells. The leaves take 1585 um2 (``trsw``), 12133 um2 (``lna1``) and 17624 um2 (``bias``), as the sign-off run reports them. The bias leaf holds the two loops with their 50 by 50 um loop capacitors, the knee resistor and the pre-mirror. The kit's KLayout DRC finds each leaf and the core clean, and its LVS matches them to their netlists (``make drc lvs`` in the same ``.ci/run``). The coils, the ESD pair, ``divider``, ``lna2`` and the decoder are not drawn.

``signoff/core.toml`` holds rows on each leaf alone, run on its extracted layout. Each leaf testbench takes its coils, bias and neighbours from the netlists of the top level. The switch runs as the top level's ``rfin`` with the ESD pair between 50 ohm ends, and stage 1 runs as the top level's ``stage1`` with ``stage2`` and the mixer load behind it, biased by the ``bias`` block from the 20 uA bench reference and read from a 50 ohm port at ``lna_in``. Lg 20 % high or low, Cex at half area or the bias switched off takes Zin out of one of its two windows at every corner. The figures below come from ``signoff run signoff/core.toml`` in the same ``.ci/run`` (extracted, verdict SIGNOFF PASS, with the layout fault Cex at half area caught by LVS).

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Switch with the ESD pair, insertion loss, 2.44 GHz
     - at most 1.0 dB
     - 0.41 dB
     - 0.46 dB
     - 0.54 dB
     - 0.34 dB
   * - Stage 1, Re(Zin) at ``lna_in``, 2.44 GHz
     - 28 to 48 ohm
     - 35.0 ohm
     - 36.8 ohm
     - 35.0 ohm
     - 36.2 ohm
   * - Stage 1, Im(Zin) at ``lna_in``, 2.44 GHz
     - -8 to +25 ohm
     - +9.6 ohm
     - +16.5 ohm
     - +15.6 ohm
     - -0.4 ohm
   * - Bias output vb1 from the 20 uA bench reference
     - 0.45 to 0.85 V
     - 0.594 V
     - 0.676 V
     - 0.622 V
     - 0.574 V

The picture below was drawn by ``make plot`` at commit eecf004 on 2026-12-23, before the move to 5 um fingers and the bias loops, and it does not show the present leaves.

.. image:: layout-core.png
   :width: 90 %

16 Typical curves
=================

The curves below were made by ``make plots`` (``mulvira/plots.py``) from runs that started on 2026-12-23 15:00 UTC from commit 9046117, with the core extracted from its layout. They show the design before the held references of section 6 and the sizing of section 5, and were not made again. The figure list written by the same script holds the figures read from them. The gain and S11 at the four corners are shown below, with the band shaded and the limits dashed.

.. image:: plots/gain_s11.png
   :width: 80 %

The noise figure against frequency at the four corners is shown below.

.. image:: plots/noise_figure.png
   :width: 80 %

mu from 0.1 to 10 GHz, with the mixer load and the 50 ohm probe at the output, is shown below. Its least value lies at 10 GHz at every corner.

.. image:: plots/stability.png
   :width: 80 %

The two-tone output at ``tt`` from -20 to -55 dBm a tone is shown below, with the fundamental and IM3 lines of slope 1 and 3 through the -45 dBm run, the settled level, which cross at an IIP3 of -4.51 dBm. Above -35 dBm the fifth-order term bends the IM3 curve.

.. image:: plots/twotone.png
   :width: 80 %

The histograms of the 100,000 model draws of ``make yield`` at each corner are shown below (model, section 12). They picture the normal fit of 40 samples and carry no more information than it.

.. image:: plots/yield.png
   :width: 80 %

17 Open items
=============

``signoff/pending`` lists what is not met or not built. Every row is still run and printed, and CI prints the list. The rows are given below. The divider fault that was not caught in the sign-off run is caught since the level checks became a row (section 13), so it is not among them.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - State
   * - ``low-gain-mode``
     - Not built. The ``low_gain`` pin, the switched pi pad ahead of M1, the cascode steering after it, the ``gainstep`` bench and the low-gain rows are to come. The devices are chosen on paper, and their off-state loading has its own line in the third split (section 9).
   * - ``supply-decoupling``
     - Not built. The ``decap`` block with its two supply returns and the ``supply`` bench with its gain, S11, noise-figure and mu rows under a 1 nH supply wire are to come.
   * - ``bias-loops``
     - Not built. The bias block's two reference loops have no ``bias_loop`` bench with phase- and gain-margin rows at every corner and crossing, and the bias has no ``startup`` bench with a row from a slow supply ramp with ``en`` high, so CI shows neither the loops' stability nor the start-up.
   * - ``budget-crossings``
     - Missed. At ``ff_hot_low`` (ff, 85 C, 1.08 V) stage 1's intercept at the antenna reads -2.60 dBm against the third split's -2 dBm share (model, section 11). The split is not moved, and the crossings carry no budget row until stage 1 is sized again.
   * - ``budget-edges``
     - Listed miss. The first split's lower gain edges add to 13.7 dB, under its own 14.7 dB cascade line, and the test of that case is expected to fail. The split is kept as a record.
   * - ``fault-isolation``
     - Missed. The shunt gate fault cannot fail the 20 dB isolation row, because the off series switch alone still isolates, so it is caught by the S11 row (section 13).
   * - ``ci-time``
     - Open. The budget of ``.ci/run`` is CPU time, 150 CPU-minutes aimed and 180 never passed. The clean-clone run of 5c2f430 took 233.7 CPU-minutes and 36 min 46 s on an idle 8-core machine (record *Time of .ci/run*). Earlier runs recorded wall time only, up to 69 min 0 s on a machine shared with other runs.

The low-gain mode is planned as a switched pi pad of 8.3 to 9.5 dB at the 50 ohm boundary, built from Mser split into banks with shunt legs at ``ant`` and ``lna_in``, and a step of 9 to 10 dB after M1, made by steering part of M1's current through switched cascode units to ``vdd``. By hand their off-state loading in high gain costs 0.16 dB and 0.057 of noise factor at ``ss_hot``, inside the line of 0.2 dB and 0.10 (design note *Low-gain mode devices*, sections 1 to 4).
