# ---------------------------------------------------------------- tests/test_twotone.py
# Two-tone fit and IIP3 code against known records
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mulvira import spice, twotone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "twotone"
WORK = ROOT / "build" / "budget-work" / "tests"

STEP = 5e-12
DC = 1.19
SPUR_HZ = 3.7071e9
SPUR = 1e-4


# ---------------------------------------------------------------- synthetic records
def record(tones=(0.1, 0.09), products=(2e-4, 5e-4), periods=1, step=STEP, start=300e-9):
    """Uniform record of one beat period and a point, with DC and a spur."""
    time = start + step * np.arange(round(periods * twotone.BEAT_S / step) + 1)
    values = DC + SPUR * np.cos(2 * math.pi * SPUR_HZ * time + 0.3)
    frequencies = twotone.TONES_HZ + twotone.IM3_HZ
    for index, (frequency, amplitude) in enumerate(zip(frequencies, tones + products)):
        values = values + amplitude * np.cos(2 * math.pi * frequency * time + 0.7 * index + 0.2)
    return time, values


def write_record(path, time, values):
    lines = [" time            v(rfout)        v(ant)          "]
    lines += [f" {t:.8e} {v:.8e} {0.5 * v - 0.6:.8e} " for t, v in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")
    return len(time)


def bench_folder(folder, high=None, low=None):
    """A run folder as the deck leaves it, from two synthetic records."""
    high = high or record()
    low = low or record(tones=(0.1 / 10 ** 0.25, 0.09 / 10 ** 0.25),
                        products=(2e-4 / 10 ** 0.75, 5e-4 / 10 ** 0.75))
    log = ["Circuit: two-tone record"]
    for level, (time, values) in ((-30, high), (-35, low)):
        name = f"twotone{level}.txt"
        points = write_record(folder / name, time, values)
        log.append(f"twotone record {name} tone_dbm {level} points {points}")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


def run_command(folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "mulvira.twotone"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# ---------------------------------------------------------------- fit
def test_fit_recovers_each_amplitude():
    tones, products = (0.1, 0.09), (2e-4, 5e-4)
    time, values = record(tones, products)
    time, values = twotone.whole_periods(time, values)
    found = twotone.amplitudes(time, values, twotone.TONES_HZ + twotone.IM3_HZ)
    for got, expected in zip(found, tones + products):
        assert abs(twotone.db(got) - twotone.db(expected)) < 0.01


def test_whole_period_drops_the_extra_point():
    time, values = record(periods=2)
    time, _ = twotone.whole_periods(time, values)
    assert len(time) == round(2 * twotone.BEAT_S / STEP)


def test_doubled_im3_moves_the_intercept_by_3_db():
    single = twotone.intercept_dbm(-30, *twotone.tone_levels(*record(products=(2e-4, 5e-4))))
    double = twotone.intercept_dbm(-30, *twotone.tone_levels(*record(products=(4e-4, 1e-3))))
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("products", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_worse_im3_side_is_taken(products):
    fundamental, im3 = twotone.tone_levels(*record(tones=(0.1, 0.1), products=products))
    assert im3 == pytest.approx(twotone.db(5e-4), abs=0.01)
    assert twotone.intercept_dbm(-30, fundamental, im3) == pytest.approx(
        -30 + 10 * math.log10(0.1 / 5e-4), abs=0.01)


def test_available_power_and_emf():
    assert twotone.emf_amplitude(-30) == pytest.approx(0.02, rel=1e-12)
    assert twotone.emf_amplitude(-35) == pytest.approx(0.02 / 10 ** 0.25, rel=1e-12)


# ---------------------------------------------------------------- bench figures
def test_bench_figures(tmp_path):
    figures = twotone.measure(tmp_path, (bench_folder(tmp_path) / "run.log").read_text())
    expected = -30 + (twotone.db(math.sqrt(0.1 * 0.09)) - twotone.db(5e-4)) / 2
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(expected, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.01)
    assert figures["fund_slope"] == pytest.approx(1, abs=0.01)
    assert figures["gain_db"] == pytest.approx(twotone.db(math.sqrt(0.1 * 0.09) / 0.01), abs=0.01)


def test_command_prints_the_figures(tmp_path):
    done = run_command(bench_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)
    assert set(figures) == {"iip3_dbm", "iip3_low_dbm", "im3_slope", "fund_slope", "gain_db"}
    assert "error_db" not in done.stdout


# ---------------------------------------------------------------- bad records
def truncate(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-100]) + "\n")


def cut_last_line(path):
    text = path.read_text()
    path.write_text(text[:-20])


def garble(path):
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-07", "e-O7")
    path.write_text("\n".join(lines) + "\n")


def put_nan(path):
    lines = path.read_text().splitlines()
    fields = lines[700].split()
    lines[700] = f" {fields[0]} nan {fields[2]} "
    path.write_text("\n".join(lines) + "\n")


def swap_times(path):
    lines = path.read_text().splitlines()
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("\n".join(lines) + "\n")


def drop_header(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")


BAD_RECORDS = {
    "missing": lambda path: path.unlink(),
    "empty": lambda path: path.write_text(""),
    "truncated": truncate,
    "cut_last_line": cut_last_line,
    "garbled": garble,
    "nan": put_nan,
    "non_monotonic": swap_times,
    "no_header": drop_header,
}


@pytest.mark.parametrize("name", sorted(BAD_RECORDS))
def test_bad_record_fails(name, tmp_path):
    bench_folder(tmp_path)
    BAD_RECORDS[name](tmp_path / "twotone-35.txt")
    with pytest.raises(twotone.TwoToneError):
        twotone.measure(tmp_path, (tmp_path / "run.log").read_text())

    done = run_command(tmp_path)
    assert done.returncode != 0
    assert "twotone:" in done.stderr
    assert done.stdout.strip() == ""


def test_non_uniform_time_fails():
    time, values = record()
    time = time.copy()
    time[1000:] += 1e-12
    with pytest.raises(twotone.TwoToneError, match="not uniform"):
        twotone.tone_levels(time, values)


def test_coarse_step_fails():
    with pytest.raises(twotone.TwoToneError, match="above"):
        twotone.tone_levels(*record(step=10e-12))


def test_short_record_fails(tmp_path):
    time, values = record()
    short = (time[:30000], values[:30000])
    with pytest.raises(twotone.TwoToneError, match="shorter than one beat period"):
        twotone.tone_levels(*short)

    bench_folder(tmp_path, low=short)
    done = run_command(tmp_path)
    assert done.returncode != 0
    assert "shorter than one beat period" in done.stderr


@pytest.mark.parametrize("log", [
    "",
    "twotone record twotone-30.txt tone_dbm -30 points 40001\n",
    "twotone record twotone-30.txt tone_dbm -30 points 40001\n"
    "twotone record twotone-35.txt tone_dbm -30 points 40001\n",
    "twotone record twotone-30.txt tone_dbm -30 points 40001\n"
    "twotone record twotone-35.txt tone_dbm -3x points 40001\n",
])
def test_bad_log_fails(log, tmp_path):
    bench_folder(tmp_path)
    with pytest.raises(twotone.TwoToneError):
        twotone.measure(tmp_path, log)


def test_command_without_any_log_fails(tmp_path):
    done = run_command(tmp_path)
    assert done.returncode != 0 and "no log" in done.stderr
    done = subprocess.run([sys.executable, "-m", "mulvira.twotone"], cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


# ---------------------------------------------------------------- ngspice known answer
def cubic_deck():
    """The iip3 bench with the front end and its fixture replaced by the cubic."""
    bench = (ROOT / "bench" / "iip3.sp").read_text().splitlines()
    dropped = (".include", "xdut", "venb", "vtxb")
    kept = [line for line in bench if not line.lower().startswith(dropped)]
    assert len(bench) - len(kept) == 6, "the iip3 bench no longer has the expected fixture lines"

    options = next(index for index, line in enumerate(kept) if line.startswith(".options"))
    cubic = (CASES / "cubic.cir").read_text().splitlines()
    return "\n".join(kept[:options] + cubic + [""] + kept[options:]) + "\n"


def cubic_levels(tone_dbm, a1=10.0, a3=-4000 / 3):
    """Tone and IM3 levels in dB(V) at rfout, compression included."""
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    product = 3 / 4 * abs(a3) * amplitude ** 3
    return twotone.db(fundamental), twotone.db(product)


def test_cubic_intercept_through_ngspice():
    folder = WORK / "twotone_cubic"
    spice.run(cubic_deck(), folder, "run")
    done = run_command(folder)
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)

    # at -30 dBm the tones compress the fundamental by 0.26 dB, which the
    # fit reads as an intercept 0.13 dB below the -10 dBm of the cubic
    fund_high, im3_high = cubic_levels(-30)
    fund_low, im3_low = cubic_levels(-35)
    assert figures["iip3_dbm"] == pytest.approx(-30 + (fund_high - im3_high) / 2, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-10.13, abs=0.1)
    assert figures["iip3_low_dbm"] == pytest.approx(-10, abs=0.1)
    assert figures["iip3_low_dbm"] == pytest.approx(-35 + (fund_low - im3_low) / 2, abs=0.01)
    assert figures["im3_slope"] == pytest.approx((im3_high - im3_low) / 5, abs=0.01)
    assert figures["fund_slope"] == pytest.approx((fund_high - fund_low) / 5, abs=0.01)
    assert figures["gain_db"] == pytest.approx(fund_high - twotone.db(0.01), abs=0.01)
