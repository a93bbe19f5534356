# ---------------------------------------------------------------- tests/test_model.py
# Block model fit, cascade, noise shares and failures
import math
from pathlib import Path

import numpy as np
import pytest

from mulvira import budget, iip3, model, spice

CASES = Path(__file__).resolve().parent / "cases" / "model"
STEP = 5e-12


# ---------------------------------------------------------------- synthetic blocks
def tone(amplitude, phase=0.3, periods=6, step=STEP):
    """A tone record of whole periods after 10 ns, at 2.44 GHz."""
    time = 10e-9 + step * np.arange(round(periods / model.FREQUENCY / step))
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


def test_fit_needs_four_levels():
    with pytest.raises(model.ModelError, match="four or more"):
        model.fit(*polynomial_phasors(10, -2, AMPLITUDES[:3]))


# ---------------------------------------------------------------- cascade
def block(name, gain_db, iip3_dbm, added=0.1):
    return {"name": name, "gain_db": gain_db, "iip3_dbm": iip3_dbm, "added": added}


def test_intercepts_add_reciprocally_at_the_antenna():
    # equal intercepts at the antenna: 0 dBm ahead of any gain, 10 dBm behind 10 dB
    result = model.cascade([block("switch and ESD", 10.0, 0.0),
                            block("stage 1 to M3's gate", 6.0, 10.0),
                            block("stage 2", 0.0, 100.0)])
    assert result["iip3_dbm"] == pytest.approx(-10 * math.log10(2), abs=0.01)
    assert result["gain_db"] == pytest.approx(16.0)


def test_added_noise_is_referred_to_each_block_input():
    result = model.cascade([block("switch and ESD", -1.0, 30, added=0.1),
                            block("stage 1 to M3's gate", 10.0, 0, added=0.5),
                            block("stage 2", 6.0, 0, added=0.2)])
    assert result["added"] == pytest.approx(0.8)
    assert result["stages"][2]["added"] == pytest.approx(0.2)
    assert result["stages"][2]["iip3_dbm"] == pytest.approx(-9.0)


def test_gain_and_intercept_errors_carry_their_sign():
    blocks = [block("switch and ESD", -1.0, 20), block("stage 1 to M3's gate", 12.0, 0),
              block("stage 2", 13.0, 10)]
    result = model.cascade(blocks)
    assert model.gain_error(result, 23.0) == pytest.approx(1.0)
    assert model.gain_error(result, 25.0) == pytest.approx(-1.0)
    assert iip3.error_db(result["iip3_dbm"], result["iip3_dbm"] - 1) == pytest.approx(1.0)
    assert iip3.error_db(result["iip3_dbm"], result["iip3_dbm"] + 1) == pytest.approx(-1.0)


def test_misses_count_each_figure_outside_its_allocation():
    # intercepts at each block's own input, 0.5 dB of switch loss ahead of stage 1
    inside = model.cascade([block("switch and ESD", -0.5, 20, added=0.1),
                            block("stage 1 to M3's gate", 12.0, -3, added=0.5),
                            block("stage 2", 6.5, 5, added=0.2)])
    assert model.misses(inside)[0] == 0

    # stage 1 above its window and the switch below its intercept
    outside = model.cascade([block("switch and ESD", -0.5, 3, added=0.1),
                             block("stage 1 to M3's gate", 15.0, -3, added=0.5),
                             block("stage 2", 6.5, 8, added=0.2)])
    count, found = model.misses(outside)
    assert count == 2
    assert any(text.startswith("switch and ESD iip3_dbm") for text in found)
    assert any(text.startswith("stage 1 to M3's gate gain_db") for text in found)


# ---------------------------------------------------------------- noise
def test_noise_shares_are_referred_to_the_source_at_290_k():
    shares = model.noise_shares((CASES / "noise_good.log").read_text())
    source = 4 * model.BOLTZMANN * 290 * 50 * 1.3 ** 2
    assert shares[budget.STAGES[0]] == pytest.approx(0.09e-18 / source, rel=1e-6)
    assert shares[budget.STAGES[1]] == pytest.approx(0.16e-18 / source, rel=1e-6)
    assert shares[budget.STAGES[2]] == pytest.approx(1.44e-18 / source, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("noise_missing.log", "inoise_spectrum"),
    ("noise_garbled.log", "not finite"),
    ("noise_unsummed.log", "sums to"),
    ("noise_stranger.log", "belongs to no block"),
])
def test_bad_noise_log_fails(case, message):
    with pytest.raises(model.ModelError, match=message):
        model.noise_shares((CASES / case).read_text())


# ---------------------------------------------------------------- block-bench output
@pytest.mark.parametrize("case, message", [
    ("garbled", "not a number"),
    ("truncated", "truncated"),
    ("missing", "no record"),
])
def test_bad_tone_record_fails(case, message):
    folder = CASES / case
    with pytest.raises(model.ModelError, match=message):
        model.tone_records(folder, (folder / "tone0.log").read_text(), (-36,))


def test_missing_level_fails():
    folder = CASES / "truncated"
    with pytest.raises(model.ModelError, match="expected tone records"):
        model.tone_records(folder, (folder / "tone0.log").read_text(), (-36, -26))


def test_failed_block_bench_prints_no_figure(monkeypatch, capsys, tmp_path):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / key
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def garbled(name, title, body, files):
        return CASES / "garbled", (CASES / "garbled" / "tone0.log").read_text()

    monkeypatch.setattr(model, "simulate", garbled)
    assert model.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model:" in captured.err and "expected tone records" in captured.err


def test_model_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER is not set" in captured.err


# ---------------------------------------------------------------- whole-chain AC
def test_known_impedances_give_known_reflection():
    # 100 and 25 ohm both reflect a third of the wave, 50 + 50j ohm 1/sqrt(5)
    assert model.reflection_db(100.0) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    assert model.reflection_db(25.0) == pytest.approx(-9.5424, abs=1e-4)
    assert model.reflection_db(50 + 50j) == pytest.approx(10 * math.log10(1 / 5), abs=1e-9)


def test_port_voltage_and_current_give_the_load():
    load = 30 - 40j
    port = load / (load + 50)
    assert model.input_impedance(1.0, port) == pytest.approx(load)
    assert model.input_impedance(2.0, 2 * port) == pytest.approx(load)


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


def test_chain_figures_read_centre_gain_droop_and_s11(tmp_path):
    # 20 dB at the centre falling to 18 dB at the top edge, 100 ohm at the port
    gain_db = 20 - np.concatenate([np.linspace(1.0, 0.0, 9), np.linspace(0.25, 2.0, 8)])
    rfout = 0.5 * 10 ** (gain_db / 20) * np.exp(1j * 0.4)
    log = chain_record(tmp_path, rfout, 2 / 3 + 0j)
    figures = model.chain_figures(model.ac_record(tmp_path, log))
    assert figures["chain_gain_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["droop_db"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)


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
        model.ac_record(tmp_path, log)


def test_chain_record_off_the_band_fails(tmp_path):
    log = chain_record(tmp_path, np.full(16, 5.0 + 0j), 0.5 + 0j, points=16)
    with pytest.raises(model.ModelError, match="band centre"):
        model.chain_figures(model.ac_record(tmp_path, log))


def test_chain_run_prints_a_known_load(tmp_path):
    # the model's own AC control lines on 100 ohm and 1 pF behind the 50 ohm port
    circuit = (CASES.parent / "yield" / "ac" / "load.cir").read_text()
    control = model.AC_BODY[model.AC_BODY.index(".control"):]
    log = spice.run(circuit + control + ".end\n", tmp_path, "load")
    columns = model.ac_record(tmp_path, log)
    omega = 2 * math.pi * columns["frequency"]
    load = 1 / (1 / 100 + 1j * omega * 1e-12)
    expected = 20 * np.log10(np.abs((load - 50) / (load + 50)))
    found = model.reflection_db(model.input_impedance(columns["v(src)"], columns["v(ant)"]))
    assert found == pytest.approx(expected, abs=1e-3)
    figures = model.chain_figures(columns)
    assert figures["s11_db"] == pytest.approx(expected.max(), abs=1e-3)
    assert figures["chain_gain_db"] == pytest.approx(
        20 * math.log10(abs(2 * load[8] / (load[8] + 50))), abs=0.02)
