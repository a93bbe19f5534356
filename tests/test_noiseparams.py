# ---------------------------------------------------------------- tests/test_noiseparams.py
# Source-pull fit against known noise parameters
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mulvira import noiseparams, spice
from mulvira.noisefig import BOLTZMANN, REFERENCE_KELVIN
from mulvira.noiseparams import NoiseParameterError, NoiseParameters

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "sourcepull.sp"
NETWORK = ROOT / "tests" / "cases" / "noise" / "pull_network.cir"
WORK = ROOT / "build" / "budget-work" / "tests"

GRID = [(25, -40), (50, -40), (100, -40), (25, 0), (50, 0), (100, 0), (25, 40), (50, 40),
        (100, 40), (50, -80), (50, 80), (150, 30), (200, -20)]
KNOWN = NoiseParameters(fmin=1.5, rn_ohm=20.0, zopt_ohm=complex(80, 30), residual_db=0)


def pull_log(parameters, grid=GRID, errors_db=None):
    """A log as the bench prints it, from noise parameters and optional errors in dB."""
    lines = [f"pull_points = {len(grid)}"]
    for index, (rs_ohm, xs_ohm) in enumerate(grid):
        factor = parameters.factor(complex(rs_ohm, xs_ohm))
        if errors_db:
            factor *= 10 ** (errors_db[index] / 10)
        inoise = math.sqrt((factor - 1) * 4 * BOLTZMANN * REFERENCE_KELVIN * rs_ohm)
        lines.append(f"source point: rs_ohm {rs_ohm:g} xs_ohm {xs_ohm:g} inoise {inoise:.6G}")
    return "\n".join(lines) + "\n"


def assert_recovers(figures, parameters, decibel, ohm):
    assert figures["nfmin_db"] == pytest.approx(10 * math.log10(parameters.fmin), abs=decibel)
    assert figures["zopt_re_ohm"] == pytest.approx(parameters.zopt_ohm.real, abs=ohm)
    assert figures["zopt_im_ohm"] == pytest.approx(parameters.zopt_ohm.imag, abs=ohm)
    assert figures["rn_ohm"] == pytest.approx(parameters.rn_ohm, abs=ohm)


# ---------------------------------------------------------------- known parameters
def test_exact_points_give_back_the_parameters():
    figures = noiseparams.figures(pull_log(KNOWN))
    assert_recovers(figures, KNOWN, decibel=1e-4, ohm=0.01)

    nf50_db = 10 * math.log10(KNOWN.factor(50))
    assert figures["nf50_db"] == pytest.approx(nf50_db, abs=1e-4)
    assert figures["nf50_measured_db"] == pytest.approx(nf50_db, abs=1e-4)
    assert figures["nf50_less_nfmin_db"] == pytest.approx(nf50_db - 10 * math.log10(1.5), abs=1e-4)
    assert figures["fit_residual_db"] < 1e-4


def test_factor_form_at_known_impedances():
    assert KNOWN.factor(complex(80, 30)) == pytest.approx(1.5)
    # |Ys - Yopt|^2 Rn / Gs at Zs = 50 ohm, worked by hand
    yopt = 1 / complex(80, 30)
    expected = 1.5 + 20 / 0.02 * ((0.02 - yopt.real) ** 2 + yopt.imag ** 2)
    assert KNOWN.factor(50) == pytest.approx(expected, rel=1e-12)


def test_small_errors_move_the_parameters_a_little():
    errors_db = [0.005 * (-1) ** index for index in range(len(GRID))]
    figures = noiseparams.figures(pull_log(KNOWN, errors_db=errors_db))
    assert_recovers(figures, KNOWN, decibel=0.02, ohm=1.0)
    assert 0.003 < figures["fit_residual_db"] < noiseparams.RESIDUAL_DB


@pytest.mark.parametrize("xopt_ohm", [30, -30])
def test_sign_of_xopt_is_kept(xopt_ohm):
    parameters = NoiseParameters(fmin=1.5, rn_ohm=20.0, zopt_ohm=complex(80, xopt_ohm), residual_db=0)
    figures = noiseparams.figures(pull_log(parameters))
    assert figures["zopt_im_ohm"] == pytest.approx(xopt_ohm, abs=0.01)


def test_mirrored_reactances_mirror_xopt():
    mirrored = re.sub(r"xs_ohm (\S+)", lambda match: f"xs_ohm {-float(match.group(1)):g}", pull_log(KNOWN))
    assert mirrored != pull_log(KNOWN)
    figures = noiseparams.figures(mirrored)
    assert figures["zopt_im_ohm"] == pytest.approx(-30, abs=0.01)


def test_unequal_points_in_either_order_give_one_fit():
    log = pull_log(KNOWN, errors_db=[0.004 * math.sin(index) for index in range(len(GRID))])
    header, *lines = log.splitlines()
    reverse = "\n".join([header] + lines[::-1]) + "\n"
    forward = noiseparams.figures(log)
    backward = noiseparams.figures(reverse)
    for name, value in forward.items():
        assert backward[name] == pytest.approx(value, abs=1e-9)


# ---------------------------------------------------------------- refused fits
def test_too_few_points_fail():
    for count in (3, 4):
        grid = GRID[:count]
        with pytest.raises(NoiseParameterError, match="at least 5"):
            noiseparams.figures(pull_log(KNOWN, grid=grid))


def test_points_on_one_line_fail():
    grid = [(rs_ohm, 0) for rs_ohm in (20, 35, 50, 70, 100, 150)]
    with pytest.raises(NoiseParameterError, match="span"):
        noiseparams.figures(pull_log(KNOWN, grid=grid))


def test_poor_residual_fails():
    errors_db = [0.0] * len(GRID)
    errors_db[7] = 0.1
    with pytest.raises(NoiseParameterError, match="poor fit"):
        noiseparams.figures(pull_log(KNOWN, errors_db=errors_db))


def test_fmin_below_one_fails():
    grid = [(25, -40), (50, -40), (25, 0), (50, 0), (25, 40), (50, -80), (50, 80)]
    parameters = NoiseParameters(fmin=0.9, rn_ohm=40.0, zopt_ohm=complex(80, 30), residual_db=0)
    with pytest.raises(NoiseParameterError, match="Fmin"):
        noiseparams.figures(pull_log(parameters, grid=grid))


def test_negative_rn_fails():
    parameters = NoiseParameters(fmin=3.0, rn_ohm=-2.0, zopt_ohm=complex(80, 30), residual_db=0)
    with pytest.raises(NoiseParameterError, match="Rn"):
        noiseparams.figures(pull_log(parameters))


def test_missing_50_ohm_point_fails():
    grid = [point for point in GRID if point != (50, 0)]
    with pytest.raises(NoiseParameterError, match="50 ohm"):
        noiseparams.figures(pull_log(KNOWN, grid=grid))


# ---------------------------------------------------------------- bad logs
GOOD = pull_log(KNOWN)
BAD_LOGS = {
    "empty": "",
    "no_count": GOOD.replace("pull_points = 13\n", ""),
    "garbled_count": GOOD.replace("pull_points = 13", "pull_points = l3"),
    "fractional_count": GOOD.replace("pull_points = 13", "pull_points = 12.5"),
    "two_counts": GOOD + "pull_points = 14\n",
    "missing_line": GOOD.replace(GOOD.splitlines()[5] + "\n", ""),
    "extra_line": GOOD + GOOD.splitlines()[5] + "\n",
    "garbled_number": GOOD.replace("rs_ohm 100 xs_ohm 0", "rs_ohm 1O0 xs_ohm 0"),
    "garbled_line": GOOD.replace("rs_ohm 100 xs_ohm 0", "rs_ohm 100 xs 0"),
    "cut_line": re.sub(r"(rs_ohm 25 xs_ohm 0) inoise \S+", r"\1", GOOD),
    "nan_inoise": re.sub(r"(rs_ohm 25 xs_ohm 0) inoise \S+", r"\1 inoise nan", GOOD),
    "zero_rs": GOOD.replace("rs_ohm 25 xs_ohm 0", "rs_ohm 0 xs_ohm 0"),
    "negative_inoise": re.sub(r"(rs_ohm 25 xs_ohm 0) inoise ", r"\1 inoise -", GOOD),
}


def test_bad_log_names_are_real_changes():
    for name, log in BAD_LOGS.items():
        assert log != GOOD, name


@pytest.mark.parametrize("name", sorted(BAD_LOGS))
def test_bad_log_raises(name):
    with pytest.raises(NoiseParameterError):
        noiseparams.figures(BAD_LOGS[name])


@pytest.mark.parametrize("name", ["empty", "missing_line", "garbled_line"])
def test_bad_log_fails_the_command(name, tmp_path):
    path = tmp_path / "run.log"
    path.write_text(BAD_LOGS[name])
    done = subprocess.run([sys.executable, "-m", "mulvira.noiseparams", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "nfmin_db" not in done.stdout
    assert done.stderr.startswith("noiseparams: ")


def test_command_finds_the_signoff_log(tmp_path):
    (tmp_path / "run.log").write_text(GOOD)
    done = subprocess.run([sys.executable, "-m", "mulvira.noiseparams"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)
    assert_recovers(figures, KNOWN, decibel=1e-3, ohm=0.01)


def test_command_without_any_log_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mulvira.noiseparams"], cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run([sys.executable, "-m", "mulvira.noiseparams"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0


# ---------------------------------------------------------------- bench on a known two-port
def bench_tail():
    """Source network and control of the source-pull bench, without the front end."""
    bench = BENCH.read_text()
    marker = re.search(r"^\* -+ source network$", bench, re.M)
    assert marker, "no source network section in the bench"
    return bench[marker.start():]


def bench_grid():
    bench = BENCH.read_text()
    values = {}
    for name in ("rs_values", "xs_values"):
        found = re.search(rf"^set {name} = \(([^)]*)\)", bench, re.M)
        assert found, f"no {name} in the bench"
        values[name] = [float(text) for text in found.group(1).split()]
    assert len(values["rs_values"]) == len(values["xs_values"])
    return list(zip(values["rs_values"], values["xs_values"]))


def test_bench_runs_the_reference_point():
    grid = bench_grid()
    assert len(grid) >= noiseparams.LEAST_POINTS
    assert (50, 0) in grid
    assert "noisy=0" in re.search(r"^Rsource .*$", BENCH.read_text(), re.M).group(0)


def test_bench_recovers_a_hand_derived_two_port():
    deck = NETWORK.read_text() + bench_tail()
    log = spice.run(deck, WORK / "pull_network", "run")
    pulled = noiseparams.points(log)
    ran = [complex(point.rs_ohm, point.xs_ohm) for point in pulled]
    assert ran == pytest.approx([complex(*point) for point in bench_grid()], abs=1e-3)

    figures = noiseparams.figures(log)
    expected = NoiseParameters(fmin=2.0, rn_ohm=28.125, zopt_ohm=complex(60, -30), residual_db=0)
    assert_recovers(figures, expected, decibel=1e-3, ohm=0.01)
    assert figures["nf50_measured_db"] == pytest.approx(10 * math.log10(2.125), abs=1e-3)
    assert figures["nf50_db"] == pytest.approx(10 * math.log10(2.125), abs=1e-3)
