=====================================
Mulvira design review findings
=====================================

1 Findings
==========

Findings R1 to R8 come from the design review of the plan, which worked concrete cases through it by hand before any design work, with no simulation. Cases C1 and C2 come from a second reading of the plan and the specification, also without simulation, and each was then run here on the schematic as its row states. Findings D1 to D6 come from the review of the first cut, each shown there by a short simulation of the schematic, and each was fixed and run again here as its row states. Findings E1 to E8 come from the review of the completed design, each shown there by a run on the extracted core, a test in a scratch copy or the repository's history. Findings B1 to B8 come from the review of the block model and the budget, each shown there by short runs at one corner on scratch clones, and Q1 to Q5 from the review of the plan's revision for them, made by reading without simulation. The table below keeps each finding with its failing case, severity, fix and the test or run that covers it. The last column says whether that test or run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - R1
     - Kind ``models`` runs no DRC, LVS or extraction, so a wrong core layout would be simulated as if right and a layout fault could not fail.
     - high
     - The drawn leaves also get ``signoff/core.toml`` of kind ``analog``, which holds the layout fault.
     - ``signoff run signoff/core.toml``, the Cex-at-half-area fault
     - yes
   * - R2
     - A budget written at one corner misses at another, since gm at fixed current moves with temperature.
     - high
     - Each row is budgeted at the corner that binds it, and ``mulvira/budget.py`` recomputes the cascade at every corner. Ls2 degenerates M3.
     - ``tests/test_budget.py``; ``model.budget_misses`` at every corner
     - yes; the allocation was split again after the move to the RF model (``doc/notes/budget-split.md``)
   * - R3
     - Gain set by rppd shunts moves with the rppd corner, and the first corner pairing hid the gain floor and the IIP3 ceiling.
     - high
     - Corners re-paired in the locked file. Gains are set by coils and cap_cmim ratios, with no resistive shunt.
     - ``signoff/crossings.toml`` (``runs/crossings.md``)
     - yes
   * - R4
     - Diode references at the wrong Vds overshoot the supply current.
     - high
     - M1's reference is one finger of M1 under one finger of M2, at 0.47 V against M1's 0.49 V at tt. M3's reference is a diode at its gate voltage, and M3's finger count takes the tables' current ratio between that Vds and ``vdd`` (case C2).
     - ``function.idd_ma`` at tt; ``runs/supply_current_vdd.md``; ``headroom`` at every corner
     - yes
   * - R5
     - A resistive gain-setting load adds too much noise, leaving no gain window ahead of M3.
     - high
     - Stage 1 drives the Ld1 tank at the coil's full Q, and a cap_cmim divider sets the gain to M3's gate. Every resistor is counted at the corner temperature, the source at 290 K.
     - ``noise`` at every corner; ``tests/test_budget.py``; ``tests/test_rppd_noise.py``
     - yes
   * - R6
     - Halving M3 keeps its intercept, so that planted fault could not move the model's IIP3.
     - medium
     - The model fault is a one-digit slip in Cp, chosen once the model exists.
     - ``[[fault]]`` in ``signoff/mulvira.toml``
     - model yes; the fault no, because no one-digit slip of Cp takes the model below -12 dBm (``signoff/pending``)
   * - R7
     - A max-only agreement row accepts any negative model error.
     - medium
     - Both agreement rows have a minimum and a maximum, and the errors are signed as model less transistors.
     - locked rows; a test of the error code with +1 and -1 dB offsets
     - yes
   * - R8
     - A large transmit carrier forward-biases the ESD diode and the off series switch, which no bench showed.
     - medium
     - No row is locked, since the transmit level is not specified. The ``txpower`` bench prints the delivered power at 1 dB compression, the harmonics at the antenna and M1's gate carrier, with the antenna load at the pin (E7).
     - ``make txpower`` (``runs/txpower.md``), outside sign-off because a corner takes about 19 minutes on the extracted core
     - yes
   * - C1
     - No run paired slow devices with low cap_cmim or fast devices with high. A tank centred for high cap_cmim loses gain at a slow, hot die with low cap_cmim.
     - high
     - The tanks are centred at 2.44 GHz at tt, and ``signoff/crossings.toml`` runs gain, S11, noise figure and mu at ss with low cap_cmim (85 and -40 C), ff at -40 C with high cap_cmim, and the plan's three crossings. All rows hold there. IIP3 at the crossings waits for the model.
     - ``signoff run signoff/crossings.toml``
     - yes (IIP3 no)
   * - C2
     - Holding M3's reference at M3's Vds needs a drain-to-gate amplifier loop that no stability row covers, and an ideal bench reference hides a pin pushed towards ``vdd``.
     - high
     - No amplifier loop is used. M3's reference sits at its own gate voltage and the ratio carries the tables' Vds correction, so the residual error is the ``vdd`` slope (6.31 mA at 1.08 V, 6.89 mA at 1.32 V). The bench reference is a PMOS mirror with real compliance, and the pin reaches at most 0.73 V (``ss_cold``). The own rows ``iref_compliance`` and ``turn_on`` run at every corner.
     - ``headroom.iref_headroom_mv`` and ``function.ton_ns`` at every corner
     - yes
   * - D1
     - M1, M2, M3, Mser, Msh and the mixer's input device used the standard model (``rfmode=0``), with no gate resistance and no RF charge. Switching the model alone gave NF 3.68 dB at ``tt`` and 5.69 dB at ``ss_hot`` and 11.8 dB of least gain at ``ss_hot``.
     - high
     - Every signal-path device is a set of ``rfmode=1`` instances of at most 10 um and 10 fingers, drawn with the rfnmos cell. Fingers of 5 um keep the extra charge width small. Tables and sizing run on the RF model, and the design was re-centred (``doc/notes/rf-model.md``).
     - every locked row in ``signoff/mulvira.toml`` on the extracted core; ``tests/test_rf_model.py`` (gate resistance per instance)
     - yes
   * - D2
     - ``Rsource ... temp=16.85`` put the noise source at 317 K.
     - high
     - The source is ``noisy=0`` and ``mulvira/noisefig.py`` adds its 290 K term from the reported transfer (``doc/notes/noise-source-temperature.md``).
     - ``tests/test_noisefig.py``: 6 and 3 dB pads at 290 K, a 6 dB pad at 85 C reading 6.70 dB, the 317 K deck
     - yes
   * - D3
     - One-finger references gave an 11 % current sigma, 33 of 40 samples meeting gain and S11 at ``ss_hot`` and one of 40 above 8 mA at ``tt``.
     - high
     - A long-L pre-mirror feeds 220 and 200 uA into references of two 5 um fingers, each the finger of the device it sets, drawn with dummies and an interleaved mirror (``doc/notes/reference-mismatch.md``).
     - own rows ``mismatch_hot``, ``mismatch_nf`` (40 samples at ``ss_hot``) and ``mismatch_supply`` (40 at ``tt``)
     - yes
   * - D4
     - Zopt of the whole front end sat near 105 + j28 ohm against a 50 ohm match, NF at 50 ohm 0.40 dB above NFmin at ``ss_hot``.
     - high
     - ``python3 -m mulvira.sizing --network`` solves Cex, Ls and Lg on the whole front end (ESD pair, switch, Cdc, coil losses, RF model) for Zin near 40 ohm and NF at 50 ohm 0.15 dB above NFmin at ``tt`` (``doc/notes/simultaneous-match.md``).
     - ``bench/sourcepull.sp`` with ``mulvira/noiseparams.py``; own row ``snim`` at ``tt`` and ``ss_hot``; ``tests/test_noiseparams.py``
     - yes
   * - D5
     - Both tanks moved about 5 % with cap_cmim, leaving 15.07 dB of gain at ``ss_hot``.
     - medium
     - Both tanks are centred between the slow corners' cap_cmim extremes rather than at ``tt`` (``doc/notes/tank-centring.md``).
     - ``ac`` at the four corners and the crossings on the extracted core
     - yes
   * - D6
     - ``function.tx_iso_db`` read about 156 dB because the whole receive path is off in transmit.
     - low
     - ``tx_iso_db`` now reads the antenna swing over the LNA-input swing in the transmit window, which shows the shunt switch holding the input down.
     - ``function`` bench
     - yes
   * - E1
     - The error budget was split again after the stage figures were known, moving every missed edge just past the worst figure, so the ``budget`` row could only pass.
     - high
     - The row judges the split written before the sizing that made the design (``doc/notes/budget-split.md`` keeps both splits). ``mulvira/sizing.py --split`` reads the gain window ahead of M3 and stage 2's intercept from ``mulvira/budget.py`` and writes the divider and stage-2 sizes. The design misses the split (2 or 3 figures a corner), and the row stands missed in ``signoff/pending``. The divider fault is now Cc and Cp swapped, caught by the model's IIP3 row (``runs/fault-divider.md``).
     - ``model.budget_misses`` at every corner; ``tests/test_sizing.py`` (a moved target moves the written sizes); the divider ``[[fault]]`` on ``spec:iip3``
     - yes; the row is missed and pending
   * - E2
     - The model's block gains were ratios of nodes of one whole-chain transient, so its gain matched the chain by construction.
     - high
     - Three block testbenches (``bench/block_switch.sp``, ``bench/block_stage1.sp``, ``bench/block_stage2.sp``), each block between passive equivalents of its neighbours taken from their own two-ports at the same corner. The model cascades two-ports over the band, noise factors by Friis with available gains and intercepts referred to the antenna (``doc/notes/block-model.md``). The divider was cut out of ``lna2`` so that M3's gate is a port.
     - ``model`` bench (``gain_error_db``); ``tests/test_model.py``: a pad, a cubic transconductor and a cubic amplifier through ngspice within 0.01 dB of the hand result, a termination error of 10 % moving the gain by the 0.345 dB the equations give
     - yes
   * - E3
     - Three mutants of the tone-record path passed every model test.
     - medium
     - Tone records with known node ratios and a record with a decaying start assert every block's gain.
     - ``tests/test_model.py``; the three mutants (source phasor not halved, settling periods kept, stage 1 read from its source node) were each made once in a scratch copy and each failed a test
     - yes
   * - E4
     - The transistor IIP3 was read at -30 dBm a tone, where third- and fifth-order IM3 terms partly cancel (slope 2.52 below, 4.29 above at ``tt``).
     - medium
     - Two levels run side by side from -40 and -45 dBm and step down by 5 dB until the IM3 slope lies within 3 +/- 0.2, reading the intercept at the lower level; a record that does not settle in three pairs fails. The bench's solver tolerance was tightened (``reltol=1e-6``, ``trtol=700``) after runs at -55 dBm showed a two-tone floor under ``reltol=1e-4`` (``doc/notes/twotone-level.md``).
     - ``iip3`` bench (``im3_slope``, ``level_dbm``); ``tests/test_twotone.py``: slopes outside the window refused, a fifth-order cancellation refused at its level, an unsettled record failing, the known cubic at every level used
     - yes
   * - E5
     - The 100,000-sample yield came from one normal fit of 40 samples and claimed more than those samples support, and S11's worst corner was not sampled.
     - medium
     - ``make yield`` runs the ``model`` bench's block testbenches for 40 samples at ``ss_cold``, ``ss_hot`` and ``ff_cold`` and gives each row's margin in standard deviations, the Clopper-Pearson bound of the simulated samples (7.2 % for 40 of 40) and the model count of the draws, stating that the draws add no information.
     - ``runs/yield.md``; ``tests/test_montecarlo.py`` (bound against known binomial cases)
     - yes
   * - E6
     - The stage-1 leaf testbench used Lg 10.2 nH and Ls 0.5 nH against the top level's 8.3 nH and 0.57 nH, biased M1 from a standard-model replica at 4.37 mA against 3.62 mA in the design, and read only Re(Zin).
     - medium
     - ``bench/lna1_zin.sp`` instantiates the top level's ``stage1`` (Lg, ``lna1``, Ls, Ld1, ``divider`` and wire loads) with ``stage2`` and the mixer load behind it, biased by the ``bias`` block from the 20 uA bench reference, and reads both parts of Zin at ``lna_in``. ``bench/trsw_loss.sp`` uses the top level's ``rfin`` (ESD pair, pad wire load, ``trsw``), and ``bench/bias_iout.sp`` the bench reference. M1 now draws 3.62 mA on the leaf bench at ``tt``. The windows (28 to 48 ohm, -8 to +25 ohm) were run in a scratch copy with Lg 20 % high and low, Cex at half area and the bias off, and each case left a window at every corner.
     - ``stage1_input_re`` and ``stage1_input_im`` in ``signoff/core.toml`` and ``signoff/crossings.toml``; ``tests/test_core_benches.py`` (known impedances, and the bench holds no coil or device of its own)
     - yes
   * - E7
     - The transmit-level bench had no antenna load, so the pin swung twice as far as in use, and the isolation to M1's gate (22.7 dB at ``ss_hot``) had no row.
     - medium
     - ``bench/txpower.sp`` drives ``ant`` from a 50 ohm transmitter into a 50 ohm antenna load and ``make txpower`` reports the delivered power at 1 dB compression, the second and third harmonics at the antenna and the carrier's peak at M1's gate on the extracted core (``runs/txpower.md``). The own row ``iso_gate`` holds the small-signal isolation to M1's gate at 20 dB or more at every corner and crossing. It was made to fail once in a scratch copy with Mser's gate fed from ``rx_off`` (-10.2 dB at ``tt``). No circuit change was made for it.
     - ``iso_gate`` in ``signoff/mulvira.toml`` and ``signoff/crossings.toml``; ``make txpower``; ``tests/test_txpower.py``
     - yes
   * - E8
     - Clean-clone CI took 27 min 38 s to 32 min 19 s against its 30-minute aim, mostly in the two-tone record at four corners and six crossings.
     - medium
     - The two-tone record runs on trapezoidal steps of 6.25 ps in place of gear at 5 ps and saves only ``v(rfout)``, which cut a level at ``tt`` from 557 s to 436 s run side by side (``doc/notes/twotone-level.md``). The step was set by a cubic between two Q = 10 tanks of known intercept, read within 0.05 dB at 6.25 ps and 0.064 dB off at 8 ps; the front end's IIP3 at ``tt`` moved by 0.012 dB. A shorter settling, a looser tolerance and a coarser function bench were each run and refused, since each moved a figure. The ``ci-time`` row stays open until clean-clone runs keep within 30 minutes.
     - ``runs/ci-time.md``; ``tests/test_twotone.py`` (the tuned cubic at the bench's step, a ringing record refused)
     - yes; ``ci-time`` pending
   * - B1
     - The model's intercepts were fitted at levels 16 dB under the chain's intercept, where fifth- and higher-order terms biased a3: refitting at lower levels or with a7 moved the model's IIP3 at ``tt`` from -3.49 to about -5.0 dBm.
     - high
     - Each block has its own six levels, its top at least 20 dB under its own intercept, and the run fails where the top lies closer or where a7 moves |a3| by more than 0.1 dB. Each block's complex a3 is kept and the phased cascade is printed beside the in-phase sum. The first runs failed that check at every corner, which traced to the tone's start: a sine switched on at full amplitude left a slow offset on the 40 ns gate bias network, so the tone now rises over 3 ns of raised cosine, and the switch's records settle 30 ns with their top at -7 dBm (``doc/notes/block-model.md``). a7 then moves |a3| by at most 0.047 dB at the four corners. A failed level check prints as ``level_problems``, judged by the row ``model_levels``, and the two-tone bench and the yield refuse such a run. ``iip3.error_db`` is judged at every corner.
     - ``tests/test_model.py`` (a polynomial with fifth- and seventh-order terms through the model's own levels and fit, the tone-start case ``tests/cases/model/ramp.cir``); ``model_levels`` and ``model_iip3_corners`` in ``signoff/mulvira.toml`` (the crossings print ``iip3.error_db`` without a row)
     - yes
   * - B2
     - The analytic pad of the model's tests had an output impedance of exactly 50 ohm, so a block fed from 50 ohm in place of its neighbour, or an available gain taken at 50 ohm, passed every test.
     - medium
     - The analytic cascade uses an unmatched T pad (30 ohm series arms, 100 ohm shunt, 74.4 ohm out). Both mutants were made once in a scratch copy and each failed named tests (``doc/notes/block-model.md``).
     - ``tests/test_model.py``
     - yes
   * - B3
     - The model saw nothing in the top level outside its three blocks (a 150 fF load at ``g3`` moved the chain by 0.76 dB with the model unmoved), and the block testbenches copied the reference, the control drive and the bias enable.
     - medium
     - A test holds ``.subckt mulvira`` to ``rfin``, ``stage1``, ``stage2``, ``trx_ctrl`` and ``bias``, once each. The block testbenches take the supply, reference, control inverters and mixer load from ``bench/fixture.spice`` and enable the bias from the decoder's ``rx_on``.
     - ``tests/test_top_level.py`` (the 150 fF case fails it)
     - yes
   * - B4
     - The first split judged the switch on a voltage ratio that measures the match, gave stage 1 a window narrower than its spread, was written at 2.44 GHz without the droop to 2.48 GHz, had lower gain edges under its own line, and its first-order estimate used the first cut's constants.
     - high
     - The third split, written in ``mulvira/budget.py`` before the sizing that followed it, judges the switch on its available gain, gives the low-gain devices' off-state loading a line of its own, splits the voltage gain at M3's gate (11 to 16 dB, then 8.5 dB or more into the mixer), and carries the droop in a 16.7 dB cascade line. Its lower edges add to 19.3 dB. The first-order estimate reads its coils, divider, currents and widths from the netlists. The first split stays in the file as a record with its listed miss (``doc/notes/budget-split.md``).
     - ``tests/test_budget.py``; ``budget`` in ``signoff/mulvira.toml``
     - yes
   * - B5
     - ``mulvira.sizing --split`` took the tank centres from a comment and predicted stage 1 3.9 dB above its block testbench at ``ss_hot``, so its divider ratio of 0.137 failed the gain and noise rows.
     - high
     - The divider ratio is set in the loop from the block testbenches at the four corners and at ff, -40 C, 1.32 V with typical cap_cmim, the tank centres come from AC sweeps and must match ``TANK_CENTRE_HZ``, and the hand figure is printed beside the testbenches' (3.2 to 5.6 dB high). The netlists take the ratio 0.357 (Cc 15.32 um, Cp 19.23 um), M3's 24 fingers and Ls2 of 0.984 nH, each with its reason.
     - ``tests/test_sizing.py`` (a known front end through the loop, and the netlists beside the real loop's sizes); ``make sizing``
     - yes
   * - B6
     - The IP has no supply decoupling, so its tanks return through whatever feeds ``vdd`` (least gain 11.50 dB at ``ss_hot`` with 1 nH and 0.2 ohm in the supply wire).
     - high
     - Local decoupling of two supply returns in a ``decap`` block, with own rows on a ``supply`` bench (section 6.6 of the architecture). Not built yet.
     - the ``supply`` rows, to come; ``supply-decoupling`` in ``signoff/pending``
     - no
   * - B7
     - The recorded tank centres were wrong (2.40 and 2.62 GHz in the divider's comment and ``TANK_CENTRE_HZ``), and the in-band tilt follows the Q = 10 tanks with cap_cmim.
     - medium
     - The centring was kept, because staggering the tanks or damping Ld2 traded least gain or noise figure for tilt. The recorded centres now come from AC sweeps (Ld1 2.315 to 2.540 GHz, Ld2 2.295 to 2.525 GHz over the cap_cmim corners), and the droop is budgeted in the cascade line. The least in-band gain rose to 20.39 dB at ``ss_hot``.
     - ``ac`` at every corner and crossing; ``make sizing`` fails where a sweep leaves its recorded centre
     - yes
   * - B8
     - The low-gain attenuation has one good place, at the 50 ohm boundary, and two references sat off their devices' operating points: M2r in triode at ``tt`` and ``ff_cold``, and M3's reference a plain diode, so M3 carried 2.37 to 3.19 mA.
     - medium
     - The pad ahead of M1 and the step after it are chosen on paper (``doc/notes/low-gain-mode.md``) and not built. Each reference now holds its drain at a resistor knee about 0.33 V below ``vdd`` by a small loop, so M2r is saturated (93 mV or more over its saturation voltage at the locked corners, 42 mV at ``ff_hot_low``) and M3's replica sits near M3's Vds. With M3 at 24 fingers and its reference at 10 copies of 20 uA, M3 carries 2.49 to 3.03 mA over the corners and crossings (2.83 mA at ``tt``). The loops hold 60 degrees of phase margin or more on the extracted leaf at ten corners (``doc/notes/reference-operating-point.md``).
     - ``headroom`` at every corner; ``bias_iout`` in ``signoff/core.toml`` and ``signoff/crossings.toml``; the low-gain rows, to come
     - references yes; low gain no, ``low-gain-mode`` in ``signoff/pending``
   * - Q1
     - The pi pad of 5.1 to 6.7 dB is short of the 8 dB that M1 needs ahead of it when cold.
     - high
     - The pad is chosen on paper for 8.3 to 9.5 dB over the corners (8.96 dB at ``ss_cold``, 8.26 dB at ``ff_cold``), with its off-state loading and the ``sourcepull`` margin estimated at that size (``doc/notes/low-gain-mode.md``). Not built yet.
     - the low-gain compression row and ``sourcepull`` with the pad fitted, to come
     - no
   * - Q2
     - Only the pad's off-state loading was budgeted, not that of the step after M1.
     - high
     - The pad and the cascode steering after M1 were chosen on paper before the third split was coded, and their off-state loading has its own line (0.2 dB, 0.10 of noise factor). By hand they cost 0.16 dB and 0.057 at ``ss_hot``. While they are not built the line has no figure and the ``model`` bench prints it as not judged.
     - ``budget`` row, once the devices are built
     - line yes; figures no
   * - Q3
     - The IIP3 shares and the 16 dB ceiling were judged at ``ff_cold`` alone, which no longer binds.
     - medium
     - Every share is judged at every locked corner, and the sizing loop and the model also run at ff, -40 C, 1.32 V with typical cap_cmim (``ff_cold_typcap`` in ``signoff/crossings.toml``, where the model runs beside the two-tone record), where the gain to M3's gate is highest (14.66 dB by the sizing loop). A run of the model at the seven crossings met every share but one: stage 1's intercept at ``ff_hot_low`` reads -2.60 dBm against its -2 dBm share.
     - ``budget`` in ``signoff/mulvira.toml``; the crossing miss stands in ``signoff/pending`` (``budget-crossings``)
     - corners yes; crossings no
   * - Q4
     - Separate supply returns are invisible to capacitance-only extraction, and the supply wire rings with the decoupling.
     - medium
     - Each return is fed through about 3 ohm of rppd, and the ``supply`` bench gains a noise row (section 6.6 of the architecture). Not built yet.
     - the ``supply`` rows, to come; ``supply-decoupling`` in ``signoff/pending``
     - no
   * - Q5
     - The pad's leg at ``ant``, held off, still loads the transmitter once the pin falls a threshold below its gate.
     - medium
     - The leg at ``ant`` is chosen stacked on paper, so that each device sees about half the pin swing (``doc/notes/low-gain-mode.md``). Not built yet, and ``txpower`` must run with the pad fitted.
     - ``make txpower`` with the pad, to come
     - no
