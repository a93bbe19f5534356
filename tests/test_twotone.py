# ---------------------------------------------------------------- tests/test_twotone.py
# Two-tone fit, level stepping and IIP3 against known records
import math
import subprocess
import sys
from time import sleep
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from mulvira import iip3, model, spice, twotone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "twotone"
WORK = ROOT / "build" / "budget-work" / "tests"

STEP = twotone.BENCH_STEP_S
POINTS = round(twotone.BEAT_S / STEP) + 1
DC = 1.19
SPUR_HZ = 3.7071e9
SPUR = 1e-4

# cubic of tests/cases/twotone/cubic.cir, intercept -10 dBm
A1 = 10.0
A3 = -4000 / 3


# ---------------------------------------------------------------- synthetic records
def record(tones=(0.1, 0.09), products=(2e-4, 5e-4), periods=1, step=STEP, start=300e-9, spur=SPUR):
    """Uniform record of one beat period and a point, with DC and a spur."""
    time = start + step * np.arange(round(periods * twotone.BEAT_S / step) + 1)
    values = DC + spur * np.cos(2 * math.pi * SPUR_HZ * time + 0.3)
    frequencies = twotone.TONES_HZ + twotone.IM3_HZ
    for index, (frequency, amplitude) in enumerate(zip(frequencies, tones + products)):
        values = values + amplitude * np.cos(2 * math.pi * frequency * time + 0.7 * index + 0.2)
    return time, values


def input_amplitude(tone_dbm):
    """Tone amplitude at ant behind a matched 50 ohm source."""
    return twotone.emf_amplitude(tone_dbm) / 2


def polynomial_record(tone_dbm, a1=A1, a3=A3, a5=0.0):
    """y = a1 x + a3 x^3 + a5 x^5 of two equal tones, sampled as the bench does."""
    time = 100e-9 + STEP * np.arange(round(twotone.BEAT_S / STEP) + 1)
    amplitude = input_amplitude(tone_dbm)
    x = (amplitude * np.cos(2 * math.pi * twotone.TONES_HZ[0] * time + 0.4)
         + amplitude * np.cos(2 * math.pi * twotone.TONES_HZ[1] * time + 1.1))
    return time, DC + a1 * x + a3 * x ** 3 + a5 * x ** 5


def polynomial_levels(tone_dbm, a1=A1, a3=A3, a5=0.0):
    """Output fundamental and IM3 in dB(V) of the polynomial, from its two-tone terms."""
    amplitude = input_amplitude(tone_dbm)
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3 + 25 / 4 * a5 * amplitude ** 5)
    product = abs(3 / 4 * a3 * amplitude ** 3 + 25 / 8 * a5 * amplitude ** 5)
    return twotone.db(fundamental), twotone.db(product)


def stepped_records(slopes):
    """Records from -40 dBm down whose pairs have the given IM3 slopes.

    The spur falls with the products, so that it stays as far below them
    as in a single record.
    """
    levels = twotone.LEVELS_DBM[:len(slopes) + 1]
    products = {levels[0]: 1.0}
    for high, low, slope in zip(levels, levels[1:], slopes):
        products[low] = products[high] * 10 ** (-slope * (high - low) / 20)
    runs = {}
    for level in levels:
        tone = 10 ** ((level - levels[0]) / 20)
        runs[level] = record(tones=(0.1 * tone, 0.09 * tone),
                             products=(2e-4 * products[level], 5e-4 * products[level]),
                             spur=SPUR * products[level])
    return runs


def write_record(path, time, values):
    lines = [" time            v(rfout)        "]
    lines += [f" {t:.8e} {v:.8e} " for t, v in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")
    return len(time)


def steps_lines(accepted=48048, rejected=2):
    return f"Accepted timepoints = {accepted}\n\nRejected timepoints = {rejected}\n"


def write_level(folder, tone_dbm, time, values):
    """One level's run folder as the deck leaves it."""
    run_folder = twotone.level_folder(folder, tone_dbm)
    run_folder.mkdir(parents=True, exist_ok=True)
    points = write_record(run_folder / "twotone.txt", time, values)
    (run_folder / "run.log").write_text(
        "Circuit: two-tone record\n"
        f"twotone record twotone.txt tone_dbm {tone_dbm} points {points}\n" + steps_lines())
    return run_folder


def bench_folder(folder, runs=None):
    """Run folders at -40 and -45 dBm whose IM3 slope is exactly 3."""
    runs = runs or stepped_records([3])
    for level, (time, values) in runs.items():
        write_level(folder, level, time, values)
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
    single = twotone.intercept_dbm(-45, *twotone.tone_levels(*record(products=(2e-4, 5e-4))))
    double = twotone.intercept_dbm(-45, *twotone.tone_levels(*record(products=(4e-4, 1e-3))))
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("products", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_worse_im3_side_is_taken(products):
    fundamental, im3 = twotone.tone_levels(*record(tones=(0.1, 0.1), products=products))
    assert im3 == pytest.approx(twotone.db(5e-4), abs=0.01)
    assert twotone.intercept_dbm(-45, fundamental, im3) == pytest.approx(
        -45 + 10 * math.log10(0.1 / 5e-4), abs=0.01)


def test_available_power_and_emf():
    assert twotone.emf_amplitude(-30) == pytest.approx(0.02, rel=1e-12)
    assert twotone.emf_amplitude(-40) == pytest.approx(0.02 / 10 ** 0.5, rel=1e-12)
    assert twotone.emf_amplitude(-55) == pytest.approx(0.002 / 10 ** 0.25, rel=1e-12)


def test_polynomial_record_reads_its_own_terms():
    a5 = 3e7
    for level in twotone.LEVELS_DBM:
        found = twotone.tone_levels(*polynomial_record(level, a5=a5))
        assert found == pytest.approx(polynomial_levels(level, a5=a5), abs=0.01)


# ---------------------------------------------------------------- one level a run
def test_bench_sets_one_level_a_run():
    bench = (ROOT / "bench" / "iip3.sp").read_text()
    text = twotone.level_deck(bench, -55)
    assert text.count(".param tone_dbm=-55\n") == 1
    assert ".param tone_dbm=-40" not in text
    assert bench.splitlines()[0].startswith("* Mulvira iip3")


@pytest.mark.parametrize("deck", ["* no level\n.end\n",
                                  "* two levels\n.param tone_dbm=-40\n.param tone_dbm=-45\n.end\n"])
def test_deck_without_one_level_line_fails(deck):
    with pytest.raises(twotone.TwoToneError, match="tone_dbm"):
        twotone.level_deck(deck, -45)


def test_level_folders_by_sign():
    assert twotone.level_folder(Path("run"), -45).name == "tone-45"
    assert twotone.level_folder(Path("run"), -50.0).name == "tone-50"


# ---------------------------------------------------------------- level stepping
def measured(slopes, top_dbm=-40):
    """A measure function whose pairs have the given IM3 slopes, and its calls."""
    levels = [top_dbm - 5 * index for index in range(len(slopes) + 1)]
    im3 = {levels[0]: -80.0}
    for high, low, slope in zip(levels, levels[1:], slopes):
        im3[low] = im3[high] - 5 * slope
    calls = []

    def measure(tone_dbm):
        calls.append(tone_dbm)
        return tone_dbm + 20.0, im3[tone_dbm]
    return measure, calls


def test_settled_first_pair_reads_its_lower_level():
    measure, calls = measured([2.9, 3.0, 3.0])
    stepped = twotone.step_levels(measure)
    figures = stepped["figures"]
    assert figures["level_dbm"] == -45
    assert figures["im3_slope"] == pytest.approx(2.9, abs=1e-9)

    # slope 2.9 puts the intercept at -45 dBm 0.25 dB below that at -40 dBm
    assert figures["iip3_dbm"] == pytest.approx(-45 + (-25 - (-80 - 14.5)) / 2, abs=1e-9)
    assert figures["iip3_dbm"] == pytest.approx(twotone.intercept_dbm(-40, -20, -80) - 0.25, abs=1e-9)
    assert sorted(calls) == [-45, -40]


@pytest.mark.parametrize("slope", [3.25, 2.75, 3.21, 2.79, -3.0, 1.0])
def test_slope_outside_the_window_fails_at_that_pair(slope):
    measure, calls = measured([slope, 3.0, 3.0])
    stepped = twotone.step_levels(measure)
    assert [round(seen, 6) for _, _, seen in stepped["slopes"]] == [slope, 3.0]
    assert stepped["figures"]["level_dbm"] == -50
    assert stepped["figures"]["im3_slope"] == pytest.approx(3.0, abs=1e-9)
    assert sorted(calls) == [-50, -45, -40]


@pytest.mark.parametrize("slope", [3.19, 2.81])
def test_slope_inside_the_window_settles(slope):
    measure, _ = measured([slope, 3.0, 3.0])
    stepped = twotone.step_levels(measure)
    assert stepped["figures"]["level_dbm"] == -45
    assert stepped["figures"]["im3_slope"] == pytest.approx(slope, abs=1e-9)


def test_each_level_runs_once():
    measure, calls = measured([2.0, 2.5, 3.1])
    stepped = twotone.step_levels(measure)
    assert stepped["figures"]["level_dbm"] == -55
    assert sorted(calls) == [-55, -50, -45, -40]


def test_no_settled_pair_in_three_fails_with_its_slopes():
    measure, calls = measured([2.5, 3.3, 3.5, 3.0])
    with pytest.raises(twotone.UnsettledError) as caught:
        twotone.step_levels(measure)
    assert [round(slope, 6) for _, _, slope in caught.value.stepped["slopes"]] == [2.5, 3.3, 3.5]
    assert "2.500" in str(caught.value) and "3.300" in str(caught.value) and "3.500" in str(caught.value)
    assert sorted(calls) == [-55, -50, -45, -40]


def test_first_pair_runs_side_by_side():
    started, overlapped = [], []

    def measure(tone_dbm):
        started.append(tone_dbm)
        for _ in range(2000):
            if len(started) >= 2:
                break
            sleep(0.001)
        overlapped.append(len(started) >= 2)
        return tone_dbm + 20.0, 3.0 * tone_dbm

    assert twotone.step_levels(measure)["figures"]["level_dbm"] == -45
    assert overlapped == [True, True]


def test_rising_levels_fail():
    measure, _ = measured([3.0])
    with pytest.raises(twotone.TwoToneError, match="must fall"):
        twotone.step_levels(measure, levels=(-45, -40))


# ---------------------------------------------------------------- fifth-order cancellation
@pytest.mark.parametrize("null_dbm, level_dbm, refused", [(-39, -55, 2), (-35, -50, 1)])
def test_cancellation_is_refused_and_read_lower(null_dbm, level_dbm, refused, tmp_path):
    # a5 puts the third- and fifth-order IM3 terms equal and opposite at null_dbm
    a5 = -6 / 25 * A3 / input_amplitude(null_dbm) ** 2
    for level in twotone.LEVELS_DBM:
        write_level(tmp_path, level, *polynomial_record(level, a5=a5))

    stepped = twotone.measure(tmp_path)
    figures = stepped["figures"]
    assert figures["level_dbm"] == level_dbm
    assert len(stepped["slopes"]) == refused + 1
    for high, low, slope in stepped["slopes"]:
        expected = (polynomial_levels(high, a5=a5)[1] - polynomial_levels(low, a5=a5)[1]) / 5
        assert slope == pytest.approx(expected, abs=0.01)
    for _, _, slope in stepped["slopes"][:-1]:
        assert not twotone.settled(slope)

    # the refused first pair reads the intercept high
    first = twotone.intercept_dbm(-45, *stepped["levels"][-45])
    assert first - figures["iip3_dbm"] > 0.25
    assert figures["iip3_dbm"] == pytest.approx(
        twotone.intercept_dbm(level_dbm, *polynomial_levels(level_dbm, a5=a5)), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-10, abs=0.3)

    done = run_command(tmp_path)
    assert done.returncode == 0, done.stderr
    assert spice.figures(done.stdout)["level_dbm"] == level_dbm


# ---------------------------------------------------------------- bench figures
def test_bench_figures(tmp_path):
    figures = twotone.measure(bench_folder(tmp_path, stepped_records([3.1])))["figures"]
    tone = 10 ** (-5 / 20)
    expected = -45 + (twotone.db(math.sqrt(0.1 * 0.09) * tone) - twotone.db(5e-4 * tone ** 3.1)) / 2
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert figures["level_dbm"] == -45
    assert figures["im3_slope"] == pytest.approx(3.1, abs=0.01)
    assert figures["fund_slope"] == pytest.approx(1, abs=0.01)
    assert figures["gain_db"] == pytest.approx(
        twotone.db(math.sqrt(0.1 * 0.09) * tone / input_amplitude(-45)), abs=0.01)


def test_command_prints_the_figures(tmp_path):
    done = run_command(bench_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)
    assert set(figures) == {"iip3_dbm", "im3_slope", "level_dbm", "fund_slope", "gain_db"}
    assert "error_db" not in done.stdout


def test_command_fails_on_a_record_that_never_settles(tmp_path):
    bench_folder(tmp_path, stepped_records([3.5, 3.5, 3.5]))
    done = run_command(tmp_path)
    assert done.returncode != 0
    assert done.stdout.strip() == ""
    message = [line for line in done.stderr.splitlines() if line.startswith("twotone:")]
    assert len(message) == 1 and "did not settle" in message[0]
    for pair in ("-40/-45", "-45/-50", "-50/-55"):
        assert f"{pair} dBm 3.500" in message[0]


def test_command_fails_when_the_next_level_is_missing(tmp_path):
    bench_folder(tmp_path, stepped_records([3.5]))
    done = run_command(tmp_path)
    assert done.returncode != 0
    assert "no log" in done.stderr and "tone-50" in done.stderr
    assert done.stdout.strip() == ""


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
    lines[700] = f" {fields[0]} nan "
    path.write_text("\n".join(lines) + "\n")


def swap_times(path):
    lines = path.read_text().splitlines()
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("\n".join(lines) + "\n")


def drop_header(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")


# each bad record with the words that its failure must carry
BAD_RECORDS = {
    "missing": (lambda path: path.unlink(), "no record at"),
    "empty": (lambda path: path.write_text(""), "is empty"),
    "truncated": (truncate, f"rows against {POINTS} points"),
    "cut_last_line": (cut_last_line, "cut short"),
    "garbled": (garble, "not a number"),
    "nan": (put_nan, "NaN"),
    "non_monotonic": (swap_times, "not monotonic"),
    "no_header": (drop_header, "header must start with time"),
}


@pytest.mark.parametrize("name", sorted(BAD_RECORDS))
def test_bad_record_fails(name, tmp_path):
    spoil, words = BAD_RECORDS[name]
    bench_folder(tmp_path, stepped_records([3, 3, 3]))
    spoil(tmp_path / "tone-45" / "twotone.txt")
    with pytest.raises(twotone.TwoToneError, match=f"tone-45.*{words}|{words}.*tone-45"):
        twotone.measure(tmp_path)

    done = run_command(tmp_path)
    assert done.returncode != 0
    assert "twotone:" in done.stderr and words in done.stderr
    assert done.stdout.strip() == ""


def test_non_uniform_time_fails():
    time, values = record()
    time = time.copy()
    time[1000:] += 1e-12
    with pytest.raises(twotone.TwoToneError, match="not uniform"):
        twotone.tone_levels(time, values)


def test_coarse_step_fails():
    with pytest.raises(twotone.TwoToneError, match="above"):
        twotone.tone_levels(*record(step=8e-12))


def test_model_records_keep_their_own_step_limit(tmp_path):
    time, values = record()
    write_record(tmp_path / "tone.txt", time, values)
    assert len(twotone.load_record(tmp_path / "tone.txt", len(time), STEP)["time"]) == len(time)
    with pytest.raises(twotone.TwoToneError, match="above 5e-12 s"):
        twotone.load_record(tmp_path / "tone.txt", len(time))


def test_short_record_fails(tmp_path):
    runs = stepped_records([3])
    time, values = runs[-45]
    short = (time[:30000], values[:30000])
    with pytest.raises(twotone.TwoToneError, match="shorter than one beat period"):
        twotone.tone_levels(*short)

    bench_folder(tmp_path, {-40: runs[-40], -45: short})
    done = run_command(tmp_path)
    assert done.returncode != 0
    assert "shorter than one beat period" in done.stderr


RECORD = f"twotone record twotone.txt tone_dbm -45 points {POINTS}\n"


@pytest.mark.parametrize("log, words", [
    ("", "found 0"),
    (RECORD + RECORD, "found 2"),
    (RECORD.replace("-45", "-40"), "run at -40 dBm, expected -45 dBm"),
    (RECORD.replace("-45", "-4x"), "unreadable record line"),
    (RECORD.replace(f"{POINTS}", f"{POINTS - 1}"), f"{POINTS} rows against {POINTS - 1} points"),
    (RECORD, "no count of accepted and rejected"),
    (RECORD + "Accepted timepoints = 48048\n", "no count of accepted and rejected"),
    (RECORD + steps_lines() + steps_lines(), "logged twice"),
    (RECORD + steps_lines(rejected="x2"), "unreadable count of rejected steps"),
    (RECORD + steps_lines(accepted=0, rejected=0), "0 solver steps rejected against 0 accepted"),
    (RECORD + steps_lines(accepted=16271, rejected=3079), "3079 solver steps rejected against 16271"),
    (RECORD + steps_lines(accepted=48048, rejected=481), "481 solver steps rejected"),
])
def test_bad_log_fails(log, words, tmp_path):
    bench_folder(tmp_path, stepped_records([3, 3, 3]))
    (tmp_path / "tone-45" / "run.log").write_text(log)
    with pytest.raises(twotone.TwoToneError, match=words):
        twotone.measure(tmp_path)


def test_rejected_steps_up_to_the_share_pass(tmp_path):
    bench_folder(tmp_path, stepped_records([3, 3, 3]))
    (tmp_path / "tone-45" / "run.log").write_text(RECORD + steps_lines(accepted=48048, rejected=480))
    assert twotone.measure(tmp_path)["figures"]["level_dbm"] == -45
    assert twotone.solver_steps(steps_lines(accepted=48048, rejected=480), "log") == (48048, 480)


def test_command_without_any_log_fails(tmp_path):
    done = run_command(tmp_path)
    assert done.returncode != 0 and "no log" in done.stderr
    done = subprocess.run([sys.executable, "-m", "mulvira.twotone"], cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


# ---------------------------------------------------------------- iip3 command, model stood in
@pytest.fixture
def stood_in(tmp_path, monkeypatch):
    """The iip3 command with synthetic levels in place of ngspice and the model."""
    files = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
             "SIGNOFF_NETLIST": tmp_path / "cells.spice"}
    runs, calls = {}, []

    def run_level(given, tone_dbm):
        assert given is files
        calls.append(tone_dbm)
        folder = write_level(tmp_path / "twotone", tone_dbm, *runs[tone_dbm])
        return twotone.read_level(folder, tone_dbm)

    def evaluate(given, workers):
        assert given is files and workers == 1
        return {"figures": {"iip3_dbm": -6.5, "budget_misses": 2}, "problems": []}

    monkeypatch.setattr(model, "signoff_files", lambda: files)
    monkeypatch.setattr(model, "evaluate", evaluate)
    monkeypatch.setattr(model, "report", lambda found: "  model report")
    monkeypatch.setattr(iip3, "run_level", run_level)
    return runs, calls


def test_iip3_prints_the_settled_intercept_and_model_error(stood_in, capsys):
    runs, calls = stood_in
    runs.update(stepped_records([2.5, 3.1, 3.0]))
    assert iip3.main() == 0
    printed = capsys.readouterr()
    figures = spice.figures(printed.out)
    assert set(figures) == {"iip3_dbm", "im3_slope", "level_dbm", "fund_slope", "gain_db",
                            "model_iip3_dbm", "error_db", "budget_misses"}
    assert figures["level_dbm"] == -50
    assert figures["budget_misses"] == 2
    assert figures["model_iip3_dbm"] == -6.5
    assert figures["error_db"] == pytest.approx(-6.5 - figures["iip3_dbm"], abs=2e-4)
    assert sorted(calls) == [-50, -45, -40]
    assert "model report" in printed.err and "IM3 slope -40/-45 dBm: 2.500" in printed.err


def test_iip3_fails_on_a_record_that_never_settles(stood_in, capsys):
    runs, calls = stood_in
    runs.update(stepped_records([4.3, 4.3, 4.3]))
    assert iip3.main() != 0
    printed = capsys.readouterr()
    assert printed.out.strip() == ""
    assert "did not settle" in printed.err and printed.err.count("4.300") >= 3
    assert sorted(calls) == [-55, -50, -45, -40]


def test_iip3_deck_carries_its_level(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* corner tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt trsw a b\n.ends\n")
    files = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
             "SIGNOFF_NETLIST": tmp_path / "cells.spice"}
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        write_level(Path(folder).parent, -50, *stepped_records([3, 3])[-50])
        return ""
    monkeypatch.setattr(spice, "run", run)

    found = iip3.run_level(files, -50)
    assert found == pytest.approx(twotone.read_level(tmp_path / "twotone" / "tone-50", -50))
    deck = decks[0]
    assert deck.splitlines()[0] == "* Mulvira iip3: two tones at 2.440 and 2.445 GHz, -50 dBm a tone"
    assert deck.count(".param tone_dbm=-50\n") == 1 and "tone_dbm=-40" not in deck
    assert ".subckt trsw a b" in deck and ".temp 27" in deck


# ---------------------------------------------------------------- ngspice known answer
# values of tests/cases/twotone/tuned_cubic.cir, for its exact two-tone answer
TANK_OHM = 1e3
TANK_HENRY = 6.5227e-9
TANK_FARAD = 0.65227e-12
INPUT_SIEMENS = 1e-3
TUNED_A1 = 10e-3
TUNED_A3 = -1.3333333333
TUNED_LINES = ("Gin 0 x ant 0 1m", "Rx x 0 1k", "Lx x 0 6.5227e-9", "Cx x 0 0.65227e-12",
               "Bcubic 0 rfout i = 10m*v(x) - 1.3333333333*v(x)*v(x)*v(x)",
               "Rout rfout 0 1k", "Lout rfout 0 6.5227e-9", "Cout rfout 0 0.65227e-12")


def cubic_deck(case="cubic.cir"):
    """The iip3 bench with the front end and its fixture replaced by a case."""
    bench = (ROOT / "bench" / "iip3.sp").read_text().splitlines()
    dropped = (".include", "xdut", "venb", "vtxb")
    kept = [line for line in bench if not line.lower().startswith(dropped)]
    assert len(bench) - len(kept) == 6, "the iip3 bench no longer has the expected fixture lines"

    options = next(index for index, line in enumerate(kept) if line.startswith(".options"))
    cubic = (CASES / case).read_text().splitlines()
    return "\n".join(kept[:options] + cubic + [""] + kept[options:]) + "\n"


def run_case(case, folder):
    """Every level that the stepping can use, two ngspice processes at a time."""
    deck = cubic_deck(case)

    def run(level):
        spice.run(twotone.level_deck(deck, level), twotone.level_folder(folder, level), "run")

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(run, twotone.LEVELS_DBM))
    return {level: twotone.read_level(twotone.level_folder(folder, level), level)
            for level in twotone.LEVELS_DBM}


def tank(frequency):
    omega = 2 * math.pi * frequency
    return 1 / (1 / TANK_OHM + 1 / (1j * omega * TANK_HENRY) + 1j * omega * TANK_FARAD)


def tuned_levels(tone_dbm):
    """Output fundamental and larger IM3 in dB(V) of the tuned cubic, from its phasors."""
    amplitude = input_amplitude(tone_dbm)
    low, high = twotone.TONES_HZ
    inner = {frequency: INPUT_SIEMENS * tank(frequency) * amplitude for frequency in (low, high)}
    tones = []
    for frequency, other in ((low, high), (high, low)):
        own = inner[frequency]
        compressed = 0.75 * abs(own) ** 2 + 1.5 * abs(inner[other]) ** 2
        tones.append(abs(tank(frequency) * (TUNED_A1 + TUNED_A3 * compressed) * own))
    products = [abs(tank(2 * first - second) * 0.75 * TUNED_A3 * inner[first] ** 2 * inner[second].conjugate())
                for first, second in ((low, high), (high, low))]
    return (twotone.db(tones[0]) + twotone.db(tones[1])) / 2, twotone.db(max(products))


def test_bench_keeps_the_newton_tolerance_of_the_front_end_floor():
    # The behavioural cubic reads slope 3 under reltol=1e-4 as well, so the
    # tolerance found on the front end is held here. There reltol=1e-4 read
    # -130.0 dBV of IM3 at -55 dBm (extracted core, tt) where 1e-6 and 1e-7
    # read -140.5 dBV.
    options = [line for line in (ROOT / "bench" / "iip3.sp").read_text().splitlines()
               if line.startswith(".options")]
    assert len(options) == 1
    settings = dict(field.split("=") for field in options[0].split() if "=" in field)
    assert float(settings["reltol"]) <= 1e-6
    assert float(settings["trtol"]) * float(settings["reltol"]) == pytest.approx(7e-4)
    assert settings["method"] == "trap"


def test_bench_record_settles_for_100_ns_at_the_bench_step():
    # The settling and the step were chosen on the front end, where M1's gate
    # bias settles with about 56 ns and trapezoidal steps of 15 ps failed to
    # start. The cubics show neither.
    lines = (ROOT / "bench" / "iip3.sp").read_text().splitlines()
    tran = [line.split() for line in lines if line.startswith("tran ")]
    assert len(tran) == 1
    unit = {"p": 1e-12, "n": 1e-9}
    step, stop, start, largest = (float(value[:-1]) * unit[value[-1]] for value in tran[0][1:])
    assert step == pytest.approx(twotone.BENCH_STEP_S) and largest == pytest.approx(step)
    assert start == pytest.approx(100e-9) and stop - start == pytest.approx(twotone.BEAT_S)
    assert [line for line in lines if line.startswith(".save")] == [".save v(rfout)"]
    assert "rusage accept rejected" in lines


def test_tuned_answer_of_the_case():
    text = (CASES / "tuned_cubic.cir").read_text().splitlines()
    for line in TUNED_LINES:
        assert text.count(line) == 1, line
    # near the tanks' centre the intercept is that of the cubic at x
    assert tank(1 / (2 * math.pi * math.sqrt(TANK_HENRY * TANK_FARAD))) == pytest.approx(TANK_OHM)
    assert twotone.intercept_dbm(-55, *tuned_levels(-55)) == pytest.approx(-10, abs=0.01)


def test_cubic_intercept_through_ngspice():
    folder = WORK / "twotone_cubic"
    found = run_case("cubic.cir", folder)

    done = run_command(folder)
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)
    assert figures["level_dbm"] == -45
    assert figures["im3_slope"] == pytest.approx(3, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(-10, abs=0.05)

    # The cubic must read its slope and intercept down to the lowest level,
    # so that ngspice's floor lies below every IM3 that the stepping reads.
    for level, (fundamental, im3) in found.items():
        expected = polynomial_levels(level)
        assert fundamental == pytest.approx(expected[0], abs=0.02)
        assert im3 == pytest.approx(expected[1], abs=0.1)
        assert twotone.intercept_dbm(level, fundamental, im3) == pytest.approx(
            twotone.intercept_dbm(level, *expected), abs=0.05)
    for high, low in zip(twotone.LEVELS_DBM, twotone.LEVELS_DBM[1:]):
        assert (found[high][1] - found[low][1]) / (high - low) == pytest.approx(3, abs=0.02)
        assert (found[high][0] - found[low][0]) / (high - low) == pytest.approx(1, abs=0.01)


def test_tuned_cubic_intercept_through_ngspice():
    # The tanks make the step and method count. This case read 0.038 dB high
    # under trap at 6.25 ps, 0.045 dB under gear at 5 ps, 0.064 dB under trap
    # at 8 ps and 0.10 dB under trap at 10 ps.
    folder = WORK / "twotone_tuned_cubic"
    found = run_case("tuned_cubic.cir", folder)

    done = run_command(folder)
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)
    assert figures["level_dbm"] == -45
    assert figures["iip3_dbm"] == pytest.approx(twotone.intercept_dbm(-45, *tuned_levels(-45)), abs=0.05)

    for level, (fundamental, im3) in found.items():
        expected = tuned_levels(level)
        assert fundamental == pytest.approx(expected[0], abs=0.05)
        assert twotone.intercept_dbm(level, fundamental, im3) == pytest.approx(
            twotone.intercept_dbm(level, *expected), abs=0.05)
    for high, low in zip(twotone.LEVELS_DBM, twotone.LEVELS_DBM[1:]):
        assert (found[high][1] - found[low][1]) / (high - low) == pytest.approx(3, abs=0.02)


def test_iip3_fails_where_the_model_fails_a_level_check(stood_in, monkeypatch, capsys):
    runs, _ = stood_in
    runs.update(stepped_records([2.5, 3.1, 3.0]))
    monkeypatch.setattr(model, "evaluate", lambda given, workers: {
        "figures": {"iip3_dbm": -6.5, "budget_misses": 0},
        "problems": ["stage 2: |a3| moves by +0.137 dB when a7 joins the fit, more than 0.1 dB"]})
    assert iip3.main() == 1
    printed = capsys.readouterr()
    assert "error_db" not in printed.out
    assert "a7 joins the fit" in printed.err
