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
WINDOW = "antenna to M3's gate"
STAGE2 = "M3's gate to the mixer"

# gate gains of a known front end at k = 0.25, in dB, and its tanks
BASE_DB = {"tt": 13.0, "ss_cold": 12.0, "ss_hot": 11.0, "ff_cold": 12.0, "ff_cold_typcap": 13.5}
KNOWN_GATE = 100e-15


def split_with(**changes):
    """A copy of the written split with some parts changed."""
    split = copy.deepcopy(budget.SPLIT)
    for part, row in changes.items():
        split[part].update(row)
    return split


def known_ratio(changes):
    side = {name: float(changes[("divider", name, "w")].rstrip("u")) for name in ("XCc", "XCp")}
    coupling, shunt = sizing.cmim(side["XCc"]), sizing.cmim(side["XCp"])
    return coupling / (coupling + shunt + KNOWN_GATE)


@pytest.fixture
def known(monkeypatch):
    """Block testbenches and tank sweeps of a known front end, whose gate gain
    follows the divider ratio with a small bend, so that the loop needs more
    than one step."""
    calls = []

    def gains(corner, changes, folder):
        ratio = known_ratio(changes)
        calls.append((corner, ratio))
        return {"gate_db": BASE_DB[corner] + 20 * math.log10(ratio / 0.25) + 2.0 * (ratio - 0.25) ** 2,
                "stage2_db": 10.0}

    def centres(corner, changes, folder):
        return {name: sizing.tank_centre(corner, name) for name in sizing.TANKS}

    monkeypatch.setattr(sizing, "block_gains", gains)
    monkeypatch.setattr(sizing, "tank_centres", centres)
    return calls


def sized(folder, split=None, name="sizes.toml"):
    """Run the split sizing into folder and read back the file it wrote."""
    path = Path(folder) / name
    sizing.split_report(path, split, work=Path(folder) / "work")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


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


# ---------------------------------------------------------------- divider in the loop
def test_loop_centres_every_corner_in_the_window(known, tmp_path):
    written = sized(tmp_path)
    low, high = budget.SPLIT[WINDOW]["gain_db"]
    gates = written["testbenches"]["gate_gain_db"]
    assert sorted(gates) == sorted(sizing.LOOP_CORNERS)
    assert min(gates.values()) - low == pytest.approx(high - max(gates.values()), abs=0.1)
    assert low < min(gates.values()) and max(gates.values()) < high
    assert len({corner for corner, _ in known}) == len(sizing.LOOP_CORNERS)


def test_first_line_says_the_file_is_generated(known, tmp_path):
    sized(tmp_path)
    first = (tmp_path / "sizes.toml").read_text().splitlines()[0]
    assert first.startswith("# Generated by mulvira/sizing.py")


def test_written_file_carries_the_split(known, tmp_path):
    written = sized(tmp_path)
    assert written["targets"]["gate_gain_db"] == pytest.approx(list(budget.SPLIT[WINDOW]["gain_db"]))
    assert written["targets"]["stage2_iip3_dbm"] == pytest.approx(budget.SPLIT[STAGE2]["iip3_dbm"])
    assert written["targets"]["m3_gate_iip3_dbm"] == pytest.approx(
        budget.SPLIT[STAGE2]["iip3_dbm"] + budget.SPLIT[WINDOW]["gain_db"][1], abs=1e-3)
    assert written["stage2"]["m3_fingers"] % 2 == 0


def test_window_moved_down_2_db_lowers_the_gate_gain_2_db(known, tmp_path):
    # down, because a higher window also raises stage 2's intercept target past M3's reach
    low, high = budget.SPLIT[WINDOW]["gain_db"]
    base = sized(tmp_path / "base")
    moved = sized(tmp_path / "moved", split_with(**{WINDOW: {"gain_db": (low - 2, high - 2)}}))
    for corner, gain in base["testbenches"]["gate_gain_db"].items():
        assert moved["testbenches"]["gate_gain_db"][corner] == pytest.approx(gain - 2.0, abs=0.1)
    assert moved["divider"]["ratio"] < base["divider"]["ratio"]
    assert moved["divider"]["cp_um"] > base["divider"]["cp_um"] + 0.5
    assert moved["divider"]["cd_um"] == pytest.approx(base["divider"]["cd_um"])


def test_spread_wider_than_the_window_fails_and_writes_nothing(known, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("# left from an earlier run\n")
    with pytest.raises(sizing.SizingError, match="more than its"):
        sizing.split_report(path, split_with(**{WINDOW: {"gain_db": (12.0, 13.0)}}), work=tmp_path / "work")
    assert not path.exists()


def test_stale_tank_centre_fails(known, monkeypatch, tmp_path):
    def moved(corner, changes, folder):
        return {"Ld1": sizing.tank_centre(corner, "Ld1") + 40e6, "Ld2": sizing.tank_centre(corner, "Ld2")}

    monkeypatch.setattr(sizing, "tank_centres", moved)
    with pytest.raises(sizing.SizingError, match="Ld1 tank sits at"):
        sized(tmp_path)


@pytest.mark.parametrize("gates, shift", [
    ({"a": 10.0, "b": 12.0}, 2.5), ({"a": 12.0, "b": 10.0}, 2.5), ({"a": 15.0, "b": 17.0}, -2.5),
])
def test_loop_shift_in_either_order(gates, shift):
    assert sizing.loop_shift(gates, 11.0, 16.0) == pytest.approx(shift)


def test_loop_shift_refuses_a_spread_wider_than_the_window():
    with pytest.raises(sizing.SizingError, match="spreads 6.00 dB"):
        sizing.loop_shift({"a": 9.0, "b": 15.0}, 11.0, 16.0)


# ---------------------------------------------------------------- stage 2 from its share
def stage2_of(iip3_dbm):
    targets = sizing.split_targets(split_with(**{STAGE2: {"iip3_dbm": iip3_dbm}}))
    found = sizing.stage2_size(targets, sizing.present_design())
    return found["ls2"] * 1e9, found["devices"][budget.BINDING["gain_db"]]["gm_id"]


def test_stage2_target_raised_to_the_split_asks_more_of_stage_2():
    # M3 alone holds about 1.5 dB under the split's target, so from 1 dB under it the raise binds
    base = budget.SPLIT[STAGE2]["iip3_dbm"] - 1.0
    ls2, gm_id = stage2_of(base)
    raised_ls2, raised_gm_id = stage2_of(base + 1.0)
    assert ls2 > 0
    assert raised_ls2 > ls2 + 0.05 or raised_gm_id < gm_id - 0.05


def test_stage2_sizes_never_relax_as_the_target_rises():
    steps = [stage2_of(budget.SPLIT[STAGE2]["iip3_dbm"] + raise_db) for raise_db in (-6, -4, -2, 0)]
    for (ls2, gm_id), (next_ls2, next_gm_id) in zip(steps, steps[1:]):
        assert next_ls2 >= ls2 - 1e-9 or next_gm_id < gm_id
        assert next_gm_id <= gm_id + 1e-9


@pytest.mark.parametrize("changes, message", [
    ({STAGE2: {"iip3_dbm": 20.0}}, "no M3 density"),
    ({WINDOW: {"gain_db": (9.5, None)}}, "no window"),
])
def test_unmet_target_fails_and_writes_nothing(known, tmp_path, changes, message):
    path = tmp_path / "sizes.toml"
    path.write_text("# left from an earlier run\n")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.split_report(path, split_with(**changes), work=tmp_path / "work")
    assert not path.exists()


def test_command_fails_without_printing_a_size(known, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(budget, "SPLIT", split_with(**{STAGE2: {"iip3_dbm": 20.0}}))
    monkeypatch.setattr(sizing, "SIZES", tmp_path / "sizes.toml")
    monkeypatch.setattr(sizing, "LOOP_WORK", tmp_path / "work")
    monkeypatch.setattr(sys, "argv", ["sizing", "--split"])
    with pytest.raises(SystemExit, match="sizing: no M3 density"):
        sizing.main()
    assert "divider:" not in capsys.readouterr().out
    assert not (tmp_path / "sizes.toml").exists()


# ---------------------------------------------------------------- netlists beside the sizing
def test_netlists_hold_what_the_loop_sizes(tmp_path):
    # The real loop, with the block testbenches at every corner of LOOP_CORNERS.
    # It settles within LOOP_TOLERANCE (0.05 dB), about 0.1 um of a side.
    written = sized(tmp_path)
    design = sizing.present_design()
    assert design["cc_um"] == pytest.approx(written["divider"]["cc_um"], abs=0.1)
    assert design["cp_um"] == pytest.approx(written["divider"]["cp_um"], abs=0.1)
    assert design["ls2"] * 1e9 == pytest.approx(written["stage2"]["ls2_nh"], abs=0.002)
    assert design["m3_fingers"] == written["stage2"]["m3_fingers"]
