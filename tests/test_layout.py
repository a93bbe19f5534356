# ---------------------------------------------------------------- tests/test_layout.py
# Netlist reader, LVS netlist and report parsers of the layout flow
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import cdl  # noqa: E402
import check  # noqa: E402
import netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "layout"


# ---------------------------------------------------------------- numbers
@pytest.mark.parametrize("text, expected", [("10u", 10e-6), ("0.13u", 0.13e-6), ("2", 2.0),
                                            ("1.5meg", 1.5e6), ("20f", 20e-15), ("3e-6", 3e-6)])
def test_value(text, expected):
    assert netlist.value(text) == pytest.approx(expected)


def test_value_garbled():
    with pytest.raises(netlist.NetlistError, match="not a number"):
        netlist.value("u10")


# ---------------------------------------------------------------- netlist reader
def test_groups_and_sizes():
    block = netlist.read("good", CASES / "blocks")
    assert block.ports == ["a", "b", "vdd", "vss"]
    inputs = block.group("M1")
    assert len(inputs) == 3
    assert inputs[0].kind == "rfnmos"
    assert inputs[0].um("w") == pytest.approx(10.0)
    assert block.device("Mp").params["l"] == "1u"
    assert block.device("C1").kind == "cmim"
    assert block.device("R1").um("l") == pytest.approx(38.0)


def test_dummy_is_not_a_finger():
    block = netlist.read("good", CASES / "blocks")
    assert [device.name for device in block.group("Mp")] == ["XMp_1"]
    assert block.device("Mpdum").dummy
    with pytest.raises(netlist.NetlistError, match="no device group Mpdum"):
        block.group("Mpdum")


@pytest.mark.parametrize("name, message", [("unknown", "unknown model npn13G2"),
                                           ("short", "takes 4 nets"),
                                           ("open", "no complete subcircuit"),
                                           ("absent", "no netlist")])
def test_bad_netlists(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(name, CASES / "blocks")


def test_leaves_read():
    for leaf in cdl.LEAVES:
        block = netlist.read(leaf)
        assert block.devices, leaf
        assert all(device.block == leaf for device in block.devices)


@pytest.mark.parametrize("params, fits", [({"w": "10u", "ng": "40"}, True), ({"w": "10.5u", "ng": "10"}, False),
                                          ({"w": "10u", "ng": "41"}, False)])
def test_rf_instance_limits(params, fits):
    device = netlist.Device("XM1_1", ["d", "g", "s", "b"], "sg13_lv_nmos", dict(params, l="0.13u", rfmode="1"))
    if fits:
        device.check_limits()
    else:
        with pytest.raises(netlist.NetlistError, match="exceeds the kit's 40 gates and 10 um"):
            device.check_limits()


def test_leaves_within_kit_limits():
    for leaf in cdl.LEAVES:
        for device in netlist.read(leaf).devices:
            device.check_limits()


# ---------------------------------------------------------------- LVS netlist
def test_cdl_elements():
    block = netlist.read("good", CASES / "blocks")
    lines = {device.name: cdl.element(device) for device in block.devices}
    assert lines["XM1_1"] == "MM1_1 x a vss vss sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=1"
    assert lines["XMp_1"] == "MMp_1 x b vdd vdd sg13_lv_pmos w=4u l=1u ng=1 rfmode=0"
    assert lines["XC1"] == "CC1 a x cap_cmim w=11.5u l=11.5u"
    assert lines["XR1"] == "RR1 a b vss rppd w=0.5u l=38u"


def test_drawn_dummies_added_once(tmp_path):
    block = netlist.read("good", CASES / "blocks")
    (tmp_path / "good.dummies.spice").write_text(
        "* drawn\nXMpdum_1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1\n"
        "XMndum_1 vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n")
    extra = cdl.drawn_dummies(block, tmp_path)
    assert [device.name for device in extra] == ["XMndum_1"]


def test_core_cascode_supply_apart(tmp_path):
    path = tmp_path / "core.cdl"
    cdl.write("core", path, tmp_path)
    words = [line.split() for line in path.read_text().splitlines()]
    top = next(line for line in words if line[:2] == [".SUBCKT", "core"])
    assert {"vdd", "vdd1"} <= set(top[2:])

    supplies = {}
    for line in words:
        if line and line[0] in ("Xlna1", "Xbias"):
            ports = netlist.read(line[-1]).ports
            supplies[line[0]] = dict(zip(ports, line[1:-1]))["vdd"]
    assert supplies == {"Xlna1": "vdd1", "Xbias": "vdd"}


# ---------------------------------------------------------------- DRC report
def report(path, cell, items, rules=check.MIN_RULES):
    categories = "".join(f"<category><name>R.{index}</name></category>" for index in range(rules))
    entries = "".join(f"<item><category>'{rule}'</category><values><value>box</value></values></item>"
                      for rule in items)
    path.write_text(f"<?xml version='1.0'?><report-database><top-cell>{cell}</top-cell>"
                    f"<categories>{categories}</categories><cells/><items>{entries}</items></report-database>")
    return path


def test_drc_clean(tmp_path):
    assert sum(check.drc_violations(report(tmp_path / "r.lyrdb", "bias", []), "bias").values()) == 0


def test_drc_counts(tmp_path):
    counts = check.drc_violations(report(tmp_path / "r.lyrdb", "bias", ["M1.b", "TM1.b", "M1.b"]), "bias")
    assert counts == {"M1.b": 2, "TM1.b": 1}


def test_drc_missing(tmp_path):
    with pytest.raises(check.CheckError, match="no DRC report"):
        check.drc_violations(tmp_path / "absent.lyrdb", "bias")


def test_drc_garbled(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text("<report-database><top-cell>bias")
    with pytest.raises(check.CheckError, match="unreadable"):
        check.drc_violations(path, "bias")


def test_drc_short_run(tmp_path):
    with pytest.raises(check.CheckError, match="fewer than"):
        check.drc_violations(report(tmp_path / "r.lyrdb", "bias", [], rules=12), "bias")


def test_drc_other_cell(tmp_path):
    with pytest.raises(check.CheckError, match="top cell 'lna1'"):
        check.drc_violations(report(tmp_path / "r.lyrdb", "lna1", []), "bias")


# ---------------------------------------------------------------- LVS report
LVS = CASES / "lvs"


def test_lvs_match():
    assert check.lvs_mismatches(LVS / "match.lvsdb", "oneres") == []


def test_lvs_mismatch():
    assert check.lvs_mismatches(LVS / "mismatch.lvsdb", "oneres") == ["oneres"]


def test_lvs_missing(tmp_path):
    with pytest.raises(check.CheckError, match="no LVS report"):
        check.lvs_mismatches(tmp_path / "absent.lvsdb", "oneres")


def test_lvs_garbled(tmp_path):
    path = tmp_path / "oneres.lvsdb"
    path.write_text("#%lvsdb-klayout\nJ(\n W(oneres\n")
    with pytest.raises(check.CheckError, match="unreadable"):
        check.lvs_mismatches(path, "oneres")


def test_lvs_other_cell():
    with pytest.raises(check.CheckError, match="top cell bias was not compared"):
        check.lvs_mismatches(LVS / "match.lvsdb", "bias")


# ---------------------------------------------------------------- interdigitation
def test_mirror_order_is_symmetric():
    import core

    order = core.mirror_order([("Mp0", 1), ("Mp1", 8), ("Mp3", 10)])
    assert order == order[::-1]
    assert [order.count(name) for name in ("Mp0", "Mp1", "Mp3")] == [1, 8, 10]
    assert order[len(order) // 2] == "Mp0"


def test_mirror_order_pair():
    import core

    assert core.mirror_order([("Mn0", 2), ("Mn1", 2)]) == ["Mn0", "Mn1", "Mn1", "Mn0"]


# ---------------------------------------------------------------- bias devices drawn
def bias_block(*lines):
    return netlist.Block("bias", ["iref", "en", "vb1", "vb2", "vdd", "vss"], [netlist.device(line, "bias") for line in lines])


BIAS_LINES = ("XMp1_1 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1",
              "XMp1_2 r1 pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1",
              "XMpdum_1 vdd vdd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1",
              "XCr1 r1 vss cap_cmim w=40u l=40u",
              "XRk vdd knee vss rppd w=0.5u l=22u")


def test_undrawn_lists_what_no_column_holds():
    import core

    block = bias_block(*BIAS_LINES)
    assert core.undrawn(block, ["Mp1", "Cr1", "Rk"]) == []
    assert core.undrawn(block, ["Mp1"]) == ["Cr1", "Rk"]
    assert core.undrawn(block, []) == ["Cr1", "Mp1", "Rk"]


def test_bias_leaf_draws_every_group_of_its_netlist():
    import core

    block = netlist.read("bias")
    groups = {device.group for device in block.devices if not device.dummy}
    assert set(core.RESISTORS) == {device.group for device in block.devices if device.kind == "rppd"}
    assert set(core.CAPACITORS) == {device.group for device in block.devices if device.kind == "cmim"}
    assert {"M1r", "M2r", "M3r", "Ma1", "Ma3", "Md1", "Md3", "Mk"} <= groups


# ---------------------------------------------------------------- plate feeds and clearances
def test_tab_meets_plate_side():
    import core

    leaf = core.Leaf("t", None)
    core.tab(leaf, 5, core.Box(0, 0, 10, 10), core.landing(-3.0, 2.0, 1.0), 1.0)
    (x0, y0), (x1, y1) = leaf.cell.polygons[0].bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((-3.0, 1.5, 0.1, 2.5))


@pytest.mark.parametrize("x, y", [(-3.0, 9.8), (-3.0, -0.2), (9.8, 13.0)])
def test_tab_past_plate_side(x, y):
    import core

    with pytest.raises(ValueError, match="runs past the side of plate"):
        core.tab(core.Leaf("t", None), 5, core.Box(0, 0, 10, 10), core.landing(x, y, 1.0), 1.0)


def test_clear_in_either_order():
    import core

    low, high = core.Box(0, 0, 10, 10), core.Box(2, 10.5, 8, 20)
    for first, second in ((low, high), (high, low)):
        core.clear(core.Leaf("t", None), first, second, 0.5)
        with pytest.raises(ValueError, match="0.500 um apart, under 1.0 um"):
            core.clear(core.Leaf("t", None), first, second, 1.0)
