# ---------------------------------------------------------------- tests/test_model.py
# Block model: fits, two-ports, cascade and bad block records
import math
from pathlib import Path

import numpy as np
import pytest

from mulvira import budget, iip3, model, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
WORK = ROOT / "build" / "budget-work" / "tests" / "model"
STEP = 5e-12
BOLTZMANN = 1.380649e-23
KT0 = BOLTZMANN * 290.0


# ---------------------------------------------------------------- synthetic tones
def tone(amplitude, phase=0.3, periods=6, step=STEP, start=10e-9):
    """A tone record of whole periods at 2.44 GHz."""
    time = start + step * np.arange(round(periods / model.FREQUENCY / step))
    return time, amplitude * np.cos(2 * math.pi * model.FREQUENCY * time + phase)


def polynomial_phasors(a1, a3, amplitudes):
    """Input and output phasors of y = a1 x + a3 x^3, from sampled records."""
    inputs, outputs = [], []
    for amplitude in amplitudes:
        time, values = tone(amplitude)
        inputs.append(model.phasor(time, values))
        outputs.append(model.phasor(time, a1 * values + a3 * values ** 3))
    return inputs, outputs


AMPLITUDES = (0.05, 0.1, 0.2, 0.3, 0.4)


def cubic_iip3_dbm(a1, a3):
    return model.amplitude_dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


# ---------------------------------------------------------------- fit
def test_phasor_reads_amplitude_and_phase():
    time, values = tone(0.25, phase=0.7)
    found = model.phasor(time, values + 0.6 + 0.01 * np.cos(4 * math.pi * model.FREQUENCY * time))
    assert abs(found) == pytest.approx(0.25, rel=1e-6)
    assert np.angle(found) == pytest.approx(0.7, abs=1e-6)


def test_fit_recovers_a_known_cubic():
    coefficients = model.fit(*polynomial_phasors(10, -2, AMPLITUDES))
    assert coefficients["a1"] == pytest.approx(10, abs=1e-6)
    assert coefficients["a3"] == pytest.approx(-2, abs=1e-6)
    figures = model.block_figures(coefficients)
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-6)

    # sqrt(4/3 * 10 / 2) = 2.582 V at the block input, 18.24 dBm at 50 ohm
    assert figures["iip3_dbm"] == pytest.approx(18.239, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(10, -2), abs=1e-6)


def test_doubled_a3_reads_3_db_lower():
    single = model.block_figures(model.fit(*polynomial_phasors(10, -2, AMPLITUDES)))
    double = model.block_figures(model.fit(*polynomial_phasors(10, -4, AMPLITUDES)))
    assert single["iip3_dbm"] - double["iip3_dbm"] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_expansion_reads_like_compression():
    compressing = model.block_figures(model.fit(*polynomial_phasors(10, -2, AMPLITUDES)))
    expanding = model.block_figures(model.fit(*polynomial_phasors(10, 2, AMPLITUDES)))
    assert expanding["iip3_dbm"] == pytest.approx(compressing["iip3_dbm"], abs=1e-6)


def test_linear_block_has_no_intercept():
    assert model.block_figures({"a1": 2.0, "a3": 0.0})["iip3_dbm"] == math.inf
    assert model.intercept([math.inf, 10.0]) == pytest.approx(10.0)


def test_fit_needs_a_level_more_than_its_coefficients():
    with pytest.raises(model.ModelError, match="need 4 or more"):
        model.fit(*polynomial_phasors(10, -2, AMPLITUDES[:3]))
    with pytest.raises(model.ModelError, match="need 5 or more"):
        model.fit(*polynomial_phasors(10, -2, AMPLITUDES[:4]), order=7)


def test_fit_to_a7_recovers_a_known_septic():
    # y = 10 x - 2 x^3 + 3 x^5 - 4 x^7, each coefficient within 1e-6
    amplitudes = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5)
    inputs, outputs = [], []
    for amplitude in amplitudes:
        time, values = tone(amplitude)
        inputs.append(model.phasor(time, values))
        outputs.append(model.phasor(time, 10 * values - 2 * values ** 3 + 3 * values ** 5 - 4 * values ** 7,
                                    harmonics=7))
    found = model.fit(inputs, outputs, order=7)
    assert [found[key] for key in ("a1", "a3", "a5", "a7")] == pytest.approx([10, -2, 3, -4], abs=1e-6)


# ---------------------------------------------------------------- tone records
def write_records(folder, block, columns_of, levels=None, periods=6, start=10e-9):
    """wrdata tone records of a block at each level, and the log lines that name them."""
    lines = []
    levels = model.levels_of(block) if levels is None else levels
    for index, level in enumerate(levels):
        amplitude = model.available_amplitude(level)
        time = start + STEP * np.arange(round(periods / model.FREQUENCY / STEP))
        columns = columns_of(time, amplitude)
        names = list(dict.fromkeys(("v(src)", block["input"], block["output"])))
        rows = [" time " + " ".join(names)]
        rows += [" ".join(f"{value:.12e}" for value in (moment, *(columns[name][row] for name in names)))
                 for row, moment in enumerate(time)]
        (folder / f"tone{index}.txt").write_text("\n".join(rows) + "\n")
        lines.append(f"tone record tone{index}.txt level_dbm {level} points {len(time)}")
    return "\n".join(lines) + "\n"


def wave(time, amplitude, phase=0.0):
    return amplitude * np.cos(2 * math.pi * model.FREQUENCY * time + phase)


def test_switch_gain_is_taken_against_half_the_source(tmp_path):
    # the EMF is twice the available voltage, and lna_in carries 0.8 of the latter
    block = model.BLOCKS[0]
    log = write_records(tmp_path, block, lambda time, amplitude: {
        "v(src)": wave(time, 2 * amplitude), "v(lna_in)": wave(time, 0.8 * amplitude, -0.4)})
    figures = model.tone_figures(model.tone_levels(tmp_path, log, block))
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(0.8), abs=1e-6)


def test_stage1_gain_is_read_from_lna_in_not_the_source(tmp_path):
    # the source EMF is 1.5 times lna_in, and M3's gate carries 4 times lna_in
    block = model.BLOCKS[1]
    log = write_records(tmp_path, block, lambda time, amplitude: {
        "v(src)": wave(time, 1.5 * amplitude), "v(lna_in)": wave(time, amplitude, 0.2),
        "v(g3)": wave(time, 4 * amplitude, 1.1)})
    figures = model.tone_figures(model.tone_levels(tmp_path, log, block))
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(4), abs=1e-6)


def test_stage2_gain_is_read_from_gate_to_output(tmp_path):
    block = model.BLOCKS[2]
    log = write_records(tmp_path, block, lambda time, amplitude: {
        "v(src)": wave(time, 3 * amplitude), "v(g3)": wave(time, amplitude),
        "v(rfout)": wave(time, 5 * amplitude, 2.0)})
    figures = model.tone_figures(model.tone_levels(tmp_path, log, block))
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(5), abs=1e-6)


def test_settling_at_the_start_of_a_record_is_left_out(tmp_path):
    # 20 periods, the output 50 % high at first and settled after about 12
    block = model.BLOCKS[1]

    def settling(time, amplitude):
        start = time - time[0]
        envelope = 1 + 0.5 * np.exp(-start / 0.4e-9)
        return {"v(src)": wave(time, 2 * amplitude), "v(lna_in)": wave(time, amplitude),
                "v(g3)": wave(time, 3 * amplitude) * envelope}

    log = write_records(tmp_path, block, settling, periods=20, start=0.0)
    figures = model.tone_figures(model.tone_levels(tmp_path, log, block))
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(3), abs=1e-4)


def test_record_shorter_than_the_periods_read_fails():
    time, values = tone(0.1, periods=4)
    with pytest.raises(model.ModelError, match="under 6"):
        model.whole_periods(time, values)


def test_intercept_is_taken_against_the_source(tmp_path):
    # a cubic from the source EMF to the output: y = 2 x - 8 x^3 of x = EMF
    block = model.BLOCKS[1]
    log = write_records(tmp_path, block, lambda time, amplitude: {
        "v(src)": wave(time, 10 * amplitude), "v(lna_in)": wave(time, 5 * amplitude),
        "v(g3)": 2 * wave(time, 10 * amplitude) - 8 * wave(time, 10 * amplitude) ** 3})
    figures = model.tone_figures(model.tone_levels(tmp_path, log, block))
    assert figures["iip3_source_dbm"] == pytest.approx(cubic_iip3_dbm(2, -8), abs=0.01)


# ---------------------------------------------------------------- two-ports
def pad_matrix(series, shunt):
    """ABCD of a T pad of two series arms and one shunt arm, by hand."""
    return np.array([[1 + series / shunt, series * (2 + series / shunt)],
                     [1 / shunt, 1 + series / shunt]], dtype=complex)


def transconductor_matrix(gm, rin, rout):
    """ABCD of a shunt input resistor, a transconductance and a shunt output resistor."""
    return np.array([[-1 / (gm * rout), -1 / gm],
                     [-1 / (gm * rin * rout), -1 / (gm * rin)]], dtype=complex)


def test_two_drives_give_the_pad_matrix():
    matrix = pad_matrix(10.0, 100.0)
    outputs = {"v2": np.array([0.3571, 21.43]), "i2": np.array([0.007143, -0.5714])}
    ports = matrix @ np.stack([outputs["v2"], outputs["i2"]])
    forward = {"v1": ports[0, :1], "i1": ports[1, :1], "v2": outputs["v2"][:1], "i2": outputs["i2"][:1]}
    reverse = {"v1": ports[0, 1:], "i1": ports[1, 1:], "v2": outputs["v2"][1:], "i2": outputs["i2"][1:]}
    assert model.chain_matrix(forward, reverse)[0] == pytest.approx(matrix)


def test_dependent_drives_fail():
    drive = {"v1": np.array([1.0]), "i1": np.array([0.01]), "v2": np.array([0.5]), "i2": np.array([0.01])}
    with pytest.raises(model.ModelError, match="not independent"):
        model.chain_matrix(drive, {key: 2 * value for key, value in drive.items()})


# An unmatched pad, so that a block fed from 50 ohm in place of the pad's
# output (74.4 ohm), or an available gain taken at 50 ohm, moves a figure.
PAD = (30.0, 100.0)
GM, RIN, ROUT, STAGE2_OHM, STAGE2_GAIN = 20e-3, 100.0, 150.0, 200.0, 2.0


def analytic_chain(load=STAGE2_OHM):
    switch = pad_matrix(*PAD)[None]
    stage1 = transconductor_matrix(GM, RIN, ROUT)[None]
    stage2 = {"zin": np.array([load], dtype=complex), "gain": np.array([STAGE2_GAIN], dtype=complex)}
    return model.linear_cascade(switch, stage1, stage2)


def hand_gains(load=STAGE2_OHM):
    """Pad into RIN from 50 ohm against half the EMF, then gm into ROUT || load, then 2."""
    series, shunt = PAD
    right = series + RIN
    middle = shunt * right / (shunt + right)
    switch = 2 * middle / (50 + series + middle) * RIN / right
    stage1 = GM * ROUT * load / (ROUT + load)
    return switch, stage1, STAGE2_GAIN


def test_cascade_of_a_pad_and_a_transconductor_matches_the_hand_result():
    linear = analytic_chain()
    expected = 20 * math.log10(np.prod(hand_gains()))
    assert 20 * math.log10(abs(linear["gain"][0])) == pytest.approx(expected, abs=0.01)
    assert linear["zin1"][0] == pytest.approx(RIN)
    assert linear["zout1"][0] == pytest.approx(ROUT)


def test_termination_error_moves_the_prediction_as_the_equations_give():
    # stage 2's input read 10 % high: stage 1 drives ROUT || 220 instead of ROUT || 200
    right, wrong = analytic_chain(), analytic_chain(1.1 * STAGE2_OHM)
    moved = 20 * math.log10(abs(wrong["gain"][0] / right["gain"][0]))
    assert moved == pytest.approx(20 * math.log10(hand_gains(1.1 * STAGE2_OHM)[1] / hand_gains()[1]), abs=1e-9)
    assert moved == pytest.approx(0.3452, abs=1e-3)


def test_available_gain_of_the_unmatched_pad():
    # open-circuit transfer 100 / 180 from 50 ohm, output 30 + 100 || 80 ohm
    series, shunt = PAD
    output = series + shunt * (50 + series) / (shunt + 50 + series)
    assert output == pytest.approx(74.444, abs=1e-3)
    expected = (shunt / (50 + series + shunt)) ** 2 * 50 / output
    linear = analytic_chain()
    assert linear["available"][0][0] == pytest.approx(expected, rel=1e-9)
    assert linear["zout_switch"][0] == pytest.approx(output, rel=1e-9)


def test_stage1_available_gain_is_taken_at_the_pad_output():
    # gm into ROUT from the pad's output, not from 50 ohm
    series, shunt = PAD
    source = series + shunt * (50 + series) / (shunt + 50 + series)
    expected = (GM * ROUT * RIN / (source + RIN)) ** 2 * source / ROUT
    assert analytic_chain()["available"][1][0] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.4678, abs=1e-3)


def test_friis_with_available_gains():
    total, added = model.friis([2.0, 3.0, 5.0], [0.5, 10.0])
    assert added == pytest.approx([1.0, 4.0, 0.8])
    assert total == pytest.approx(6.8)


def test_wrong_tone_gain_between_the_equivalents_fails():
    linear = {"centre": {"gains": (0.8, 4.0, 5.0), "available": (0.5, 10.0),
                         "emf": (1.0, 0.9, 3.0), "zin1": 50.0, "zin2": 50.0,
                         "zout_switch": 50.0, "zout1": 50.0}}
    phasors = polynomial_phasors(1.0, -0.01, AMPLITUDES)
    good = [[(level, x / 1, x, 0.8 * y) for level, x, y in zip(range(len(AMPLITUDES)), *phasors)],
            [(level, x, x, 4 * y) for level, x, y in zip(range(len(AMPLITUDES)), *phasors)],
            [(level, x, x, 5 * y) for level, x, y in zip(range(len(AMPLITUDES)), *phasors)]]
    model.block_results(linear, [1e-9, 1e-9, 1e-9], good)
    off = [good[0], [(level, x, x, 4.5 * y) for level, x, y in zip(range(len(AMPLITUDES)), *phasors)], good[2]]
    with pytest.raises(model.ModelError, match="termination is wrong"):
        model.block_results(linear, [1e-9, 1e-9, 1e-9], off)


# ---------------------------------------------------------------- analytic blocks through ngspice
BLOCK_DROPS = (".include", "xblock", "xctrl", "xbias", "xdecap", "rfeed", "venb ", "vtxb ", "vrfout ")

# a cubic pad, a cubic transconductor and a cubic voltage amplifier in place of the blocks
# Each intercept lies about 25 dB over its block's top level, where a3 is read
# well above the records' numerical floor. The cubes are written as products,
# because ngspice takes v^3 of a negative v as |v|^3 (-0.5^3 reads +0.125 in
# an operating point).
SWITCH_INTERCEPT_DBM = model.BLOCKS[0]["top_dbm"] + 25
STAGE1_INTERCEPT_V = model.available_amplitude(model.BLOCKS[1]["top_dbm"] + 25) * 0.637
STAGE2_INTERCEPT_V = model.available_amplitude(model.BLOCKS[2]["top_dbm"] + 25) * 0.637 * 1.714

# The pad's cubic current at its middle node acts through 100 || 80 || 130 ohm,
# and the middle node carries 2 x 56.52 / 136.52 of half the antenna EMF.
PAD_MIDDLE_OHM = 1 / (1 / PAD[1] + 1 / (50 + PAD[0]) + 1 / (PAD[0] + RIN))
PAD_MIDDLE_GAIN = 2 * (PAD[1] * (PAD[0] + RIN) / (PAD[1] + PAD[0] + RIN)) / (
    50 + PAD[0] + PAD[1] * (PAD[0] + RIN) / (PAD[1] + PAD[0] + RIN))
PAD_CUBIC = 4 / (3 * PAD_MIDDLE_OHM * PAD_MIDDLE_GAIN ** 2 * model.available_amplitude(SWITCH_INTERCEPT_DBM) ** 2)
STAGE1_CUBIC = 4 / 3 * GM / STAGE1_INTERCEPT_V ** 2
STAGE2_CUBIC = 4 / 3 * STAGE2_GAIN / STAGE2_INTERCEPT_V ** 2

ANALYTIC = (
    f"Rpad1 ant middle {PAD[0]}\nRpad2 middle 0 {PAD[1]}\nRpad3 middle lna_in {PAD[0]}\n"
    f"Bpad middle 0 i = {PAD_CUBIC:.9g}*v(middle)*v(middle)*v(middle)\n",
    f"Rin lna_in 0 {RIN}\nBgm g3 0 i = {GM}*v(lna_in) - {STAGE1_CUBIC:.9g}*v(lna_in)*v(lna_in)*v(lna_in)\n"
    f"Rout g3 0 {ROUT}\n",
    f"Rin2 g3 0 {STAGE2_OHM}\nBamp rfout 0 v = {STAGE2_GAIN}*v(g3) - {STAGE2_CUBIC:.9g}*v(g3)*v(g3)*v(g3)\n"
    f"Rl rfout 0 1k\n",
)


def analytic_benches():
    benches = []
    for (title, body, _), circuit in zip(model.committed_benches()[:-1], ANALYTIC):
        kept = [line for line in body.splitlines() if not line.lower().startswith(BLOCK_DROPS)]
        benches.append((title, circuit + "\n".join(kept) + "\n", ()))
    chain = "".join(ANALYTIC)
    control = model.AC_BODY[len(model.CHAIN):]
    benches.append(("analytic chain", chain + control, ()))
    return benches


@pytest.fixture(scope="module")
def analytic():
    folder = WORK / "analytic"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("* 290 K, so that every resistor's noise is the reference's\n.temp 16.85\n.param vdd=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    files = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder}
    return model.evaluate(files, workers=2, benches=analytic_benches())


def test_analytic_cascade_gain_within_0_01_db(analytic):
    expected = 20 * math.log10(np.prod(hand_gains()))
    assert analytic["figures"]["gain_db"] == pytest.approx(expected, abs=0.01)
    assert analytic["figures"]["gain_error_db"] == pytest.approx(0.0, abs=0.01)
    for block, gain in zip(analytic["blocks"], hand_gains()):
        assert block["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_analytic_terminations_come_from_the_neighbours(analytic):
    series, shunt = PAD
    pad_out = series + shunt * (50 + series) / (shunt + 50 + series)
    assert analytic["blocks"][0]["load"] == pytest.approx(RIN * 1e6 / (RIN + 1e6), rel=1e-4)
    assert analytic["blocks"][1]["source"] == pytest.approx(pad_out, rel=1e-4)
    assert analytic["blocks"][1]["load"] == pytest.approx(STAGE2_OHM, rel=1e-4)
    assert analytic["blocks"][2]["source"] == pytest.approx(ROUT, rel=1e-4)


def test_analytic_noise_figure_by_friis(analytic):
    series, shunt = PAD
    rs1 = series + shunt * (50 + series) / (shunt + 50 + series)
    rin1 = RIN * 1e6 / (RIN + 1e6)
    open_pad = shunt / (50 + series + shunt)
    pad_available = open_pad ** 2 * 50 / rs1
    factor_pad = 1 / pad_available
    factor1 = 1 + rs1 / RIN + ((rs1 + rin1) / (GM * rin1)) ** 2 / (ROUT * rs1)
    available1 = (GM * ROUT * rin1 / (rs1 + rin1)) ** 2 * rs1 / ROUT
    factor2 = 1 + ROUT / STAGE2_OHM
    total = factor_pad + (factor1 - 1) / pad_available + (factor2 - 1) / (pad_available * available1)
    assert analytic["figures"]["nf_db"] == pytest.approx(10 * math.log10(total), abs=0.01)
    assert analytic["blocks"][0]["factor"] == pytest.approx(factor_pad, rel=1e-3)


def test_analytic_intercepts_referred_to_the_antenna(analytic):
    switch, stage1, _ = hand_gains()
    stage1_dbm = model.amplitude_dbm(STAGE1_INTERCEPT_V / switch)
    stage2_dbm = model.amplitude_dbm(STAGE2_INTERCEPT_V / (switch * stage1))
    blocks = analytic["blocks"]
    assert blocks[1]["iip3_dbm"] == pytest.approx(stage1_dbm, abs=0.1)
    assert blocks[2]["iip3_dbm"] == pytest.approx(stage2_dbm, abs=0.1)
    assert blocks[0]["iip3_dbm"] == pytest.approx(SWITCH_INTERCEPT_DBM, abs=0.1)
    expected = model.intercept([SWITCH_INTERCEPT_DBM, stage1_dbm, stage2_dbm])
    assert analytic["figures"]["iip3_dbm"] == pytest.approx(expected, abs=0.1)

    # every cubic compresses in phase, so the phased sum is the in-phase one
    assert analytic["figures"]["iip3_phased_dbm"] == pytest.approx(expected, abs=0.1)
    for found in blocks:
        assert found["margin_db"] >= model.INTERCEPT_MARGIN_DB
        assert abs(found["a7_shift_db"]) <= model.A7_SHIFT_DB


# ---------------------------------------------------------------- cascade and budget
def block(name, gain_db, iip3_dbm, added=0.1):
    return {"name": name, "gain_db": gain_db, "iip3_dbm": iip3_dbm, "added": added}


def test_intercepts_add_reciprocally_at_the_antenna():
    result = model.cascade([block("switch and ESD", 10.0, 0.0),
                            block("stage 1 to M3's gate", 6.0, 0.0),
                            block("stage 2", 0.0, 100.0)])
    assert result["iip3_dbm"] == pytest.approx(-10 * math.log10(2), abs=0.01)
    assert result["gain_db"] == pytest.approx(16.0)


def test_phased_sum_of_known_distortions():
    # two blocks of 0 dBm each at the antenna: in phase -3.01 dBm, in
    # quadrature -1.51 dBm, opposed no third-order term left
    size = 1 / model.available_amplitude(0.0) ** 2
    assert model.phased_intercept([-size, -size]) == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert model.phased_intercept([-size, 1j * size]) == pytest.approx(-5 * math.log10(2), abs=1e-9)
    assert model.phased_intercept([-size, size]) == math.inf
    assert model.intercept([0.0, 0.0]) == pytest.approx(model.phased_intercept([-size, -size]), abs=1e-9)


def test_referred_distortion_of_a_known_cubic():
    # a3 / a1 = -0.2 at the block's source, 6 dB of EMF gain ahead of it
    found = model.referred_distortion({"a1": 10.0, "a3": -2.0}, 2.0)
    assert found == pytest.approx(-0.6)
    single = model.block_figures({"a1": 10.0, "a3": -2.0})["iip3_dbm"] - 20 * math.log10(2.0)
    assert model.phased_intercept([found]) == pytest.approx(single, abs=1e-9)


def test_gain_and_intercept_errors_carry_their_sign():
    blocks = [block("switch and ESD", -1.0, 20), block("stage 1 to M3's gate", 12.0, 0),
              block("stage 2", 13.0, 10)]
    result = model.cascade(blocks)
    assert model.gain_error(result, 23.0) == pytest.approx(1.0)
    assert model.gain_error(result, 25.0) == pytest.approx(-1.0)
    assert iip3.error_db(result["iip3_dbm"], result["iip3_dbm"] - 1) == pytest.approx(1.0)
    assert iip3.error_db(result["iip3_dbm"], result["iip3_dbm"] + 1) == pytest.approx(-1.0)


def test_misses_judge_the_blocks_against_the_budget_split():
    blocks = [{**block("switch and ESD", -1.5, 25, added=0.1), "available_gain": 10 ** -0.05},
              {**block("stage 1 to M3's gate", 13.0, 0, added=0.6), "available_gain": 20.0},
              {**block("stage 2", 10.0, -5, added=0.3), "available_gain": None}]
    assert model.misses(blocks) == budget.misses(blocks)
    assert model.misses(blocks)[0] == 0
    blocks[1]["gain_db"] = 11.0
    count, found, unbuilt = model.misses(blocks)
    assert count == 1 and found[0].startswith("antenna to M3's gate gain_db")
    assert unbuilt == ["low-gain devices, off"]


# ---------------------------------------------------------------- equivalents and deck edits
@pytest.mark.parametrize("impedance, expected", [
    (50 - 20j, {"src_r": 50.0, "src_l": 0.0, "src_c": 1 / (2 * math.pi * 2.44e9 * 20)}),
    (30 + 15j, {"src_r": 30.0, "src_l": 15 / (2 * math.pi * 2.44e9), "src_c": 1.0}),
])
def test_equivalent_of_both_signs(impedance, expected):
    assert model.equivalent("src", impedance) == pytest.approx(expected)


def test_equivalent_of_a_resistance_takes_the_stand_in():
    # a reactance of -1e-21 ohm from rounding must not become a 7e10 F capacitor
    assert model.equivalent("src", 74.4 - 1e-21j) == pytest.approx({"src_r": 74.4, "src_l": 0.0, "src_c": 1.0})


def test_equivalent_without_resistance_fails():
    with pytest.raises(model.ModelError, match="no positive resistance"):
        model.equivalent("load", -2 + 10j)


def test_params_and_control_are_replaced_once():
    body = ".param src_r=50 load_r=50 emf=0\nR1 a b {src_r}\n.control\nop\n.endc\n"
    changed = model.with_control(model.with_params(body, {"src_r": 12.5}), ".control\ntran 1n 2n\n.endc")
    assert ".param src_r=12.5 load_r=50" in changed and "tran 1n 2n" in changed and "\nop\n" not in changed
    with pytest.raises(model.ModelError, match="found 0 times"):
        model.with_params(body, {"src_l": 1e-9})
    with pytest.raises(model.ModelError, match="no .control"):
        model.with_control("R1 a b 1\n", ".control\n.endc")


# ---------------------------------------------------------------- bad block output
@pytest.mark.parametrize("case, message", [
    ("garbled", "not a number"),
    ("truncated", "truncated"),
    ("missing", "no record"),
])
def test_bad_tone_record_fails(case, message):
    folder = CASES / case
    with pytest.raises(model.ModelError, match=message):
        model.tone_levels(folder, (folder / "block1.log").read_text(), model.BLOCKS[1], (-36,))


def test_missing_level_fails():
    folder = CASES / "truncated"
    with pytest.raises(model.ModelError, match="expected tone records"):
        model.tone_levels(folder, (folder / "block1.log").read_text(), model.BLOCKS[1])


def test_garbled_port_record_fails():
    folder = CASES / "ports_garbled"
    with pytest.raises(model.ModelError, match="not a number"):
        model.two_port(folder, (folder / "ports1.log").read_text())


def test_port_record_of_one_drive_fails_for_a_two_port():
    folder = CASES / "ports_one_drive"
    with pytest.raises(model.ModelError, match="one drive, expected two"):
        model.two_port(folder, (folder / "ports1.log").read_text())


def test_noise_run_without_its_density_fails():
    with pytest.raises(model.ModelError, match="inoise_spectrum is missing"):
        model.input_density((CASES / "noise_missing.log").read_text(), "stage 1")


def test_failed_block_bench_prints_no_figure(monkeypatch, capsys, tmp_path):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / key
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def garbled(name, title, body, files, parts):
        folder = CASES / "ports_garbled"
        return folder, (folder / "ports1.log").read_text()

    monkeypatch.setattr(model, "simulate", garbled)
    assert model.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model:" in captured.err and "not a number" in captured.err


def test_model_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER is not set" in captured.err


def test_model_names_no_node_inside_the_whole_chain():
    # a figure read from inside the whole chain would agree with it by construction
    assert "xdut." not in (ROOT / "mulvira" / "model.py").read_text()


# ---------------------------------------------------------------- whole-chain AC
def test_known_impedances_give_known_reflection():
    # 100 and 25 ohm both reflect a third of the wave, 50 + 50j ohm 1/sqrt(5)
    assert model.reflection_db(100.0) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    assert model.reflection_db(25.0) == pytest.approx(-9.5424, abs=1e-4)
    assert model.reflection_db(50 + 50j) == pytest.approx(10 * math.log10(1 / 5), abs=1e-9)


def chain_record(folder, rfout, ant, points=model.BAND_POINTS, cut=0):
    """A wrdata AC record of the band with the source at 1 V, and its log line."""
    frequency = np.linspace(*model.BAND_HZ, points)
    lines = [" frequency v(src) v(src) v(ant) v(ant) v(rfout) v(rfout)"]
    for index, value in enumerate(frequency):
        columns = (value, 1.0, 0.0, ant.real, ant.imag, rfout[index].real, rfout[index].imag)
        lines.append(" ".join(f"{column:.9e}" for column in columns))
    text = "\n".join(lines[:len(lines) - cut]) + "\n"
    (folder / "chain.txt").write_text(text)
    return f"ac record chain.txt points {points}\n"


def test_chain_figures_read_centre_gain_least_gain_and_s11(tmp_path):
    # 20 dB at the centre falling to 18 dB at the top edge, 100 ohm at the port
    gain_db = 20 - np.concatenate([np.linspace(1.0, 0.0, 9), np.linspace(0.25, 2.0, 8)])
    rfout = 0.5 * 10 ** (gain_db / 20) * np.exp(1j * 0.4)
    log = chain_record(tmp_path, rfout, 2 / 3 + 0j)
    figures = model.chain_figures(model.chain_record(tmp_path, log))
    assert figures["chain_gain_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["chain_gain_min_db"] == pytest.approx(18.0, abs=1e-6)
    assert figures["chain_s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)


@pytest.mark.parametrize("cut, garble, message", [
    (1, None, "truncated"),
    (0, ("1.000000000e+00", "1.0000x0000e+00"), "not a number"),
    (0, (" v(ant) v(ant)", " v(ant)"), "complex pairs"),
])
def test_bad_chain_record_fails(tmp_path, cut, garble, message):
    rfout = np.full(model.BAND_POINTS, 5.0 + 0j)
    log = chain_record(tmp_path, rfout, 0.5 + 0j, cut=cut)
    if garble:
        path = tmp_path / "chain.txt"
        path.write_text(path.read_text().replace(*garble, 1))
    with pytest.raises(model.ModelError, match=message):
        model.chain_record(tmp_path, log)


def test_chain_record_off_the_band_fails(tmp_path):
    log = chain_record(tmp_path, np.full(16, 5.0 + 0j), 0.5 + 0j, points=16)
    with pytest.raises(model.ModelError, match="band centre"):
        model.chain_figures(model.chain_record(tmp_path, log))


def test_chain_run_prints_a_known_load(tmp_path):
    # the model's own AC control lines on 100 ohm and 1 pF behind the 50 ohm port
    circuit = (ROOT / "tests" / "cases" / "yield" / "ac" / "load.cir").read_text()
    control = model.AC_BODY[model.AC_BODY.index(".control"):]
    log = spice.run(circuit + control + ".end\n", tmp_path, "load")
    columns = model.chain_record(tmp_path, log)
    omega = 2 * math.pi * columns["frequency"]
    load = 1 / (1 / 100 + 1j * omega * 1e-12)
    expected = 20 * np.log10(np.abs((load - 50) / (load + 50)))
    figures = model.chain_figures(columns)
    assert figures["chain_s11_db"] == pytest.approx(expected.max(), abs=1e-3)
    assert figures["chain_gain_db"] == pytest.approx(
        20 * math.log10(abs(2 * load[8] / (load[8] + 50))), abs=0.02)


# ---------------------------------------------------------------- level plan on a known polynomial
POLYNOMIAL = CASES / "polynomial.cir"


def polynomial_run(folder, over_top_db):
    """The polynomial block through the model's own level plan, its intercept over_top_db over the top level."""
    block = {"name": "polynomial", "input": "v(src)", "output": "v(out)", "halve": False,
             "top_dbm": model.BLOCKS[1]["top_dbm"]}
    levels = model.levels_of(block)
    emfs = [2 * model.available_amplitude(level) for level in levels]
    intercept_v = model.available_amplitude(model.amplitude_dbm(max(emfs)) + over_top_db)
    body = POLYNOMIAL.read_text().replace("intercept_v=1", f"intercept_v={intercept_v:.9g}")
    deck = body + model.noise_tone_control(block, levels, emfs) + ".end\n"
    log = spice.run(deck, folder, "polynomial")
    return model.tone_figures(model.tone_levels(folder, log, block)), intercept_v


def test_polynomial_with_fifth_and_seventh_order_reads_its_a3(tmp_path):
    # The intercept lies just over the least margin that the check allows,
    # where the fifth- and seventh-order terms bias a3 most.
    figures, intercept_v = polynomial_run(tmp_path, model.INTERCEPT_MARGIN_DB + 1)
    model.check_levels("polynomial", figures)
    a3 = figures["coefficients"]["a3"]
    assert 20 * math.log10(abs(a3) / (4 / 3 / intercept_v ** 2)) == pytest.approx(0, abs=0.1)
    assert np.real(a3) < 0
    assert figures["iip3_source_dbm"] == pytest.approx(model.amplitude_dbm(intercept_v), abs=0.1)


def test_levels_near_the_intercept_fail_the_checks():
    # 16 dB under, as the first plan's top level lay under the chain's intercept
    figures = {"margin_db": 16.0, "top_source_dbm": -20.0, "iip3_source_dbm": -4.0, "a7_shift_db": 0.0}
    with pytest.raises(model.ModelError, match="less than 20 dB"):
        model.check_levels("stage 1", figures)
    figures = {"margin_db": 25.0, "top_source_dbm": -30.0, "iip3_source_dbm": -5.0, "a7_shift_db": -0.15}
    with pytest.raises(model.ModelError, match="moves by -0.150 dB"):
        model.check_levels("stage 1", figures)
    figures["margin_db"] = math.nan
    with pytest.raises(model.ModelError, match="under its intercept"):
        model.check_levels("stage 1", figures)


# ---------------------------------------------------------------- tone start
RAMP = CASES / "ramp.cir"


def test_raised_cosine_start_leaves_no_slow_offset(tmp_path):
    # A sine switched on at t = 0 holds emf / (omega tau) on a single pole,
    # decaying as exp(-t / tau), which the window average must read.
    log = spice.run(RAMP.read_text(), tmp_path, "ramp")
    omega, tau, start, stop = 2 * math.pi * 2.44e9, 20e3 * 2e-12, 10e-9, 12.459e-9
    expected = tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start) / (omega * tau)
    found = spice.figures(log)
    assert found["step_dc"] == pytest.approx(expected, rel=0.02)
    assert abs(found["ramp_dc"]) < expected / 100


def test_block_testbenches_start_their_tone_over_the_ramp():
    for block in model.BLOCKS:
        text = (spice.ROOT / block["deck"]).read_text()
        assert "Btone tone 0 v = {emf} * sin(2 * pi * 2.44e9 * time) * (time < 3e-9" in text
        assert "sin(0 {emf}" not in text


def test_model_prints_a_failed_level_check_as_a_figure_and_writes_no_record(tmp_path, monkeypatch, capsys):
    files = {"SIGNOFF_DIR": tmp_path}
    blocks = [{"name": name, "gain_db": 10.0, "factor": 1.1, "available_gain": None, "added": 0.1,
               "iip3_dbm": 10.0, "source": complex(50), "iip3_source_dbm": 10.0, "top_source_dbm": -15.0,
               "margin_db": 25.0, "a3_db": -20.0, "a7_shift_db": 0.0, "distortion": complex(-1e-3)}
              for name in budget.STAGES]
    found = {"blocks": blocks, "result": {"iip3_dbm": 0.0, "iip3_phased_dbm": 0.0}, "missed": [], "unbuilt": [],
             "figures": {"iip3_dbm": 0.0, "budget_misses": 0, "gain_error_db": 0.0, "gain_db": 30.0,
                         "chain_gain_db": 30.0, "level_problems": 1},
             "problems": ["stage 2: top level -10.33 dBm lies 19.52 dB under its intercept"]}
    monkeypatch.setattr(model, "signoff_files", lambda: files)
    monkeypatch.setattr(model, "evaluate", lambda given: found)
    assert model.main() == 0
    printed = capsys.readouterr()
    assert spice.figures(printed.out)["level_problems"] == 1
    assert "model: level check: stage 2: top level" in printed.err
    assert not (tmp_path / "model.json").exists()
    with pytest.raises(model.ModelError, match="19.52 dB"):
        model.check_found(found)
