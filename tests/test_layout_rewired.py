# ---------------------------------------------------------------- tests/test_layout_rewired.py
# Switch redrawn from a rewired netlist follows its nets
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = sys.executable
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402
import netlist  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "shunt_gate_from_rx_on.patch"
LEAVES = ("trsw", "lna1", "bias")


def run(command, **kwargs):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **kwargs)


def switch(*lines):
    return netlist.Block("trsw", ["ant", "lna_in", "rx_on", "rx_off", "vss"], [netlist.device(line, "trsw") for line in lines])


SERIES = "XMser_1 lna_in gser ant vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1"
SHUNT = "XMsh_1 lna_in gsh vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1"


# ---------------------------------------------------------------- nets from the netlist
@pytest.mark.parametrize("line, control", [("XRsh rx_off gsh vss rppd w=0.5u l=19u", "rx_off"),
                                           ("XRsh gsh rx_on vss rppd w=0.5u l=19u", "rx_on")])
def test_gate_feed_either_end(line, control):
    block = switch(SERIES, SHUNT, line)
    resistor, net = core.gate_feed(block, "gsh")
    assert (resistor.name, net) == ("XRsh", control)


@pytest.mark.parametrize("lines, found", [((), 0), (("XRsh rx_off gsh vss rppd w=0.5u l=19u",
                                                     "XRsh2 rx_on gsh vss rppd w=0.5u l=19u"), 2)])
def test_gate_feed_needs_one_resistor(lines, found):
    with pytest.raises(netlist.NetlistError, match=f"gate net gsh needs one rppd, found {found}"):
        core.gate_feed(switch(SERIES, SHUNT, *lines), "gsh")


def test_switch_nets_either_orientation():
    block = switch(SERIES, SHUNT)
    assert core.switch_nets(block, block.devices[0], block.devices[1]) == ("lna_in", "ant", "vss")
    block = switch("XMser_1 ant gser lna_in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1",
                   "XMsh_1 vss gsh lna_in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1")
    assert core.switch_nets(block, block.devices[0], block.devices[1]) == ("lna_in", "ant", "vss")


@pytest.mark.parametrize("shunt, message", [
    ("XMsh_1 rx_off gsh vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1", "must run from rx_off"),
    ("XMsh_1 lna_in gsh rx_off vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1", "one channel end on its body"),
    ("XMsh_1 lna_in gser vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1", "two buses"),
    ("XMsh_1 lna_in gsh vss ant sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1", "one guard ring")])
def test_switch_nets_undrawable(shunt, message):
    block = switch(SERIES, shunt)
    with pytest.raises(netlist.NetlistError, match=message):
        core.switch_nets(block, block.devices[0], block.devices[1])


# ---------------------------------------------------------------- the planted fault, drawn
@pytest.fixture(scope="module")
def rewired(tmp_path_factory):
    work = tmp_path_factory.mktemp("rewired")
    for folder in ("clean", "patched"):
        (work / folder / "blocks").mkdir(parents=True)
        for leaf in LEAVES:
            shutil.copy(ROOT / "blocks" / f"{leaf}.spice", work / folder / "blocks")
    done = run(["patch", "-p1", "-d", str(work / "patched"), "-i", str(PATCH)])
    assert done.returncode == 0, done.stdout + done.stderr
    blocks = work / "patched" / "blocks"
    assert "XRsh rx_on gsh vss rppd" in (blocks / "trsw.spice").read_text()

    layout = work / "layout"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    for command, env in ((["klayout", "-zz", "-rd", f"out={layout}", "-rd", f"blocks={blocks}", "-r",
                           "layout/devices.py"], dict(os.environ, KLAYOUT_PATH=str(kit))),
                         ([PYTHON, "layout/core.py", "--out", str(layout), "--blocks", str(blocks)], None)):
        done = run(command, env=env)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    yield work
    shutil.rmtree(work, ignore_errors=True)


def lvs(work, cell, blocks):
    folder = work / f"lvs-{blocks}"
    done = run([PYTHON, "layout/cdl.py", cell, str(folder / f"{cell}.cdl"), "--layout", str(work / "layout"),
                "--blocks", str(work / blocks / "blocks")])
    assert done.returncode == 0, done.stderr
    return run([PYTHON, "layout/check.py", "lvs", cell, "--layout", str(work / "layout"), "--out", str(folder)])


def test_shunt_resistor_drawn_to_rx_on(rewired):
    assert "lvs trsw: PASS" in lvs(rewired, "trsw", "patched").stdout


def test_redrawn_switch_differs_from_clean_netlist(rewired):
    done = lvs(rewired, "trsw", "clean")
    assert done.returncode == 1 and "lvs trsw: FAIL, mismatch in trsw" in done.stdout


def test_redrawn_core_matches(rewired):
    assert "lvs core: PASS" in lvs(rewired, "core", "patched").stdout


def test_unused_port_keeps_its_label(rewired):
    import gdstk

    library = gdstk.read_gds(str(rewired / "layout" / "trsw.gds"))
    top = next(cell for cell in library.cells if cell.name == "trsw")
    labels = [label.text for label in top.labels]
    assert sorted(labels) == ["ant", "lna_in", "rx_off", "rx_on", "vss"]
