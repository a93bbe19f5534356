# ---------------------------------------------------------------- mulvira/spice.py
# ngspice runner with the kit's corner libraries
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mulvira.limits.toml"


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"no ihp-sg13g2 kit under {root}")
    return kit


def corners(path=None):
    """The locked corners (or those of another signoff file), by name, as dicts of process, vdd, temp, res, cap."""
    with open(path or LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table["corner"]:
        found[corner["name"]] = {
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"),
            "hbt": corner.get("hbt", "typ"),
        }
    return found


def crossings():
    """The crossings of signoff/crossings.toml, outside the locked corners."""
    return corners(ROOT / "signoff" / "crossings.toml")


def corner_header(name):
    """Model, temperature and supply lines for one locked corner or crossing."""
    known = {**crossings(), **corners()}
    if name not in known:
        raise KeyError(f"no corner or crossing named {name}")
    corner = known[name]
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    # first line doubles as the title line when a deck starts with the header
    lines = [
        f"* corner {name}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run"):
    """Write deck into folder, run ngspice in batch mode there, return its output.

    Any ngspice error or a missing simulator raises SpiceError, so a run that
    did not happen never reads as a result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error\b|fatal error", log, re.M | re.I):
        raise SpiceError(f"ngspice failed on {path}:\n{log[-2000:]}")
    return log


def figures(log):
    """Every 'name = number' line of an ngspice log, as a dict of floats."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def git(arguments, error):
    """Output of one git command in the project, or error with its message."""
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise error(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def run_folder(arguments, usage, error):
    """The run folder a post script reads: its one argument, else $SIGNOFF_DIR."""
    if len(arguments) > 1:
        raise error(f"usage: {usage}")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error("no folder given and SIGNOFF_DIR is not set")
    return Path(folder)


# ---------------------------------------------------------------- wrdata records
def wrdata_header(path, error):
    """Vector names and data lines of a wrdata file written with wr_vecnames.

    A missing, empty or cut-short file raises error, so a half-written
    record is never read as a short one.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no record at {path}")
    text = path.read_text(errors="replace")
    if not text:
        raise error(f"{path} is empty")
    if not text.endswith("\n"):
        raise error(f"{path}: last line is cut short (truncated)")
    lines = text.splitlines()
    return lines[0].split(), lines[1:]


def wrdata_table(path, names, lines, points, error):
    """The data lines as a finite table of POINTS rows, one column a name."""
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path}:{number}: {len(fields)} fields against {len(names)} in the header")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) != points:
        raise error(f"{path}: {len(rows)} rows against {points} points written (truncated)")
    table = np.array(rows, dtype=float).reshape(len(rows), len(names))
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: NaN or infinite value in the record")
    return table
