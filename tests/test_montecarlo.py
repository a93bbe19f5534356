# ---------------------------------------------------------------- tests/test_montecarlo.py
# Yield counter, spread fit, draws and mismatch-run inputs
import math
import re
from pathlib import Path

import numpy as np
import pytest

from mulvira import budget, model, montecarlo, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "yield"
MISMATCH = CASES / "mismatch"
WORK = ROOT / "build" / "budget-work" / "tests"

LIMITS = {
    "gain": {"figure": "gain_db", "min": 14.0, "max": None},
    "s11": {"figure": "s11_db", "min": None, "max": -8.0},
    "nf": {"figure": "nf_db", "min": None, "max": 4.5},
}


def samples(gain, s11, nf):
    return {"gain_db": np.array(gain, dtype=float), "s11_db": np.array(s11, dtype=float),
            "nf_db": np.array(nf, dtype=float)}


# ---------------------------------------------------------------- counter
def test_limits_come_from_the_limits_file():
    limits = montecarlo.row_limits()
    assert limits["gain"]["figure"] == "gain_db" and limits["gain"]["min"] == 14
    assert limits["s11"]["figure"] == "s11_db" and limits["s11"]["max"] == -8
    assert limits["nf"]["figure"] == "nf_db" and limits["nf"]["max"] == 4.5


def test_known_set_counts_each_failure():
    # gain fails twice (13.9 and NaN), S11 once (-7.9), NF twice (4.6 and 5.0);
    # the last sample fails gain and NF together, and values on a limit pass
    known = samples(gain=[14.0, 13.9, 16.0, 17.0, 18.0, 15.0, math.nan],
                    s11=[-8.0, -12.0, -7.9, -15.0, -15.0, -15.0, -15.0],
                    nf=[4.5, 3.0, 3.0, 4.6, 3.0, 3.0, 5.0])
    counted = montecarlo.count([known], LIMITS)
    assert counted["samples"] == 7
    assert counted["failed"] == {"gain": 2, "s11": 1, "nf": 2, "all": 4}
    assert counted["passed"]["all"] == 3
    assert counted["yield"]["all"] == pytest.approx(3 / 7)


def test_unequal_sets_in_either_order_give_the_same_answer():
    cold = samples(gain=[15.0, 13.0, 16.0], s11=[-10.0, -10.0, -7.0], nf=[3.0, 3.0, 3.0])
    hot = samples(gain=[15.0, 15.0, 15.0, 15.0, 12.0], s11=[-10.0] * 5,
                  nf=[3.0, 4.8, 3.0, 3.0, 3.0])
    forward = montecarlo.count([cold, hot], LIMITS)
    backward = montecarlo.count([hot, cold], LIMITS)
    assert forward == backward
    assert forward["samples"] == 8
    assert forward["failed"] == {"gain": 2, "s11": 1, "nf": 1, "all": 4}
    assert forward["yield"]["gain"] == pytest.approx(6 / 8)


def test_unequal_figures_within_a_set_fail():
    broken = samples(gain=[15.0, 15.0], s11=[-10.0], nf=[3.0, 3.0])
    with pytest.raises(montecarlo.YieldError, match="unequal length"):
        montecarlo.count([broken], LIMITS)


def test_set_without_a_figure_fails():
    broken = samples(gain=[15.0], s11=[-10.0], nf=[3.0])
    del broken["nf_db"]
    with pytest.raises(montecarlo.YieldError, match="holds no nf_db"):
        montecarlo.count([broken], LIMITS)


# ---------------------------------------------------------------- cascade, fit and draw
def vector(gains=(-1.0, 10.0, 6.0), added=(0.1, 0.5, 0.2), iip3=(20.0, 0.0, 5.0), s11=-12.0, droop=-2.0):
    values = []
    for gain, noise, intercept in zip(gains, added, iip3):
        values += [gain, noise, intercept]
    return np.array(values + [s11, droop])


def test_cascade_adds_gains_droop_and_added_noise():
    figures = montecarlo.cascade_figures([vector()])
    assert figures["gain_db"][0] == pytest.approx(15.0 - 2.0)
    assert figures["nf_db"][0] == pytest.approx(10 * math.log10(1.8))
    assert figures["s11_db"][0] == pytest.approx(-12.0)

    blocks = [{"name": name, "gain_db": gain, "added": noise, "iip3_dbm": intercept}
              for name, gain, noise, intercept in zip(budget.STAGES, (-1.0, 10.0, 6.0),
                                                      (0.1, 0.5, 0.2), (20.0, 0.0, 5.0))]
    assert figures["nf_db"][0] == pytest.approx(model.cascade(blocks)["nf_db"])


def test_parameter_vector_follows_the_parameter_order():
    found = {"blocks": [{"name": name, "gain_db": 1.0 + index, "added": 0.1 * (index + 1),
                         "iip3_dbm": 10.0 * index} for index, name in enumerate(budget.STAGES)],
             "chain": {"s11_db": -15.0, "droop_db": -1.5}}
    assert montecarlo.parameter_vector(found).tolist() == pytest.approx(
        [1.0, 0.1, 0.0, 2.0, 0.2, 10.0, 3.0, 0.3, 20.0, -15.0, -1.5])


def test_fit_keeps_the_correlation_of_two_parameters():
    mean = vector()
    sigma = np.full(len(mean), 0.01)
    sigma[[0, 3]] = (0.2, 0.4)
    covariance = np.diag(sigma ** 2)
    covariance[0, 3] = covariance[3, 0] = -0.8 * 0.2 * 0.4
    found_mean, found_covariance = montecarlo.fit_spread(montecarlo.draw(mean, covariance, 40_000, 1))
    assert found_mean == pytest.approx(mean, abs=0.01)
    assert math.sqrt(found_covariance[3, 3]) == pytest.approx(0.4, rel=0.03)
    correlation = found_covariance[0, 3] / math.sqrt(found_covariance[0, 0] * found_covariance[3, 3])
    assert correlation == pytest.approx(-0.8, abs=0.02)


def test_draw_repeats_with_its_seed():
    covariance = np.eye(len(vector())) * 0.01
    first = montecarlo.draw(vector(), covariance, 5, montecarlo.DRAW_SEED)
    assert np.array_equal(first, montecarlo.draw(vector(), covariance, 5, montecarlo.DRAW_SEED))
    assert not np.allclose(first, montecarlo.draw(vector(), covariance, 5, montecarlo.DRAW_SEED + 1))


def test_fit_needs_more_samples_than_parameters():
    with pytest.raises(montecarlo.YieldError, match="cannot fit"):
        montecarlo.fit_spread(np.tile(vector(), (11, 1)))


# ---------------------------------------------------------------- mismatch-run output
def test_sample_inputs_cut_the_header_and_read_the_bench():
    inputs = montecarlo.sample_inputs(MISMATCH, "ss_cold", 2)
    assert [sample["seed"] for sample in inputs] == [1, 2]
    first = inputs[0]
    assert first["header"].rstrip().endswith("sg13g2_esd.lib\"")
    assert ".option seed=1" in first["header"] and "cells.spice" not in first["header"]
    assert first["bench"] == {"gain_min_db": pytest.approx(18.50169), "s11_max_db": pytest.approx(-17.67123)}
    assert inputs[1]["bench"]["gain_min_db"] == pytest.approx(18.12)


def copy_run(tmp_path):
    for path in MISMATCH.rglob("*"):
        if path.is_file():
            target = tmp_path / path.relative_to(MISMATCH)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(path.read_text())
    return tmp_path / "spec" / "ac" / "ss_cold_sample_2"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("file, old, new, message", [
    ("run.sp", ".include cells.spice\n", "", "'.include cells.spice', not one"),
    ("run.sp", ".option seed=2", ".option seed=7", "sets seed \\['7'\\], not 2"),
    ("run.sp", "mos_ss_mismatch", "mos_ss", "no mos_\\*_mismatch"),
    ("run.log", "1.812000e+01", "1.81x000e+01", "no single number for gain_min_db"),
    ("run.log", "s11_max_db          =  -1.702000e+01 at=  2.480000e+09\n", "", "no single number for s11_max_db"),
    ("cells.spice", ".subckt", "*", "no cells"),
])
def test_garbled_sample_fails(tmp_path, file, old, new, message):
    edit(copy_run(tmp_path) / file, old, new)
    with pytest.raises(montecarlo.YieldError, match=message):
        montecarlo.sample_inputs(tmp_path, "ss_cold", 2)


def test_missing_sample_fails():
    with pytest.raises(montecarlo.YieldError, match="no sample folder .*ss_cold_sample_3"):
        montecarlo.sample_inputs(MISMATCH, "ss_cold", 3)


def test_missing_deck_fails(tmp_path):
    (copy_run(tmp_path) / "run.sp").unlink()
    with pytest.raises(montecarlo.YieldError, match="has no .*run.sp"):
        montecarlo.sample_inputs(tmp_path, "ss_cold", 2)


def test_garbled_run_writes_no_record(tmp_path, monkeypatch, capsys):
    build = tmp_path / "build"
    copy_run(build / "mismatch")
    edit(build / "mismatch" / "spec" / "ac" / "ss_cold_sample_1" / "run.sp", ".option seed=1", "")
    monkeypatch.setattr(montecarlo, "BUILD", build)
    monkeypatch.setattr(montecarlo, "mismatch_command", lambda samples, folder: ["true"])

    def simulated(samples, work):
        raise AssertionError("the block benches ran on a garbled mismatch run")

    monkeypatch.setattr(montecarlo, "simulate", simulated)
    record = tmp_path / "yield.md"
    assert montecarlo.main(["--skip-mismatch", "--samples", "2", "--record", str(record)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "yield:" in captured.err and "sets seed none, not 1" in captured.err
    assert not record.exists() and not (build / "samples.npz").exists()


# ---------------------------------------------------------------- ngspice draws
MISMATCH_DECK = """\
.option seed={seed}
Vg g 0 0.6
Vd d 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XM2 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
{body}
.control
op
print i(vd)
.endc
.end
"""

BODIES = {"ac": "Vsource src 0 dc 0 ac 1\nRsource src 0 50",
          "tone": ".param emf=10m\nVtone src 0 dc 0 sin(0 {emf} 2.44e9)\nRsource src 0 50"}


def drain_current(seed, body):
    header = spice.corner_header("tt").replace("mos_tt", "mos_tt_mismatch")
    deck = header + MISMATCH_DECK.format(seed=seed, body=BODIES[body])
    log = spice.run(deck, WORK / "yield" / f"draw{seed}{body}", "run")
    found = re.findall(r"^i\(vd\)\s*=\s*(\S+)\s*$", log, re.M)
    assert len(found) == 1, log[-2000:]
    return float(found[0])


def test_a_seed_draws_the_same_mismatch_whatever_the_bench_body():
    # the model's four runs of one sample share the devices ahead of the source lines
    ac, tone = drain_current(7, "ac"), drain_current(7, "tone")
    assert tone == pytest.approx(ac, rel=1e-6)
    other = drain_current(8, "ac")
    assert abs(other / ac - 1) > 1e-4
