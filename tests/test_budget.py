# ---------------------------------------------------------------- tests/test_budget.py
# Error budget cascade, resistor noise and intercepts
import math
import re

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


# ---------------------------------------------------------------- splits
def test_third_split_edges_add_to_more_than_its_cascade_line():
    edges = budget.split_edges()
    line = budget.SPLIT["cascade"]
    assert edges["gain_db"] == pytest.approx(11.0 + 8.5 - 0.2)
    assert edges["gain_db"] > line["gain_db"][0]
    assert edges["added"] <= line["added"] + 1e-9
    assert edges["iip3_dbm"] >= line["iip3_dbm"]


def test_third_split_meets_the_specification_at_its_edges():
    rows = budget.specification()
    line = budget.SPLIT["cascade"]
    assert line["gain_db"][0] >= rows["gain_db"] + 2.2 + 0.5 - 1e-9
    assert 10 * math.log10(1 + line["added"]) < rows["nf_db"]
    assert line["iip3_dbm"] > rows["iip3_dbm"]


def test_split_edges_catch_a_short_stage_window():
    split = {name: dict(share) for name, share in budget.SPLIT.items()}
    split["antenna to M3's gate"]["gain_db"] = (8.0, 16.0)
    assert budget.split_edges(split)["gain_db"] < split["cascade"]["gain_db"][0]


# A listed miss (signoff/pending, budget-edges): the first split, which the
# design before the third split was sized from, gives -0.8, 9.5 and 5 dB at
# its lower gain edges, 13.7 dB in all, 1 dB under its own cascade line. The
# split is kept as a record and not moved to pass this test.
@pytest.mark.xfail(strict=True, reason="the first split's lower gain edges add to 13.7 dB, under its 14.7 dB cascade line")
def test_first_split_at_its_limits_meets_its_cascade_line():
    edge = budget.first_split_edges()
    line = budget.FIRST_SPLIT["cascade"]
    assert edge["gain_db"] >= line["gain_db"][0] - 1e-9
    assert edge["added"] <= line["added"] + 1e-9
    assert edge["iip3_dbm"] >= line["iip3_dbm"]


def test_first_split_edges_count_every_stage():
    edge = budget.first_split_edges()
    stages = [budget.FIRST_SPLIT[name] for name in budget.STAGES]
    assert edge["gain_db"] == pytest.approx(sum(stage["gain_db"][0] for stage in stages))
    assert edge["iip3_dbm"] < min(stage["iip3_dbm"] for stage in stages)


def test_report_prints_every_corner():
    text = budget.allocation_report()
    assert "antenna to M3's gate" in text
    for corner in spice.corners():
        lines = budget.corner_report(corner)[0].splitlines()
        assert lines[0].startswith(corner)
        assert len(lines) == 2 + len(budget.SPLIT) + 1


# ---------------------------------------------------------------- parts and misses
def antenna_blocks(switch_db=-1.5, available=-0.5, stage1_db=13.0, stage2_db=10.0,
                   added=(0.1, 0.6, 0.3), iip3=(25.0, 0.0, -5.0)):
    return [
        {"name": budget.STAGES[0], "gain_db": switch_db, "available_gain": 10 ** (available / 10),
         "added": added[0], "iip3_dbm": iip3[0]},
        {"name": budget.STAGES[1], "gain_db": stage1_db, "available_gain": 20.0,
         "added": added[1], "iip3_dbm": iip3[1]},
        {"name": budget.STAGES[2], "gain_db": stage2_db, "available_gain": None,
         "added": added[2], "iip3_dbm": iip3[2]},
    ]


def test_parts_split_the_voltage_gain_at_m3s_gate():
    found = budget.parts(antenna_blocks())
    assert found["switch and ESD"]["available_db"] == pytest.approx(-0.5)
    assert found["antenna to M3's gate"]["gain_db"] == pytest.approx(11.5)
    assert found["M3's gate to the mixer"]["gain_db"] == pytest.approx(10.0)
    assert found["cascade"]["gain_db"] == pytest.approx(21.5)
    assert found["cascade"]["added"] == pytest.approx(1.0)
    assert found["cascade"]["iip3_dbm"] == pytest.approx(budget.mw_to_dbm(
        1 / sum(1 / budget.dbm_to_mw(value) for value in (25.0, 0.0, -5.0))))
    assert found["low-gain devices, off"] is None


def test_misses_judge_the_switch_on_its_available_gain():
    # a poor voltage ratio into lna_in with a good available gain is no miss
    count, found, unbuilt = budget.misses(antenna_blocks(switch_db=-2.7, available=-0.48, stage1_db=14.0))
    assert count == 0, found
    assert unbuilt == ["low-gain devices, off"]

    count, found, _ = budget.misses(antenna_blocks(available=-0.9))
    assert count == 1
    assert found[0].startswith("switch and ESD available_db")


@pytest.mark.parametrize("stage1_db, key", [(12.0, "gain_db"), (18.0, "gain_db")])
def test_misses_hold_the_window_at_m3s_gate_from_both_sides(stage1_db, key):
    count, found, _ = budget.misses(antenna_blocks(stage1_db=stage1_db))
    assert count == 1
    assert found[0].startswith(f"antenna to M3's gate {key}")


def test_misses_count_the_low_gain_devices_when_built():
    count, _, unbuilt = budget.misses(antenna_blocks(), low_gain={"loss_db": 0.1, "added": 0.05})
    assert count == 0 and unbuilt == []
    count, found, _ = budget.misses(antenna_blocks(), low_gain={"loss_db": 0.3, "added": 0.15})
    assert count == 2
    assert all(text.startswith("low-gain devices, off") for text in found)


def test_misses_count_each_noise_share_in_either_order():
    first = budget.misses(antenna_blocks(added=(0.25, 0.6, 0.3)))
    second = budget.misses(antenna_blocks(added=(0.1, 0.6, 0.4)))
    assert first[0] == 1 and first[1][0].startswith("switch and ESD added")
    assert second[0] == 1 and second[1][0].startswith("M3's gate to the mixer added")


# ---------------------------------------------------------------- netlist values
def test_design_reads_the_netlists(tmp_path):
    import shutil
    blocks = tmp_path / "blocks"
    shutil.copytree(spice.ROOT / "blocks", blocks)
    found = budget.design(blocks)
    assert found == budget.design()

    top = blocks / "mulvira.spice"
    text = top.read_text()
    lg = budget.design()["lg"]
    top.write_text(text.replace(f"l={lg * 1e9:.3g}n", f"l={lg * 2e9:.3g}n", 1))
    assert budget.design(blocks)["lg"] == pytest.approx(2 * lg)

    # a smaller lower arm raises the ratio
    divider = blocks / "divider.spice"
    divider.write_text(re.sub(r"^(XCp .*?) w=\S+ l=\S+", r"\1 w=10u l=10u", divider.read_text(), flags=re.M))
    assert budget.design(blocks)["divider"] > found["divider"] + 0.05


def test_design_reads_the_stage_currents_from_the_mirror_ratios():
    found = budget.design()
    assert 3.0e-3 < found["id1"] < 4.2e-3
    assert 1.8e-3 < found["id3"] < 3.3e-3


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
        bare = budget.resistor_noise_factor(budget.design()["switch_ron"], setting["temp"])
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


# ---------------------------------------------------------------- supply returns
def test_return_impedance_of_a_known_return():
    # three 10 ohm units across a capacitor of equal reactance: R (1 - j) / 2
    resistance = 10.0 / 3
    capacitance = 1 / (budget.OMEGA * resistance)
    supply = ([(0.5e-6, 20e-6)] * 3, capacitance)
    found = budget.return_impedance(supply, budget.RPPD_SHEET["typ"])
    assert found == pytest.approx(resistance * (1 - 1j) / 2, rel=1e-9)


def test_design_reads_the_supply_returns(tmp_path):
    import shutil
    blocks = tmp_path / "blocks"
    shutil.copytree(spice.ROOT / "blocks", blocks)
    found = budget.design(blocks)
    assert len(found["vdd1"][0]) == 3 and 90e-12 < found["vdd1"][1] < 120e-12

    decap = blocks / "decap.spice"
    decap.write_text(re.sub(r"^XC2_\d+ .*\n", "", decap.read_text(), count=7, flags=re.M))
    assert budget.design(blocks)["vdd2"][1] == pytest.approx(found["vdd2"][1] / 2, rel=1e-9)
