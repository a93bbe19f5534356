# ---------------------------------------------------------------- tests/test_sizing.py
# Stage 2 and divider sizing from the budget split
import copy
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mulvira import budget, sizing

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
WINDOW = budget.STAGES[1]
STAGE2 = budget.STAGES[2]


def split_with(**changes):
    """A copy of the written split with some stage rows changed."""
    allocation = copy.deepcopy(budget.ALLOCATION)
    for stage, row in changes.items():
        allocation[stage].update(row)
    return allocation


def sized(folder, allocation=None, name="sizes.toml"):
    """Run the split sizing into folder and read back the file it wrote."""
    path = Path(folder) / name
    sizing.split_report(path, allocation)
    with open(path, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return sized(tmp_path_factory.mktemp("written"))


# ---------------------------------------------------------------- divider equations
# Capacitances are compared in fF, because approx's default absolute
# tolerance of 1e-12 would pass any value in farads.
def test_divider_ratio_and_its_inverse():
    assert sizing.divider_ratio(1e-12, 2e-12, 1e-12) == pytest.approx(0.25, rel=1e-12)
    assert sizing.series_capacitance(1e-12, 2e-12, 1e-12) * 1e15 == pytest.approx(750.0, rel=1e-12)

    coupling, shunt = sizing.divider_caps(0.25, 0.75e-12, 1e-12)
    assert coupling * 1e15 == pytest.approx(1000.0, rel=1e-12)
    assert shunt * 1e15 == pytest.approx(2000.0, rel=1e-12)


def test_divider_without_room_for_the_gate_fails():
    with pytest.raises(sizing.SizingError, match="alone exceeds"):
        sizing.divider_caps(0.5, 0.1e-12, 1e-12)


def test_cmim_square_and_its_side():
    # 1.5 fF/um^2 of area and 0.04 fF/um of perimeter
    assert sizing.cmim(10.0) * 1e15 == pytest.approx(151.6, rel=1e-12)
    assert sizing.cmim(10.0, 1.1) * 1e15 == pytest.approx(166.6, rel=1e-12)
    assert sizing.cmim_side(151.6e-15) == pytest.approx(10.0, rel=1e-9)
    with pytest.raises(sizing.SizingError):
        sizing.cmim_side(-1e-15)


def test_tank_at_and_off_its_centre():
    # tuned at the band centre, Z = wL (Q - j)
    reactance = sizing.OMEGA * 1e-9
    centred = sizing.tank(1e-9, sizing.FREQUENCY)
    assert centred.real == pytest.approx(reactance * sizing.COIL_Q, rel=1e-9)
    assert centred.imag == pytest.approx(-reactance, rel=1e-9)

    # tuned 5 % high: w^2 L C = 1 / 1.1025 and wRC = 0.1 / 1.1025
    detuned = abs(sizing.tank(1e-9, 1.05 * sizing.FREQUENCY))
    assert detuned == pytest.approx(reactance * abs(0.1 + 1j) / abs(0.0929705 + 0.0907029j), rel=1e-5)
    assert detuned == pytest.approx(7.7374 * reactance, rel=1e-4)


def test_window_ratio_takes_the_middle_of_the_allowed_range():
    # L = 1, H = 4. G 1 at the gain corner and 2 at the intercept corner
    # allow k from 1 to 2, so k = sqrt(2).
    high_db = 20 * math.log10(4)
    assert sizing.window_ratio(0.0, high_db, 1.0, 2.0) == pytest.approx(math.sqrt(2), rel=1e-12)

    # falling gain: the whole window at the gain corner, k from 1 to 4
    assert sizing.window_ratio(0.0, high_db, 1.0, 0.5) == pytest.approx(2.0, rel=1e-12)

    # a rise of 5 against a window of 4 leaves no ratio
    with pytest.raises(sizing.SizingError, match="window allows"):
        sizing.window_ratio(0.0, high_db, 1.0, 5.0)


def test_drain_transconductance_of_a_bare_gate():
    # No Cgd, gds or Ls, 50 ohm in series and w Ct 50 ohm = 1, so vgs is
    # the drive over (1 + j) and the current gm / sqrt(2) per volt.
    ct = 1 / (sizing.OMEGA * 50.0)
    device = {"cgs": ct, "cgd": 0.0, "gm": 40e-3, "gds": 0.0, "cascode_gm": 40e-3,
              "kelvin": 300.0, "alpha": 1.0, "gamma_gm": 1.0}
    current = sizing.drain_transconductance(device, 0.0, 1e-18, complex(50.0, 0.0))
    assert abs(current) == pytest.approx(40e-3 / math.sqrt(2), rel=1e-6)


# ---------------------------------------------------------------- intercept equations
def test_gate_coefficients_of_a_known_cubic():
    # i = g1 v + g2 v^2 + g3 v^3 about 0.6 V, so gm = g1 + 2 g2 x + 3 g3 x^2
    g1, g2, g3 = 0.03, 0.02, 0.01
    vgs = np.arange(0.25, 1.2001, 0.025)
    gm = g1 + 2 * g2 * (vgs - 0.6) + 3 * g3 * (vgs - 0.6) ** 2
    found = sizing.gate_coefficients(vgs, gm, 0.6)
    assert found[0] == pytest.approx(g1, rel=1e-9)
    assert found[1] == pytest.approx(g3, rel=1e-9)
    assert sizing.bare_intercept(*found) == pytest.approx(2.0, rel=1e-9)


def test_gate_coefficients_need_points_on_both_sides():
    vgs = np.arange(0.25, 1.2001, 0.025)
    with pytest.raises(sizing.SizingError, match="gate points"):
        sizing.gate_coefficients(vgs, np.ones_like(vgs), 0.25)


def test_degenerated_intercept_scales_as_one_plus_gm_z_to_three_halves():
    assert sizing.degenerated_intercept(0.5, 20e-3, 0.0, 50.0) == pytest.approx(0.5 * 2 ** 1.5, rel=1e-12)
    assert sizing.degenerated_intercept(0.5, 20e-3, 0.0, 50j) == pytest.approx(0.5 * 2 ** 0.75, rel=1e-12)

    # gm = 0 and w Cgs Zs = j: |1 + j|^(3/2) / |1 + j|^(1/2) = sqrt(2)
    cgs = 1 / (sizing.OMEGA * 100.0)
    assert sizing.degenerated_intercept(0.5, 0.0, cgs, 100.0) == pytest.approx(0.5 * math.sqrt(2), rel=1e-12)


def test_intercept_amplitude_at_the_50_ohm_level():
    assert sizing.intercept_amplitude(10.0) == pytest.approx(1.0, rel=1e-12)
    assert sizing.amplitude_dbm(sizing.intercept_amplitude(2.0)) == pytest.approx(2.0, abs=1e-12)


# ---------------------------------------------------------------- netlist reader
def test_reader_takes_square_sides(monkeypatch):
    monkeypatch.setattr(sizing, "BLOCKS", CASES / "good")
    assert sizing.square_side("divider", "XCd") == pytest.approx(30.0)
    assert sizing.square_side("divider", "XCc") == pytest.approx(12.5)
    assert sizing.square_side("divider", "XCp") == pytest.approx(25.0)
    assert sizing.spice_number("0.8n") * 1e9 == pytest.approx(0.8, rel=1e-12)
    assert sizing.spice_number("2meg") == pytest.approx(2e6)


@pytest.mark.parametrize("case, message", [
    ("continued", "continuation lines are not read"),
    ("oblong", "not square"),
    ("absent", "no such netlist"),
])
def test_reader_refuses_what_it_cannot_read(monkeypatch, case, message):
    monkeypatch.setattr(sizing, "BLOCKS", CASES / case)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.square_side("divider", "XCp")


def test_reader_refuses_a_garbled_number():
    with pytest.raises(sizing.SizingError, match="SPICE number"):
        sizing.spice_number("14.1uu")


# ---------------------------------------------------------------- targets from the split
def test_written_file_carries_the_split(written):
    window = budget.ALLOCATION[WINDOW]["gain_db"]
    assert written["targets"]["stage1_gain_db"] == pytest.approx(list(window))
    assert written["targets"]["stage2_iip3_dbm"] == pytest.approx(budget.ALLOCATION[STAGE2]["iip3_dbm"])
    assert written["targets"]["gain_corner"] == budget.BINDING["gain_db"]
    assert written["targets"]["iip3_corner"] == budget.BINDING["iip3_dbm"]
    assert written["targets"]["m3_gate_iip3_dbm"] == pytest.approx(
        budget.ALLOCATION[STAGE2]["iip3_dbm"] + sizing.SWITCH_CEILING_DB + window[1], abs=1e-3)


def test_written_sizes_meet_the_split_by_their_own_equations(written):
    low, high = budget.ALLOCATION[WINDOW]["gain_db"]
    gains = written["figures"]["stage1_gain_db"]
    assert low <= gains[budget.BINDING["gain_db"]] <= high
    assert gains[budget.BINDING["iip3_dbm"]] <= high
    assert written["figures"]["m3_gate_iip3_dbm"] >= written["targets"]["m3_gate_iip3_dbm"] - 1e-3
    assert written["figures"]["stage2_gain_db"] >= budget.ALLOCATION[STAGE2]["gain_db"][0]
    assert written["divider"]["cc_um"] > 0 and written["divider"]["cp_um"] > 0
    assert written["stage2"]["m3_fingers"] % 2 == 0


def test_first_line_says_the_file_is_generated(tmp_path):
    sizing.split_report(tmp_path / "sizes.toml")
    first = (tmp_path / "sizes.toml").read_text().splitlines()[0]
    assert first.startswith("# Generated by mulvira/sizing.py")


def test_window_moved_up_2_db_raises_the_ratio(monkeypatch, tmp_path, written):
    low, high = budget.ALLOCATION[WINDOW]["gain_db"]
    monkeypatch.setattr(budget, "ALLOCATION", split_with(**{WINDOW: {"gain_db": (low + 2, high + 2)}}))
    moved = sized(tmp_path)
    assert moved["divider"]["ratio"] / written["divider"]["ratio"] == pytest.approx(10 ** 0.1, rel=1e-4)
    assert moved["divider"]["cp_um"] < written["divider"]["cp_um"] - 0.5
    assert moved["divider"]["cd_um"] == pytest.approx(written["divider"]["cd_um"])


def stage2_of(folder, iip3_dbm):
    found = sized(folder, split_with(**{STAGE2: {"iip3_dbm": iip3_dbm}}), f"sizes{iip3_dbm:+g}.toml")
    return found["stage2"]["ls2_nh"], found["stage2"]["m3_gm_id"][budget.BINDING["gain_db"]]


def test_stage2_target_raised_3_db_asks_more_of_stage_2(tmp_path):
    # from a target that M3 alone cannot hold, so that the raise binds
    base = budget.ALLOCATION[STAGE2]["iip3_dbm"] + 6
    ls2, gm_id = stage2_of(tmp_path, base)
    raised_ls2, raised_gm_id = stage2_of(tmp_path, base + 3)
    assert ls2 > 0
    assert raised_ls2 > ls2 + 0.05 or raised_gm_id < gm_id - 0.05


def test_stage2_sizes_never_relax_as_the_target_rises(tmp_path):
    steps = [stage2_of(tmp_path, budget.ALLOCATION[STAGE2]["iip3_dbm"] + raise_db) for raise_db in (0, 3, 6, 9)]
    for (ls2, gm_id), (next_ls2, next_gm_id) in zip(steps, steps[1:]):
        assert next_ls2 >= ls2 - 1e-9 or next_gm_id < gm_id
        assert next_gm_id <= gm_id + 1e-9


# ---------------------------------------------------------------- targets that cannot be met
@pytest.mark.parametrize("changes, message", [
    ({STAGE2: {"iip3_dbm": 20.0}}, "no M3 density"),
    ({WINDOW: {"gain_db": (40.0, 41.0)}, STAGE2: {"iip3_dbm": -40.0}}, "no divider reaches"),
    ({WINDOW: {"gain_db": (9.5, None)}}, "no gain window"),
])
def test_unmet_target_fails_and_writes_nothing(tmp_path, changes, message):
    path = tmp_path / "sizes.toml"
    path.write_text("# left from an earlier run\n")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.split_report(path, split_with(**changes))
    assert not path.exists()


def test_window_narrower_than_the_rise_between_corners_fails(tmp_path):
    # the hand model's gain at ss_hot is above that at ff_cold, so with the
    # corners' roles swapped a 1 dB window cannot hold both
    swapped = {"gain_db": budget.BINDING["iip3_dbm"], "added": budget.BINDING["added"],
               "iip3_dbm": budget.BINDING["gain_db"]}
    path = tmp_path / "sizes.toml"
    with pytest.raises(sizing.SizingError, match="window allows"):
        sizing.split_report(path, split_with(**{WINDOW: {"gain_db": (10.0, 11.0)}}), swapped)
    assert not path.exists()


def test_command_fails_without_printing_a_size(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(budget, "ALLOCATION", split_with(**{STAGE2: {"iip3_dbm": 20.0}}))
    monkeypatch.setattr(sizing, "SIZES", tmp_path / "sizes.toml")
    monkeypatch.setattr(sys, "argv", ["sizing", "--split"])
    with pytest.raises(SystemExit, match="sizing: no M3 density"):
        sizing.main()
    assert "Cc side" not in capsys.readouterr().out
    assert not (tmp_path / "sizes.toml").exists()
