# ---------------------------------------------------------------- tests/test_noisefig.py
# Noise figure code against pads and bad logs
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mulvira import noisefig, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
WORK = ROOT / "build" / "budget-work" / "tests"

BOLTZMANN = 1.380649e-23


def tee_pad(loss_db, impedance=50.0):
    ratio = 10 ** (loss_db / 20)
    series = impedance * (ratio - 1) / (ratio + 1)
    shunt = 2 * impedance * ratio / (ratio * ratio - 1)
    return series, shunt


def deck_value(deck, name):
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", deck, re.M)
    return float(match.group(1))


def printed(log, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    assert len(values) == 1, f"{name}: {values}"
    return float(values[0])


def thermal(kelvin, ohm):
    return math.sqrt(4 * BOLTZMANN * kelvin * ohm)


def good_log(total=2e-9, referred=1.8e-9, source_ohm=50):
    return (f"source_ohm = {source_ohm}\nsource_noisy = 0\n"
            f"onoise_spectrum = {total}\ninoise_spectrum = {referred}\n")


# ---------------------------------------------------------------- ngspice resistor temperature
@pytest.mark.parametrize("temp", [None, "-40", "85"])
def test_instance_temp_is_read_as_317_kelvin(temp):
    # an instance temp= of 16.85 is taken as 16.85 + 300.15 K whatever .temp
    deck = (CASES / "resistor_temp.sp").read_text()
    if temp:
        deck = deck.replace(".control", f".temp {temp}\n.control")
    log = spice.run(deck, WORK / f"resistor_temp_{temp or 'default'}", "run")

    total = printed(log, "onoise_spectrum")
    assert total == pytest.approx(thermal(317.0, 50) / 2, rel=1e-4)
    assert total != pytest.approx(thermal(290.0, 50) / 2, rel=0.02)


def test_noisy_0_silences_a_resistor():
    deck = (CASES / "resistor_temp.sp").read_text()
    log = spice.run(deck, WORK / "resistor_quiet", "run")
    assert printed(log, "onoise_rhot") == pytest.approx(printed(log, "onoise_spectrum"), rel=1e-6)

    # the same resistor left noisy adds its own 300.15 K share
    deck = deck.replace(" noisy=0", "").replace("onoise_rhot", "onoise_rhot onoise_rquiet")
    log = spice.run(deck, WORK / "resistor_noisy", "run")
    assert printed(log, "onoise_rquiet") == pytest.approx(thermal(300.15, 50) / 2, rel=1e-4)
    expected = math.hypot(thermal(317.0, 50), thermal(300.15, 50)) / 2
    assert printed(log, "onoise_spectrum") == pytest.approx(expected, rel=1e-4)


# ---------------------------------------------------------------- matched pads
@pytest.mark.parametrize("loss_db", [6, 3])
def test_pad_reads_its_loss(loss_db):
    deck = (CASES / f"pad_{loss_db}db.sp").read_text()
    assert "temp=" not in deck and ".temp 16.85" in deck

    series, shunt = tee_pad(loss_db)
    assert deck_value(deck, "rin") == pytest.approx(series, rel=1e-10)
    assert deck_value(deck, "rout") == pytest.approx(series, rel=1e-10)
    assert deck_value(deck, "rshunt") == pytest.approx(shunt, rel=1e-10)

    log = spice.run(deck, WORK / f"pad_{loss_db}db", "run")
    assert abs(noisefig.noise_figure_db(log) - loss_db) < 0.05


def test_hot_pad_reads_its_true_noise_figure():
    deck = (CASES / "pad_6db_hot.sp").read_text()
    assert ".temp 85" in deck
    series, shunt = tee_pad(6)
    assert deck_value(deck, "rshunt") == pytest.approx(shunt, rel=1e-10)

    loss = 10 ** (6 / 10)
    expected_db = 10 * math.log10(1 + (loss - 1) * (85 + 273.15) / 290)
    assert expected_db == pytest.approx(6.70, abs=0.01)
    log = spice.run(deck, WORK / "pad_6db_hot", "run")
    assert abs(noisefig.noise_figure_db(log) - expected_db) < 0.05


def test_source_at_the_pad_temperature_reads_low():
    # the former reading, total over the source's own share at the pad's temperature
    deck = (CASES / "pad_6db_hot.sp").read_text()
    deck = deck.replace("{source_ohm} noisy=0", "{source_ohm}")
    deck = deck.replace("print onoise_spectrum inoise_spectrum", "print onoise_spectrum inoise_spectrum onoise_rsource")
    log = spice.run(deck, WORK / "pad_6db_hot_noisy_source", "run")
    former_db = 20 * math.log10(printed(log, "onoise_spectrum") / printed(log, "onoise_rsource"))
    assert former_db == pytest.approx(6.0, abs=0.05)

    with pytest.raises(noisefig.NoiseFigureError, match="noisy=0"):
        noisefig.noise_figure_db(log)


def test_silent_load_is_silent():
    # with the load noisy the same deck must read higher than the pad's loss
    deck = (CASES / "pad_6db.sp").read_text()
    noisy_load = deck.replace("50 noisy=0", "50")
    assert noisy_load != deck and "{source_ohm} noisy=0" in noisy_load
    log = spice.run(noisy_load, WORK / "pad_noisy_load", "run")
    assert noisefig.noise_figure_db(log) > 6.5


def test_command_line_reads_the_log():
    log = spice.run((CASES / "pad_6db.sp").read_text(), WORK / "pad_cli", "run")
    done = subprocess.run([sys.executable, "-m", "mulvira.noisefig", str(WORK / "pad_cli" / "run.log")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)
    assert figures["nf_db"] == pytest.approx(noisefig.noise_figure_db(log), abs=1e-3)
    assert figures["source_share"] == pytest.approx(10 ** (-6 / 10), abs=0.01)
    assert figures["transfer_db"] == pytest.approx(-12.0, abs=0.05)


# ---------------------------------------------------------------- known answers
def test_input_density_of_the_source_alone_is_3_db():
    referred = thermal(290, 50)
    assert noisefig.noise_figure_db(good_log(referred=referred)) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_source_resistance_scales_the_reading():
    # three times the input-referred power of a 50 ohm source at 290 K
    referred = math.sqrt(3) * thermal(290, 50)
    assert noisefig.noise_figure_db(good_log(referred=referred)) == pytest.approx(6.0206, abs=1e-4)
    assert noisefig.noise_figure_db(good_log(referred=referred, source_ohm=100)) == \
        pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert noisefig.noise_figure_db(good_log(referred=referred, source_ohm=25)) == \
        pytest.approx(10 * math.log10(7), abs=1e-9)


def test_repeated_equal_values_are_accepted():
    log = good_log() + "inoise_spectrum = 1.8e-9\nsource_ohm = 50\n"
    assert noisefig.noise_figure_db(log) == pytest.approx(noisefig.noise_figure_db(good_log()))


# ---------------------------------------------------------------- bad logs
BAD_LOGS = {
    "empty": "",
    "garbled": good_log().replace("inoise_spectrum = 1.8e-09", "inoise_spectrum = 1.8e-O9"),
    "garbled_source": good_log().replace("source_ohm = 50", "source_ohm = 5O"),
    "no_input": good_log().replace("inoise_spectrum", "# inoise_spectrum"),
    "no_total": good_log().replace("onoise_spectrum", "# onoise_spectrum"),
    "no_source_ohm": good_log().replace("source_ohm = 50\n", ""),
    "no_source_noisy": good_log().replace("source_noisy = 0\n", ""),
    "noisy_source": good_log().replace("source_noisy = 0", "source_noisy = 1"),
    "two_inputs": good_log() + "inoise_spectrum = 1.9e-9\n",
    "two_sources": good_log() + "source_ohm = 75\n",
    "zero_input": good_log(referred=0),
    "zero_source_ohm": good_log(source_ohm=0),
    "negative_source_ohm": good_log(source_ohm=-50),
    "negative_total": good_log(total=-2e-9),
    "nan_input": good_log(referred="nan"),
    "inf_source_ohm": good_log(source_ohm="inf"),
}


def test_bad_log_names_are_real_changes():
    for name, log in BAD_LOGS.items():
        if name != "empty":
            assert log != good_log(), name


@pytest.mark.parametrize("name", sorted(BAD_LOGS))
def test_bad_log_raises(name):
    with pytest.raises(noisefig.NoiseFigureError):
        noisefig.noise_figure_db(BAD_LOGS[name])


@pytest.mark.parametrize("name", ["empty", "garbled", "no_input", "no_source_ohm", "two_sources"])
def test_bad_log_fails_the_command(name, tmp_path):
    path = tmp_path / "run.log"
    path.write_text(BAD_LOGS[name])
    done = subprocess.run([sys.executable, "-m", "mulvira.noisefig", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "nf_db" not in done.stdout
    assert done.stderr.startswith("noisefig: ")


def test_command_finds_the_signoff_log(tmp_path):
    referred = math.sqrt(3) * thermal(290, 50)
    (tmp_path / "run.log").write_text(good_log(referred=referred))
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "mulvira.noisefig"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert spice.figures(done.stdout)["nf_db"] == pytest.approx(6.0206, abs=1e-4)


def test_command_without_any_log_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mulvira.noisefig"], cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run([sys.executable, "-m", "mulvira.noisefig"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
