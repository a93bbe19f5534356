# ---------------------------------------------------------------- tests/test_montecarlo.py
# Yield bound, margin, counter, cascade and sample reading
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from mulvira import montecarlo, plots

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "yield"
MISMATCH = CASES / "mismatch"
SAMPLE = MISMATCH / "spec" / "model" / "ss_cold_sample_1"

LIMITS = {
    "gain": {"figure": "gain_min_db", "min": 14.0, "max": None},
    "s11":  {"figure": "s11_db",      "min": None, "max": -8.0},
    "nf":   {"figure": "nf_db",       "min": None, "max": 4.5},
}


def samples(gain, s11, nf):
    return {"gain_min_db": np.array(gain, dtype=float), "s11_db": np.array(s11, dtype=float),
            "nf_db": np.array(nf, dtype=float)}


def test_limits_come_from_the_limits_file():
    limits = montecarlo.row_limits()
    assert (limits["gain"]["figure"], limits["gain"]["min"]) == ("gain_min_db", 14)
    assert (limits["s11"]["figure"], limits["s11"]["max"]) == ("s11_db", -8)
    assert (limits["nf"]["figure"], limits["nf"]["max"]) == ("nf_db", 4.5)
    assert (limits["iip3"]["figure"], limits["iip3"]["min"]) == ("iip3_dbm", -12)


# ---------------------------------------------------------------- binomial bound
def binomial_tail(failed, samples, rate):
    return sum(math.comb(samples, k) * rate ** k * (1 - rate) ** (samples - k) for k in range(failed + 1))


def bisected_bound(failed, samples, alpha=0.05):
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if binomial_tail(failed, samples, middle) > alpha else (low, middle)
    return (low + high) / 2


def test_forty_of_forty_bound_the_failure_rate_at_seven_percent():
    assert 100 * montecarlo.failure_bound(0, 40) == pytest.approx(7.2, abs=0.05)
    assert montecarlo.failure_bound(0, 40) == pytest.approx(1 - 0.05 ** (1 / 40), rel=1e-9)


def test_thirty_eight_of_forty_give_the_exact_binomial_bound():
    expected = bisected_bound(2, 40)
    assert 0.14 < expected < 0.16
    assert montecarlo.failure_bound(2, 40) == pytest.approx(expected, rel=1e-9)


def test_bound_grows_with_failures_and_holds_its_ends():
    bounds = [montecarlo.failure_bound(failed, 40) for failed in range(41)]
    assert all(later > earlier for earlier, later in zip(bounds, bounds[1:]))
    assert bounds[-1] == 1.0
    for failed, total in ((-1, 40), (41, 40), (0, 0)):
        with pytest.raises(montecarlo.YieldError, match="no failure bound"):
            montecarlo.failure_bound(failed, total)


# ---------------------------------------------------------------- margin
def test_margin_of_a_known_set_in_standard_deviations():
    values = [15.0, 16.0, 17.0, 18.0, 19.0]
    deviation = math.sqrt(2.5)
    mean, found, margin = montecarlo.margin_sigma(values, LIMITS["gain"])
    assert (mean, found) == pytest.approx((17.0, deviation))
    assert margin == pytest.approx(3.0 / deviation)

    # a row with a greatest value counts from the other side
    nf = montecarlo.margin_sigma([4.0, 4.2, 4.4], LIMITS["nf"])
    assert nf[2] == pytest.approx((4.5 - 4.2) / 0.2)

    # a mean beyond its limit gives a negative margin
    assert montecarlo.margin_sigma([13.0, 13.2, 13.4], LIMITS["gain"])[2] == pytest.approx(-4.0)


@pytest.mark.parametrize("values, message", [
    ([16.0, 16.0, 16.0], "mismatch did not act"),
    ([16.0], "two or more"),
    ([16.0, math.nan, 17.0], "two or more finite"),
])
def test_margin_of_an_unusable_set_fails(values, message):
    with pytest.raises(montecarlo.YieldError, match=message):
        montecarlo.margin_sigma(values, LIMITS["gain"])


# ---------------------------------------------------------------- counter
def test_known_set_counts_each_failure():
    # gain fails twice (13.9 and NaN), S11 once (-7.9), NF twice (4.6 and 5.0);
    # the last sample fails gain and NF together, and values on a limit pass
    known = samples(gain=[14.0, 13.9, 16.0, 17.0, 18.0, 15.0, math.nan],
                    s11=[-8.0, -12.0, -7.9, -15.0, -15.0, -15.0, -15.0],
                    nf=[4.5, 3.0, 3.0, 4.6, 3.0, 3.0, 5.0])
    counted = montecarlo.count([known], LIMITS)
    assert counted["samples"] == 7
    assert counted["failed"] == {"gain": 2, "s11": 1, "nf": 2, "all": 4}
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


@pytest.mark.parametrize("broken, message", [
    (samples(gain=[15.0, 15.0], s11=[-10.0], nf=[3.0, 3.0]), "unequal length"),
    ({"gain_min_db": np.array([15.0]), "s11_db": np.array([-10.0])}, "holds no nf_db"),
])
def test_broken_set_fails(broken, message):
    with pytest.raises(montecarlo.YieldError, match=message):
        montecarlo.count([broken], LIMITS)


# ---------------------------------------------------------------- cascade, fit and draw
def vector(gains=(-1.0, 10.0, 6.0), added=(0.1, 0.5, 0.2), iip3=(20.0, 0.0, 5.0), droop=-2.0, s11=-12.0):
    values = []
    for gain, noise, intercept in zip(gains, added, iip3):
        values += [gain, noise, intercept]
    return np.array(values + [droop, s11])


def test_known_drawn_set_cascades_to_the_hand_result():
    # hand results: 1 / (0.01 + 1 + 0.316228) mW is -1.2262 dBm, and
    # 1 / (0.001 + 0.1 + 0.1) mW is 6.9680 dBm
    drawn = [vector(), vector(gains=(-0.5, 9.0, 7.0), added=(0.2, 0.3, 0.1), iip3=(30.0, 10.0, 10.0),
                              droop=-1.5, s11=-9.0)]
    figures = montecarlo.cascade_figures(drawn)
    assert figures["gain_db"] == pytest.approx([15.0, 15.5])
    assert figures["gain_min_db"] == pytest.approx([13.0, 14.0])
    assert figures["nf_db"] == pytest.approx([10 * math.log10(1.8), 10 * math.log10(1.6)])
    assert figures["iip3_dbm"] == pytest.approx([-1.2262, 6.9680], abs=1e-4)
    assert figures["s11_db"] == pytest.approx([-12.0, -9.0])


def test_vector_with_no_noise_factor_fails():
    with pytest.raises(montecarlo.YieldError, match="noise factor"):
        montecarlo.cascade_figures([vector(added=(-0.5, -0.4, -0.2))])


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


# ---------------------------------------------------------------- samples of a model run
def test_sample_record_reads_a_model_run():
    found = montecarlo.sample_record(SAMPLE, 1)
    assert found["vector"][:3] == pytest.approx([-1.0874688, 0.0803549, 27.5346930])
    assert found["vector"][-2:] == pytest.approx([-2.2418334, -17.5028129])
    assert found["figures"]["gain_min_db"] == pytest.approx(18.8463691)
    assert found["figures"]["chain_s11_db"] == pytest.approx(-18.1896222)
    assert ("lna1", True) in found["cells"] and ("lna2", False) in found["cells"]
    assert [sample["seed"] for sample in montecarlo.corner_samples(MISMATCH, "ss_cold", 2)] == [1, 2]


def copy_run(tmp_path):
    shutil.copytree(MISMATCH, tmp_path, dirs_exist_ok=True)
    return tmp_path / "spec" / "model" / "ss_cold_sample_2"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("file, old, new, message", [
    ("model.json", '"droop_db": ', '"droop": ', "garbled: KeyError"),
    ("model.json", '"droop_db": ', '"droop_db": NaN, "was": ', "droop_db .* not a finite number"),
    ("model.json", '"nf_db": ', '"nf_db": 0.1, "was": ', "cascade to nf_db"),
    ("model.json", '"stage 2"', '"stage two"', "holds blocks"),
    ("model.json", '"figures": {', '"figures": {{', "garbled: JSONDecodeError"),
    ("header.spice", ".option seed=2", ".option seed=7", r"sets seed \['7'\], not 2"),
    ("header.spice", "mos_ss_mismatch", "mos_ss", r"no mos_\*_mismatch"),
    ("cells.spice", "* trsw, extracted by Magic", "* trsw extracted", "different netlists"),
])
def test_garbled_sample_fails(tmp_path, file, old, new, message):
    edit(copy_run(tmp_path) / file, old, new)
    with pytest.raises(montecarlo.YieldError, match=message):
        montecarlo.corner_samples(tmp_path, "ss_cold", 2)


@pytest.mark.parametrize("removed", ["model.json", "header.spice"])
def test_missing_file_of_a_sample_fails(tmp_path, removed):
    (copy_run(tmp_path) / removed).unlink()
    with pytest.raises(montecarlo.YieldError, match=f"has no {removed}"):
        montecarlo.corner_samples(tmp_path, "ss_cold", 2)


def test_truncated_model_json_fails(tmp_path):
    path = copy_run(tmp_path) / "model.json"
    path.write_text(path.read_text()[:700])
    with pytest.raises(montecarlo.YieldError, match="garbled"):
        montecarlo.corner_samples(tmp_path, "ss_cold", 2)


def test_short_or_long_set_of_samples_fails(tmp_path):
    with pytest.raises(montecarlo.YieldError, match=r"2 samples .* not 3; missing seeds \[3\]"):
        montecarlo.corner_samples(MISMATCH, "ss_cold", 3)
    shutil.copytree(copy_run(tmp_path), tmp_path / "spec" / "model" / "ss_cold_sample_3")
    with pytest.raises(montecarlo.YieldError, match=r"unexpected seeds \[3\]"):
        montecarlo.corner_samples(tmp_path, "ss_cold", 2)
    with pytest.raises(montecarlo.YieldError, match="ss_hot has 0 samples"):
        montecarlo.corner_samples(MISMATCH, "ss_hot", 2)


# ---------------------------------------------------------------- whole run
SAVED = {"commit": "0000000", "changed": False, "date": "run date", "status": 0, "minutes": 1.5,
         "command": ["signoff", "sim", "signoff/mulvira.toml", "model"], "summary": []}


def synthetic_run(build, count):
    """count samples at each corner, copies of one model run with spread parameters."""
    generator = np.random.default_rng(3)
    template = json.loads((SAMPLE / "model.json").read_text())
    for corner in montecarlo.CORNERS:
        for seed in range(1, count + 1):
            folder = build / "mismatch" / "spec" / "model" / f"{corner}_sample_{seed}"
            folder.mkdir(parents=True)
            header = (SAMPLE / "header.spice").read_text().replace("seed=1", f"seed={seed}")
            (folder / "header.spice").write_text(header)
            shutil.copy(SAMPLE / "cells.spice", folder)
            found = json.loads(json.dumps(template))
            for block in found["blocks"]:
                block["gain_db"] += generator.normal(0, 0.1)
                block["added"] *= 1 + generator.normal(0, 0.05)
                block["iip3_dbm"] += generator.normal(0, 0.2)
            found["droop_db"] += generator.normal(0, 0.05)
            found["figures"]["s11_db"] += generator.normal(0, 0.3)
            vector = np.array([block[key] for block in found["blocks"] for key in montecarlo.BLOCK_KEYS]
                              + [found["droop_db"], found["figures"]["s11_db"]])
            own = montecarlo.cascade_figures(vector)
            for name in ("gain_db", "gain_min_db", "nf_db", "iip3_dbm"):
                found["figures"][name] = float(own[name][0])
            (folder / "model.json").write_text(json.dumps(found))
    (build / "mismatch.json").write_text(json.dumps(SAVED))


def test_whole_run_writes_the_record_and_the_plot_samples(tmp_path, monkeypatch):
    build = tmp_path / "build"
    synthetic_run(build, 13)
    monkeypatch.setattr(montecarlo, "BUILD", build)
    record = tmp_path / "yield.md"
    assert montecarlo.main(["--skip-mismatch", "--samples", "13", "--draws", "2000",
                            "--record", str(record)]) == 0
    text = record.read_text()
    assert text.startswith("<!-- generated by mulvira/montecarlo.py")
    assert "commit 0000000" in text and "run date" in text and "`signoff sim signoff/mulvira.toml model`" in text
    assert "add no information beyond it" in text
    assert "the core (trsw, lna1, bias, extracted by signoff)" in text
    assert text.count("| 13 of 13 |") == 15
    assert "2,000 vectors were drawn" in text
    found = plots.yield_samples(build / "samples.npz")
    assert len(found["ss_hot"]["gain_db"]) == 2000


def test_garbled_run_writes_no_record(tmp_path, monkeypatch, capsys):
    build = tmp_path / "build"
    synthetic_run(build, 13)
    edit(build / "mismatch" / "spec" / "model" / "ff_cold_sample_13" / "header.spice", ".option seed=13", "")
    monkeypatch.setattr(montecarlo, "BUILD", build)
    record = tmp_path / "yield.md"
    assert montecarlo.main(["--skip-mismatch", "--samples", "13", "--record", str(record)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "yield:" in captured.err and "sets seed none, not 13" in captured.err
    assert not record.exists() and not (build / "samples.npz").exists()


def test_skipped_run_without_its_saved_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(montecarlo, "BUILD", tmp_path)
    assert montecarlo.main(["--skip-mismatch", "--record", str(tmp_path / "yield.md")]) == 1
    assert "run without --skip-mismatch" in capsys.readouterr().err


def test_command_runs_the_model_bench_at_three_corners():
    command = montecarlo.mismatch_command(40, "build/yield/mismatch")
    assert command[:4] == ["signoff", "sim", "signoff/mulvira.toml", "model"]
    assert command[command.index("--corner") + 1] == "ss_cold,ss_hot,ff_cold"
    assert command[command.index("--samples") + 1] == "40"
