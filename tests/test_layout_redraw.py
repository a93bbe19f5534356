# ---------------------------------------------------------------- tests/test_layout_redraw.py
# Layout redrawn from resized block netlists still matches them
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = sys.executable

# Each case re-centres counts and capacitor sizes as a designer might. The narrow case draws the
# RF devices as ten 1 um fingers and the references as 1 um units, the wide case keeps the block
# netlists' two 5 um fingers and 5 um units, with the fewest input devices and the largest Cex.
CASES = {
    "narrow": {"fingers": (10, "1u"),
               "counts": {"lna1": {"M1": 24, "M2": 9}, "trsw": {"Mser": 20, "Msh": 2},
                          "bias": {"M1r": 12, "M2r": 12, "M3r": 5, "Mp1": 11}},
               "sizes": {"lna1": {"XCex": "w=13u l=14u", "XCdc": "w=48u l=48u"}, "bias": {"XCb2": "w=15u l=22u"}}},
    "wide": {"fingers": None,
             "counts": {"lna1": {"M1": 12, "M2": 16}, "trsw": {"Mser": 12, "Msh": 4},
                        "bias": {"M1r": 3, "M2r": 3, "M3r": 4}},
             "sizes": {"lna1": {"XCex": "w=20u l=20u"}}},
}
REFERENCES = ("M1r", "M2r", "M3r")


def resize(text, group, count):
    lines = text.splitlines()
    rows = [index for index, line in enumerate(lines) if re.match(rf"X{group}_\d+ ", line)]
    assert rows, group
    first = lines[rows[0]]
    fresh = [re.sub(rf"^X{group}_\d+", f"X{group}_{index + 1}", first) for index in range(count)]
    return "\n".join(lines[:rows[0]] + fresh + lines[rows[-1] + 1:]) + "\n"


def sized(text, name, size):
    return re.sub(rf"^({name} .*cap_cmim) w=\S+ l=\S+", rf"\1 {size}", text, flags=re.M)


def fingered(text, gates, unit):
    """RF devices at GATES fingers of their own width, reference units and their dummies UNIT wide."""
    text = re.sub(r"^(X\S+ .*sg13_lv_nmos .*)\bng=\d+(.*rfmode=1)", rf"\g<1>ng={gates}\2", text, flags=re.M)
    references = "|".join(REFERENCES)
    return re.sub(rf"^(X(?:{references})(?:dum)?_\d+ .*) w=\S+", rf"\1 w={unit}", text, flags=re.M)


def run(command, **kwargs):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **kwargs)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


@pytest.fixture(scope="module", params=sorted(CASES))
def redrawn(request, tmp_path_factory):
    case = CASES[request.param]
    work = tmp_path_factory.mktemp(f"redraw-{request.param}")
    blocks = work / "blocks"
    blocks.mkdir()
    for leaf in ("trsw", "lna1", "bias"):
        text = (ROOT / "blocks" / f"{leaf}.spice").read_text()
        if case["fingers"]:
            text = fingered(text, *case["fingers"])
        for group, count in case["counts"][leaf].items():
            text = resize(text, group, count)
        for name, size in case["sizes"].get(leaf, {}).items():
            text = sized(text, name, size)
        (blocks / f"{leaf}.spice").write_text(text)
    layout = work / "layout"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    run(["klayout", "-zz", "-rd", f"out={layout}", "-rd", f"blocks={blocks}", "-r", "layout/devices.py"],
        env=dict(os.environ, KLAYOUT_PATH=str(kit)))
    run([PYTHON, "layout/core.py", "--out", str(layout), "--blocks", str(blocks)])
    yield request.param, work
    shutil.rmtree(work, ignore_errors=True)


def test_resized_netlists_are_read(redrawn):
    name, work = redrawn
    case = CASES[name]
    text = (work / "blocks" / "lna1.spice").read_text()
    assert len(re.findall(r"^XM1_\d+ ", text, re.M)) == case["counts"]["lna1"]["M1"]
    assert f"XCex g1 s1 cap_cmim {case['sizes']['lna1']['XCex']}" in text
    gates = case["fingers"][0] if case["fingers"] else 2
    assert re.search(rf"^XM2_1 d1 gc x1 vss sg13_lv_nmos w=10u l=0.13u ng={gates} rfmode=1$", text, re.M)


def test_fingered_rewrites_only_rf_devices_and_references():
    text = ("XM1_1 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1\n"
            "XMn0 iref iref vss vss sg13_lv_nmos w=10u l=2u ng=2\n"
            "XM1r_1 x1r r1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1\n"
            "XM1rdum_1 vss vss vss vss sg13_lv_nmos w=5u l=0.13u ng=1\n"
            "XMpdum_1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1\n")
    assert fingered(text, 10, "1u").splitlines() == [
        "XM1_1 x1 g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=1",
        "XMn0 iref iref vss vss sg13_lv_nmos w=10u l=2u ng=2",
        "XM1r_1 x1r r1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
        "XM1rdum_1 vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
        "XMpdum_1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=1u ng=1"]


@pytest.mark.parametrize("cell", ["trsw", "lna1", "bias", "core"])
def test_redrawn_cell_matches(redrawn, cell):
    _, work = redrawn
    lvs = work / "lvs"
    run([PYTHON, "layout/cdl.py", cell, str(lvs / f"{cell}.cdl"), "--layout", str(work / "layout"),
         "--blocks", str(work / "blocks")])
    out = run([PYTHON, "layout/check.py", "lvs", cell, "--layout", str(work / "layout"), "--out", str(lvs)])
    assert f"lvs {cell}: PASS" in out


def test_redrawn_lna1_is_clean(redrawn):
    _, work = redrawn
    out = run([PYTHON, "layout/check.py", "drc", "lna1", "--layout", str(work / "layout"), "--out",
               str(work / "drc")])
    assert "drc lna1: PASS, clean" in out
