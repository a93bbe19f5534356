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

# new repeat counts and capacitor sizes, as a designer might re-centre them
COUNTS = {"lna1": {"M1": 24, "M2": 9}, "trsw": {"Mser": 20, "Msh": 2},
          "bias": {"M1r": 12, "M2r": 12, "M3r": 5, "Mp1": 11}}
SIZES = {"lna1": {"XCex": "w=13u l=14u", "XCdc": "w=48u l=48u"}, "bias": {"XCb2": "w=15u l=22u"}}


def resize(text, group, count):
    lines = text.splitlines()
    rows = [index for index, line in enumerate(lines) if re.match(rf"X{group}_\d+ ", line)]
    assert rows, group
    first = lines[rows[0]]
    fresh = [re.sub(rf"^X{group}_\d+", f"X{group}_{index + 1}", first) for index in range(count)]
    return "\n".join(lines[:rows[0]] + fresh + lines[rows[-1] + 1:]) + "\n"


def sized(text, name, size):
    return re.sub(rf"^({name} .*cap_cmim) w=\S+ l=\S+", rf"\1 {size}", text, flags=re.M)


def run(command, **kwargs):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **kwargs)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


@pytest.fixture(scope="module")
def redrawn(tmp_path_factory):
    work = tmp_path_factory.mktemp("redraw")
    blocks = work / "blocks"
    blocks.mkdir()
    for leaf in ("trsw", "lna1", "bias"):
        text = (ROOT / "blocks" / f"{leaf}.spice").read_text()
        for group, count in COUNTS[leaf].items():
            text = resize(text, group, count)
        for name, size in SIZES.get(leaf, {}).items():
            text = sized(text, name, size)
        (blocks / f"{leaf}.spice").write_text(text)
    layout = work / "layout"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    run(["klayout", "-zz", "-rd", f"out={layout}", "-rd", f"blocks={blocks}", "-r", "layout/devices.py"],
        env=dict(os.environ, KLAYOUT_PATH=str(kit)))
    run([PYTHON, "layout/core.py", "--out", str(layout), "--blocks", str(blocks)])
    yield work
    shutil.rmtree(work, ignore_errors=True)


def test_resized_netlists_are_read(redrawn):
    text = (redrawn / "blocks" / "lna1.spice").read_text()
    assert len(re.findall(r"^XM1_\d+ ", text, re.M)) == 24
    assert "XCex g1 s1 cap_cmim w=13u l=14u" in text


@pytest.mark.parametrize("cell", ["trsw", "lna1", "bias", "core"])
def test_redrawn_cell_matches(redrawn, cell):
    lvs = redrawn / "lvs"
    run([PYTHON, "layout/cdl.py", cell, str(lvs / f"{cell}.cdl"), "--layout", str(redrawn / "layout"),
         "--blocks", str(redrawn / "blocks")])
    out = run([PYTHON, "layout/check.py", "lvs", cell, "--layout", str(redrawn / "layout"), "--out", str(lvs)])
    assert f"lvs {cell}: PASS" in out
