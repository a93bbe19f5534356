# ---------------------------------------------------------------- mulvira/extracted.py
# Corner headers and extracted core cells from signoff
import json
import re
import subprocess
from pathlib import Path

from mulvira import spice

CONFIG = "signoff/mulvira.toml"
CORE = ("trsw", "lna1", "bias")

SCHEMATIC_LINE = re.compile(r"Schematic of ([^;\n]*);")
FIGURE_LINE = re.compile(r"^ac (\S+): (.*)$", re.M)


class ExtractedError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlists
def netlists(corners, folder):
    """Corner header and cells of the extracted core from one signoff sim of ac.

    The ac bench of signoff/mulvira.toml is run at every corner, and the
    header of each run.sp up to its cells include is kept, with cells.spice.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "signoff"
    command = ["signoff", "sim", CONFIG, "ac", "--corner", ",".join(corners),
               "--samples", "0", "-j", "2", "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractedError("signoff is not installed") from None
    text = done.stdout + done.stderr
    (folder / "signoff.log").write_text(text)
    if done.returncode != 0:
        raise ExtractedError(f"{' '.join(command)} failed:\n{text[-2000:]}")
    check_extracted(text)

    figures = signoff_figures(text)
    for corner in corners:
        if corner not in figures:
            raise ExtractedError(f"signoff printed no ac figures at {corner}")
        runs = sorted(out.glob(f"**/ac/{corner}/run.sp"))
        if len(runs) != 1:
            raise ExtractedError(f"found {len(runs)} ac run decks at {corner} under {out}")
        header, cells = split_run(runs[0].read_text(), runs[0].parent / "cells.spice")
        target = folder / corner
        target.mkdir(parents=True, exist_ok=True)
        (target / "header.spice").write_text(header)
        (target / "cells.spice").write_text(cells)
        (target / "signoff.json").write_text(json.dumps(figures[corner], indent=1) + "\n")


def check_extracted(text):
    found = SCHEMATIC_LINE.search(text)
    listed = {name.strip() for name in found.group(1).split(",")} if found else set()
    schematic = sorted(listed & set(CORE))
    if schematic:
        raise ExtractedError(f"signoff ran {', '.join(schematic)} from the schematic")


def signoff_figures(text):
    figures = {}
    for corner, rest in FIGURE_LINE.findall(text):
        figures[corner] = {}
        for pair in rest.split(","):
            name, _, value = pair.strip().partition("=")
            try:
                figures[corner][name] = float(value)
            except ValueError:
                raise ExtractedError(f"unreadable ac figure at {corner}: {pair!r}") from None
    return figures


def split_run(run_text, cells_path):
    """Header of a signoff run deck and its extracted cells."""
    lines = run_text.splitlines()
    cut = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(cut) != 1:
        raise ExtractedError("run deck has no single '.include cells.spice' line")
    cells_path = Path(cells_path)
    if not cells_path.is_file():
        raise ExtractedError(f"no cells at {cells_path}")
    cells = cells_path.read_text()

    # an extracted leaf carries its wire capacitors, a schematic one none
    for name in CORE:
        body = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", cells, re.M | re.S | re.I)
        if not body:
            raise ExtractedError(f"cells hold no subcircuit {name}")
        if not re.search(r"^C", body.group(1), re.M | re.I):
            raise ExtractedError(f"{name} in the cells has no extracted capacitor")
    return "\n".join(lines[:cut[0]]) + "\n", cells
