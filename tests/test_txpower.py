# ---------------------------------------------------------------- tests/test_txpower.py
# Transmit level code against known records and a clamp
import math
import re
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
LEVELS = [-4 + index for index in range(19)]
LOAD_OHM = 50.0

# known front end: loss, compression, harmonics and gate carrier
LOSS_DB = 0.15
GATE_RATIO = 0.05


def compressed(level):
    """1 dB of compression at +10 dBm available, so 8.85 dBm delivered."""
    return max(0.0, 0.25 * (level - 6))


def delivered_of(level):
    return level - LOSS_DB - compressed(level)


def h2_dbc(delivered):
    return -40 + delivered


def h3_dbc(delivered):
    return -50 + 2 * delivered


def amplitude_of(delivered):
    return math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (delivered / 10))


# ---------------------------------------------------------------- synthetic records
def synthetic(levels=LEVELS, loaded=True, settle_db=0.0, gate_offset=-0.02, curvature=0.0):
    """Record of the deck's schedule with known pin harmonics and gate carrier."""
    dwell = DWELL_PERIODS / FREQUENCY
    time = STEP * np.arange(round(len(levels) * dwell / STEP) + 1)
    index = np.minimum((time / dwell).astype(int), len(levels) - 1)
    delivered = np.array([delivered_of(level) for level in levels])[index]
    carrier = np.array([amplitude_of(value) for value in delivered])
    if not loaded:
        carrier = 2 * carrier
    start = index * dwell
    carrier = carrier * (1 - (1 - 10 ** (settle_db / 20)) * np.exp(-(time - start) / 1e-9))
    phase = 2 * math.pi * FREQUENCY * time
    fundamental = carrier * np.sin(phase + 0.4)
    pin = 0.01 + fundamental
    pin += carrier * 10 ** (h2_dbc(delivered) / 20) * np.cos(2 * phase + 1.1)
    pin += carrier * 10 ** ((h3_dbc(delivered) + curvature * delivered ** 2) / 20) * np.sin(3 * phase - 0.7)
    gate = gate_offset + GATE_RATIO * fundamental + 0.3 * GATE_RATIO * carrier * np.cos(2 * phase)
    return time, pin, gate


def write_log(folder, levels, points, ports="source_ohm 50 load_ohm 50"):
    log = ["Circuit: txpower record",
           f"txpower record txpower.txt points {points}",
           f"txpower schedule freq_hz {FREQUENCY:g} first_dbm {levels[0]} step_db {levels[1] - levels[0]} "
           f"levels {len(levels)} dwell_periods {DWELL_PERIODS}",
           f"txpower ports {ports}"]
    (folder / "run.log").write_text("\n".join(log) + "\n")


def bench_folder(folder, levels=LEVELS, **options):
    time, pin, gate = synthetic(levels, **options)
    lines = [" time            v(ant)          v(xdut.xstage1.xlna1.g1) "]
    lines += [f" {t:.10e} {p:.8e} {g:.8e} " for t, p, g in zip(time, pin, gate)]
    (folder / "txpower.txt").write_text("\n".join(lines) + "\n")
    write_log(folder, levels, len(time))
    return folder


def run_command(folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "mulvira.txpower"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def measure(folder):
    return txpower.measure(folder, (folder / "run.log").read_text())


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = bench_folder(tmp_path_factory.mktemp("known"))
    return folder, *measure(folder)


# ---------------------------------------------------------------- fit
def clipped_sine(phase):
    return 0.05 + np.maximum(np.sin(phase), -0.6)


def test_fit_reads_a_clipped_sine():
    reference = np.fft.rfft(clipped_sine(2 * math.pi * np.arange(8192) / 8192)) / 8192 * 2
    time = 3e-9 + STEP * np.arange(round(txpower.FIT_PERIODS / FREQUENCY / STEP))
    found = txpower.harmonics(time, clipped_sine(2 * math.pi * FREQUENCY * time), FREQUENCY)
    assert found[0] == pytest.approx(abs(reference[1]), rel=1e-3)
    for order in (2, 3):
        expected = 20 * math.log10(abs(reference[order]) / abs(reference[1]))
        assert txpower.dbc(found[order - 1], found[0]) == pytest.approx(expected, abs=0.05)


def test_delivered_power_of_a_known_amplitude():
    assert txpower.dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert txpower.dbm(math.sqrt(0.1), 50.0) == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------- figures
def test_known_compression_point(known):
    _, rows, figures = known
    assert figures["p1db_available_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["p1db_delivered_dbm"] == pytest.approx(8.85, abs=0.01)
    assert figures["ratio_db"] == pytest.approx(-LOSS_DB, abs=0.01)
    assert figures["drift_db"] < 0.01
    assert rows[-1]["delivered_dbm"] == pytest.approx(delivered_of(LEVELS[-1]), abs=0.01)


@pytest.mark.parametrize("level", txpower.DELIVERED_DBM)
def test_harmonics_at_known_delivered_levels(known, level):
    figures = known[2]
    name = txpower.level_name(level)
    assert figures[f"h2_{name}_dbc"] == pytest.approx(h2_dbc(level), abs=0.02)
    assert figures[f"h3_{name}_dbc"] == pytest.approx(h3_dbc(level), abs=0.02)
    assert figures[f"m1_gate_carrier_{name}_v"] == pytest.approx(GATE_RATIO * amplitude_of(level), rel=1e-3)


def test_interpolation_of_straight_harmonics_is_exact(known):
    assert known[2]["interpolation_db"] < 0.01


def test_interpolation_error_of_a_curved_harmonic(tmp_path):
    # 0.1 dB/dB^2 read from neighbours 1 dB either side is off by 0.1 dB
    figures = measure(bench_folder(tmp_path, curvature=0.1))[1]
    assert figures["interpolation_db"] == pytest.approx(0.1, abs=0.005)


def test_gate_peak_is_the_largest_magnitude(known):
    figures = known[2]
    phase = 2 * math.pi * np.arange(100000) / 100000
    carrier = amplitude_of(delivered_of(LEVELS[-1]))
    gate = -0.02 + GATE_RATIO * carrier * (np.sin(phase + 0.4) + 0.3 * np.cos(2 * phase))
    assert figures["m1_gate_peak_top_v"] == pytest.approx(float(np.max(np.abs(gate))), rel=1e-3)
    assert figures["m1_gate_carrier_top_v"] == pytest.approx(GATE_RATIO * carrier, rel=1e-3)


def test_pin_without_the_antenna_load_fails(tmp_path):
    with pytest.raises(txpower.TxPowerError, match="antenna load"):
        measure(bench_folder(tmp_path, loaded=False))


def test_pin_that_never_compresses_fails(tmp_path):
    with pytest.raises(txpower.TxPowerError, match="less than 1 dB"):
        measure(bench_folder(tmp_path, levels=LEVELS[:9]))


def test_unsettled_levels_show_drift_and_read_settled(tmp_path):
    rows, figures = measure(bench_folder(tmp_path, settle_db=3.0))
    assert figures["drift_db"] > 0.01
    assert figures["ratio_db"] == pytest.approx(-LOSS_DB, abs=0.02)
    assert rows[-1]["delivered_dbm"] == pytest.approx(delivered_of(LEVELS[-1]), abs=0.02)


def test_command_prints_the_figures(known):
    done = run_command(known[0])
    assert done.returncode == 0, done.stderr
    printed = spice.figures(done.stdout)
    assert printed.keys() == known[2].keys()
    assert printed["p1db_delivered_dbm"] == pytest.approx(8.85, abs=0.01)


def test_record_names_the_run():
    found = {"date": "2000-01-01 00:00 UTC", "commit": "abc1234", "changed": True,
             "corners": ["tt"], "seconds": {"tt": 600.0}}
    rows = [{"available_dbm": level, "dwell_periods": 24, "delivered_dbm": level, "ratio_db": 0.0, "drift_db": 0.0,
             "h2_dbc": -40.0, "h3_dbc": -50.0, "pin_high_v": 0.1, "pin_low_v": -0.1,
             "gate_carrier_v": 0.01, "gate_peak_v": 0.02} for level in (-4, -3, 20)]
    figures = {name: 1.0 for name, _, _ in txpower.FIGURE_ROWS}
    text = txpower.report_text(found, {"tt": (rows, figures)})
    assert text.startswith(f"<!-- generated by {txpower.GENERATOR}")
    assert "commit abc1234 with uncommitted changes" in text
    assert "extracted core (trsw, lna1, bias), with divider, lna2 and the decoder from their schematics" in text
    assert "`build/txpower`" in text and "10.0 min at tt" in text
    assert "from -4 to +20 dBm in 1 dB steps of 24 carrier periods" in text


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
    bench_folder(tmp_path)
    BAD_RECORDS[name](tmp_path / "txpower.txt")
    with pytest.raises(txpower.TxPowerError):
        measure(tmp_path)
    done = run_command(tmp_path)
    assert done.returncode != 0 and "txpower:" in done.stderr
    assert done.stdout.strip() == ""


BAD_LOGS = {
    "empty.log": "one txpower schedule line",
    "no_schedule.log": "one txpower schedule line",
    "no_ports.log": "one txpower ports line",
    "short_dwell.log": "dwell of 8 periods",
    "garbled_schedule.log": "unreadable schedule",
    "source_75_ohm.log": "source of 75 ohm",
    "no_load.log": "antenna load of 0 ohm, the antenna is 50 ohm",
    "two_records.log": "one txpower record line",
    "short_count.log": "against 12 points",
}


def test_every_bad_log_is_listed():
    assert sorted(path.name for path in (CASES / "logs").glob("*.log")) == sorted(BAD_LOGS)


@pytest.mark.parametrize("case", sorted(BAD_LOGS))
def test_bad_log_fails(case, known):
    with pytest.raises(txpower.TxPowerError, match=BAD_LOGS[case]):
        txpower.measure(known[0], (CASES / "logs" / case).read_text())


def test_schedule_above_0_dbm_delivered_fails(tmp_path):
    with pytest.raises(txpower.TxPowerError, match="0 dBm delivered lies outside"):
        measure(bench_folder(tmp_path, levels=LEVELS[5:]))


def test_command_without_any_log_fails(tmp_path):
    done = run_command(tmp_path)
    assert done.returncode != 0 and "no log" in done.stderr


def test_unknown_corner_fails():
    with pytest.raises(txpower.TxPowerError, match="not distinct"):
        txpower.run(["nokit"], WORK / "corners")
    with pytest.raises(txpower.TxPowerError, match="not distinct"):
        txpower.run(["tt", "tt"], WORK / "corners")


# ---------------------------------------------------------------- ngspice known answer
CLAMP = (1e-3, 0.004, 0.002, 0.0, 0.05)
CLAMP_LEVELS = [-4 + index for index in range(25)]


def clamp_grid():
    voltage = np.linspace(-3, 3, 600001)
    current = sum(coefficient * voltage ** (power + 1) for power, coefficient in enumerate(CLAMP))
    return voltage, 2 * voltage + LOAD_OHM * current


def clamp_pin(level_dbm, samples=8192):
    """Pin harmonics and extremes of the clamp behind 50 ohm into 50 ohm, solved point by point."""
    voltage, emf_of_pin = clamp_grid()
    assert np.all(np.diff(emf_of_pin) > 0)
    phase = 2 * math.pi * np.arange(samples) / samples
    pin = np.interp(txpower.emf_amplitude(level_dbm) * np.sin(phase), emf_of_pin, voltage)
    spectrum = np.abs(np.fft.rfft(pin)) / samples * 2
    return spectrum[1:4], float(pin.max()), float(pin.min())


def clamp_delivered(level_dbm):
    return txpower.dbm(clamp_pin(level_dbm)[0][0], LOAD_OHM)


def clamp_level(delivered_dbm):
    """Available level at which the clamp delivers this power, by bisection."""
    low, high = CLAMP_LEVELS[0], CLAMP_LEVELS[-1]
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if clamp_delivered(middle) < delivered_dbm else (low, middle)
    return (low + high) / 2


def clamp_deck(load="Rantenna ant 0 50"):
    """The txpower bench with the front end and its fixture replaced by the clamp."""
    bench = (ROOT / "bench" / "txpower.sp").read_text().splitlines()
    dropped = (".include", "venb", "vtxb")
    kept = [line for line in bench if not line.lower().startswith(dropped)]
    assert len(bench) - len(kept) == 5, "the txpower bench no longer has the expected fixture lines"
    antenna = [index for index, line in enumerate(kept) if line.lower().startswith("rantenna ant 0 ")]
    assert len(antenna) == 1, "the txpower bench has no single 50 ohm antenna load at ant"
    kept[antenna[0]] = load
    options = next(index for index, line in enumerate(kept) if line.startswith(".options"))
    clamp = (CASES / "clamp.cir").read_text().splitlines()
    return "\n".join(kept[:options] + clamp + [""] + kept[options:]) + "\n"


@pytest.fixture(scope="module")
def clamp_run():
    folder = WORK / "txpower_clamp"
    spice.run(clamp_deck(), folder, "run")
    return folder


def test_clamp_schedule_matches_the_bench(clamp_run):
    frequency, levels, _ = txpower.schedule((clamp_run / "run.log").read_text())
    assert frequency == FREQUENCY
    assert levels == CLAMP_LEVELS


def test_clamp_through_ngspice(clamp_run):
    done = run_command(clamp_run)
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)

    ratio = [clamp_delivered(level) - level for level in CLAMP_LEVELS]
    assert figures["ratio_db"] == pytest.approx(ratio[0], abs=0.01)
    compression = np.array(ratio[0]) - ratio
    expected = np.interp(1.0, compression, CLAMP_LEVELS)
    assert 4 < expected < 8
    assert figures["p1db_available_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["p1db_delivered_dbm"] == pytest.approx(expected + ratio[0] - 1, abs=0.02)

    for level in txpower.DELIVERED_DBM:
        name = txpower.level_name(level)
        harmonic = clamp_pin(clamp_level(level))[0]
        # read between 1 dB steps, 0.07 dB off the clamp's own curve at worst
        assert figures[f"h2_{name}_dbc"] == pytest.approx(20 * math.log10(harmonic[1] / harmonic[0]), abs=0.15)
        assert figures[f"h3_{name}_dbc"] == pytest.approx(20 * math.log10(harmonic[2] / harmonic[0]), abs=0.15)
        assert figures[f"m1_gate_carrier_{name}_v"] == pytest.approx(0.1 * amplitude_of(level), rel=1e-3)

    _, high, low = clamp_pin(CLAMP_LEVELS[-1])
    assert figures["pin_high_top_v"] == pytest.approx(high, abs=0.005)
    assert figures["pin_low_top_v"] == pytest.approx(low, abs=0.005)
    assert figures["m1_gate_peak_top_v"] == pytest.approx(0.3 + 0.1 * high, rel=0.01)
    assert figures["drift_db"] < 0.01


@pytest.mark.parametrize("name, load, message", [
    ("open", "Rantenna ant 0 1meg", "antenna load of 1e\\+06 ohm"),
    ("away", "Rantenna away 0 50", "antenna load is missing"),
])
def test_clamp_without_the_antenna_load_fails(name, load, message):
    folder = WORK / f"txpower_clamp_{name}"
    spice.run(clamp_deck(load), folder, "run")
    done = run_command(folder)
    assert done.returncode != 0
    assert re.search(message, done.stderr), done.stderr
