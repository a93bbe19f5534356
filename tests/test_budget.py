# ---------------------------------------------------------------- tests/test_budget.py
# Error budget cascade, resistor noise and intercepts
import math

import pytest

from mulvira import budget, spice


def stage(gain_db, added, iip3_dbm, name=""):
    return {"name": name, "gain_db": gain_db, "added": added, "iip3_dbm": iip3_dbm}


# ---------------------------------------------------------------- corners
@pytest.fixture(scope="module")
def results():
    return {corner: budget.cascade(budget.estimate(corner)) for corner in spice.corners()}


def test_every_corner_has_its_own_figures(results):
    assert sorted(results) == ["ff_cold", "ss_cold", "ss_hot", "tt"]
    keys = {(round(result["gain_db"], 6), round(result["added"], 6), round(result["iip3_dbm"], 6))
            for result in results.values()}
    assert len(keys) == 4


def test_hot_slow_corner_has_less_gain_and_more_noise(results):
    hot, cold = results["ss_hot"], results["ff_cold"]
    assert hot["gain_db"] < cold["gain_db"] - 2
    assert hot["nf_db"] > cold["nf_db"] + 0.5
    for hot_stage, cold_stage in zip(hot["stages"], cold["stages"]):
        assert hot_stage["gain_db"] < cold_stage["gain_db"]


def test_cascade_is_consistent_with_its_stages(results):
    for result in results.values():
        assert result["gain_db"] == pytest.approx(sum(s["gain_db"] for s in result["stages"]))
        assert result["added"] == pytest.approx(sum(s["added"] for s in result["stages"]))
        assert result["nf_db"] == pytest.approx(10 * math.log10(1 + result["added"]))


# A listed miss (signoff/pending, budget-edges): the split that the design was
# sized from gives -0.8, 9.5 and 5 dB at the lower gain edges, 13.7 dB in all,
# 1 dB under its own cascade line. The split is not moved to pass this test.
@pytest.mark.xfail(strict=True, reason="the first split's lower gain edges add to 13.7 dB, under its 14.7 dB cascade line")
def test_allocation_at_its_limits_meets_the_cascade_line():
    edge = budget.allocation_cascade()
    line = budget.ALLOCATION["cascade"]
    assert edge["gain_db"] >= line["gain_db"][0] - 1e-9
    assert edge["added"] <= line["added"] + 1e-9
    assert edge["iip3_dbm"] >= line["iip3_dbm"]


def test_allocation_cascade_counts_every_stage():
    edge = budget.allocation_cascade()
    stages = [budget.ALLOCATION[name] for name in budget.STAGES]
    assert edge["gain_db"] == pytest.approx(sum(stage["gain_db"][0] for stage in stages))
    assert edge["iip3_dbm"] < min(stage["iip3_dbm"] for stage in stages)


def test_report_prints_every_corner():
    text = budget.allocation_report()
    assert "stage 1 to M3's gate" in text
    for corner in spice.corners():
        lines = budget.corner_report(corner)[0].splitlines()
        assert lines[0].startswith(corner)
        assert len(lines) == 2 + len(budget.ALLOCATION) + 1


# ---------------------------------------------------------------- resistor noise
def test_series_resistor_noise_at_temperature():
    assert budget.resistor_noise_factor(50, 290 - 273.15) == pytest.approx(1.0, abs=1e-12)
    assert budget.resistor_noise_factor(50, 85) == pytest.approx(358.15 / 290, abs=1e-12)
    assert budget.resistor_noise_factor(50, -40) == pytest.approx(233.15 / 290, abs=1e-12)
    assert budget.resistor_noise_factor(5, 85) == pytest.approx(0.1 * 358.15 / 290, abs=1e-12)


def test_shunt_and_referred_resistor_noise():
    assert budget.shunt_noise_factor(500, 290 - 273.15) == pytest.approx(0.1, abs=1e-12)
    assert budget.shunt_noise_factor(50, 85) == pytest.approx(358.15 / 290, abs=1e-12)
    assert budget.referred_noise_factor(50, 85, 10) == pytest.approx(358.15 / 290 / 10, abs=1e-12)


def test_known_resistor_stage_adds_its_referred_noise():
    first = stage(10.0, 0.5, 0.0)
    last = stage(15.0, 0.8, -5.0)
    resistor = stage(0.0, budget.resistor_noise_factor(50, 85), 100.0)

    without = budget.cascade([first, last])
    with_resistor = budget.cascade([first, resistor, last])
    assert with_resistor["added"] - without["added"] == pytest.approx(358.15 / 290 / 10, abs=1e-12)

    ahead = budget.cascade([resistor, first, last])
    assert ahead["added"] - without["added"] == pytest.approx(358.15 / 290, abs=1e-12)


def test_estimate_counts_the_switch_resistor_at_the_corner():
    for corner, setting in spice.corners().items():
        switch = budget.estimate(corner)[0]
        bare = budget.resistor_noise_factor(budget.SWITCH_RON, setting["temp"])
        assert switch["added"] == pytest.approx(bare, rel=0.01)


# ---------------------------------------------------------------- intercepts
def test_equal_unity_gain_intercepts():
    result = budget.cascade([stage(0.0, 0.0, 0.0), stage(0.0, 0.0, 0.0)])
    assert result["iip3_dbm"] == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert result["iip3_dbm"] == pytest.approx(-3.01, abs=0.005)


def test_intercepts_follow_the_gain_in_either_order():
    amplifier = stage(10.0, 1.0, 0.0)
    linear = stage(0.0, 0.2, 5.0)

    first = budget.cascade([amplifier, linear])
    assert first["iip3_dbm"] == pytest.approx(-10 * math.log10(1 + 10 / 10 ** 0.5), abs=1e-9)
    assert first["added"] == pytest.approx(1.0 + 0.2 / 10, abs=1e-12)

    second = budget.cascade([linear, amplifier])
    assert second["iip3_dbm"] == pytest.approx(-10 * math.log10(1 + 1 / 10 ** 0.5), abs=1e-9)
    assert second["added"] == pytest.approx(0.2 + 1.0, abs=1e-12)
    assert second["iip3_dbm"] > first["iip3_dbm"] + 4.9
