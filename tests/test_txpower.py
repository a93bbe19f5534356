# ---------------------------------------------------------------- tests/test_txpower.py
# Pin compression and gate peak code against known records
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mulvira import spice, txpower

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "txpower"
WORK = ROOT / "build" / "txpower-work" / "tests"

FREQUENCY = 2.44e9
STEP = 5e-12
DWELL_PERIODS = 24
LEVELS = [-10 + 2 * index for index in range(16)]
CLAMP_G3 = 0.1


# ---------------------------------------------------------------- known pin
def pin_amplitude(level_dbm, compression_db=None):
    """Pin amplitude of a gain of 1/2 with a set compression in dB."""
    amplitude = txpower.emf_amplitude(level_dbm) / 2
    if compression_db is not None:
        amplitude *= 10 ** (-compression_db(level_dbm) / 20)
    return amplitude


def clamp_pin(level_dbm, samples=20000):
    """Fundamental and peak of the clamp circuit's pin, solved point by point."""
    grid = np.linspace(-4, 4, 400001)
    emf_of_pin = 2 * grid + 50 * CLAMP_G3 * grid ** 3
    phase = 2 * math.pi * np.arange(samples) / samples
    emf = txpower.emf_amplitude(level_dbm) * np.sin(phase)
    pin = np.interp(emf, emf_of_pin, grid)
    return 2 * abs(np.mean(pin * np.sin(phase))), float(np.max(np.abs(pin)))


# ---------------------------------------------------------------- synthetic records
def synthetic(compression, gate=lambda pin: 0.3 + 0.1 * pin, levels=LEVELS, settle_db=0.0):
    """Record of the deck's schedule, the pin with a 2nd harmonic and DC."""
    dwell = DWELL_PERIODS / FREQUENCY
    time = STEP * np.arange(round(len(levels) * dwell / STEP) + 1)
    index = np.minimum((time / dwell).astype(int), len(levels) - 1)
    amplitude = np.array([pin_amplitude(level, compression) for level in levels])[index]
    start = index * dwell
    amplitude = amplitude * (1 - (1 - 10 ** (settle_db / 20)) * np.exp(-(time - start) / 1e-9))
    pin = 0.02 + amplitude * np.sin(2 * math.pi * FREQUENCY * time + 0.4)
    pin += 0.1 * amplitude * np.cos(4 * math.pi * FREQUENCY * time)
    return time, pin, gate(pin), dwell


def bench_folder(folder, compression=lambda level: 0.0, **options):
    time, pin, gate, dwell = synthetic(compression, **options)
    lines = [" time            v(ant)          v(xdut.xstage1.xlna1.g1) "]
    lines += [f" {t:.10e} {p:.8e} {g:.8e} " for t, p, g in zip(time, pin, gate)]
    (folder / "txpower.txt").write_text("\n".join(lines) + "\n")
    levels = options.get("levels", LEVELS)
    log = ["Circuit: txpower record",
           f"txpower record txpower.txt points {len(time)}",
           f"txpower schedule freq_hz {FREQUENCY:g} first_dbm {levels[0]} step_db {levels[1] - levels[0]} "
           f"levels {len(levels)} dwell_periods {DWELL_PERIODS}"]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


def run_command(folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "mulvira.txpower"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def measure(folder):
    return txpower.measure(folder, (folder / "run.log").read_text())


# ---------------------------------------------------------------- fit and figures
def test_fit_ignores_dc_and_harmonics():
    time = STEP * np.arange(round(8 / FREQUENCY / STEP))
    values = 0.5 + 0.25 * np.cos(2 * math.pi * FREQUENCY * time + 1.0)
    values += 0.05 * np.sin(6 * math.pi * FREQUENCY * time)
    assert txpower.fundamental(time, values, FREQUENCY) == pytest.approx(0.25, rel=1e-3)


def test_linear_pin_never_compresses(tmp_path):
    with pytest.raises(txpower.TxPowerError, match="less than 1 dB"):
        measure(bench_folder(tmp_path))


def test_known_compression_point(tmp_path):
    # compression rises 0.25 dB a dB above 0 dBm, so it reaches 1 dB at +4 dBm
    rows, figures = measure(bench_folder(tmp_path, lambda level: max(0.0, 0.25 * level)))
    assert figures["p1db_pin_dbm"] == pytest.approx(4.0, abs=0.01)
    assert figures["pin_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["drift_db"] < 0.01
    assert rows[-1]["gain_db"] == pytest.approx(20 * math.log10(0.5) - 5.0, abs=0.01)


def test_interpolation_between_levels(tmp_path):
    # 0.6 dB at +2 dBm and 1.4 dB at +4 dBm cross 1 dB at +3 dBm
    figures = measure(bench_folder(tmp_path, lambda level: max(0.0, 0.4 * (level - 0.5))))[1]
    assert figures["p1db_pin_dbm"] == pytest.approx(3.0, abs=0.01)


def synthetic_peak(gate, amplitude):
    phase = 2 * math.pi * np.arange(100000) / 100000
    pin = 0.02 + amplitude * np.sin(phase + 0.4) + 0.1 * amplitude * np.cos(2 * phase)
    return float(np.max(np.abs(gate(pin))))


def test_gate_peak_is_the_largest_magnitude(tmp_path):
    gate = lambda pin: -0.1 - 0.2 * pin
    figures = measure(bench_folder(tmp_path, lambda level: max(0.0, 0.25 * level), gate=gate))[1]
    top = pin_amplitude(20, lambda level: 5.0)
    assert figures["m1_gate_peak_v"] == pytest.approx(synthetic_peak(gate, top), rel=1e-3)
    assert figures["m1_gate_peak_0dbm_v"] == pytest.approx(synthetic_peak(gate, pin_amplitude(0)), rel=1e-3)
    assert figures["m1_gate_peak_v"] > 2 * figures["m1_gate_peak_0dbm_v"]


def test_unsettled_levels_show_drift(tmp_path):
    figures = measure(bench_folder(tmp_path, lambda level: max(0.0, 0.25 * level), settle_db=3.0))[1]
    assert figures["drift_db"] > 0.01


def test_command_prints_the_figures(tmp_path):
    done = run_command(bench_folder(tmp_path, lambda level: max(0.0, 0.25 * level)))
    assert done.returncode == 0, done.stderr
    assert set(spice.figures(done.stdout)) == {"p1db_pin_dbm", "m1_gate_peak_v", "m1_gate_peak_0dbm_v",
                                              "pin_gain_db", "drift_db"}


# ---------------------------------------------------------------- bad inputs
def garble(path):
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")


def truncate(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-100]) + "\n")


BAD_RECORDS = {
    "missing": lambda path: path.unlink(),
    "empty": lambda path: path.write_text(""),
    "truncated": truncate,
    "garbled": garble,
}


@pytest.mark.parametrize("name", sorted(BAD_RECORDS))
def test_bad_record_fails(name, tmp_path):
    bench_folder(tmp_path, lambda level: max(0.0, 0.25 * level))
    BAD_RECORDS[name](tmp_path / "txpower.txt")
    with pytest.raises(txpower.TxPowerError):
        measure(tmp_path)
    done = run_command(tmp_path)
    assert done.returncode != 0 and "txpower:" in done.stderr
    assert done.stdout.strip() == ""


@pytest.mark.parametrize("log", [
    "",
    "txpower record txpower.txt points 40001\n",
    "txpower record txpower.txt points 40001\n"
    "txpower schedule freq_hz 2.44e9 first_dbm -10 step_db 2 levels 16 dwell_periods 8\n",
    "txpower record txpower.txt points 40001\n"
    "txpower schedule freq_hz 2.44e9 first_dbm -1x step_db 2 levels 16 dwell_periods 24\n",
])
def test_bad_log_fails(log, tmp_path):
    bench_folder(tmp_path, lambda level: max(0.0, 0.25 * level))
    with pytest.raises(txpower.TxPowerError):
        txpower.measure(tmp_path, log)


def test_schedule_without_0_dbm_fails(tmp_path):
    levels = [-9 + 2 * index for index in range(15)]
    bench_folder(tmp_path, lambda level: max(0.0, 0.25 * level), levels=levels)
    with pytest.raises(txpower.TxPowerError, match="no level at 0 dBm"):
        measure(tmp_path)


def test_command_without_any_log_fails(tmp_path):
    done = run_command(tmp_path)
    assert done.returncode != 0 and "no log" in done.stderr


# ---------------------------------------------------------------- ngspice known answer
def clamp_deck():
    """The txpower bench with the front end and its fixture replaced by the clamp."""
    bench = (ROOT / "bench" / "txpower.sp").read_text().splitlines()
    dropped = (".include", "venb", "vtxb")
    kept = [line for line in bench if not line.lower().startswith(dropped)]
    assert len(bench) - len(kept) == 5, "the txpower bench no longer has the expected fixture lines"
    options = next(index for index, line in enumerate(kept) if line.startswith(".options"))
    clamp = (CASES / "clamp.cir").read_text().splitlines()
    return "\n".join(kept[:options] + clamp + [""] + kept[options:]) + "\n"


def test_clamp_through_ngspice():
    folder = WORK / "txpower_clamp"
    spice.run(clamp_deck(), folder, "run")
    done = run_command(folder)
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)

    linear = clamp_pin(-10)[0] / txpower.emf_amplitude(-10)
    compression = [20 * math.log10(linear * txpower.emf_amplitude(level) / clamp_pin(level)[0])
                   for level in LEVELS]
    expected = np.interp(1.0, compression, LEVELS)
    assert 0 < expected < 10
    assert figures["p1db_pin_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["pin_gain_db"] == pytest.approx(20 * math.log10(linear), abs=0.02)
    assert figures["m1_gate_peak_v"] == pytest.approx(0.3 + 0.1 * clamp_pin(20)[1], rel=0.01)
    assert figures["m1_gate_peak_0dbm_v"] == pytest.approx(0.3 + 0.1 * clamp_pin(0)[1], rel=0.01)
    assert figures["drift_db"] < 0.01
