# ---------------------------------------------------------------- mulvira/tables.py
# gm/ID tables of sg13_lv_nmos at every corner
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mulvira import spice

# ---------------------------------------------------------------- sweep grid
TABLES    = spice.ROOT / "build" / "tables"
WORK      = spice.ROOT / "build" / "tables-work"
WIDTH_UM  = 10.0
FINGERS   = 10
RFMODE    = 1
LENGTHS   = (0.13, 0.18, 0.26, 0.5)
DRAINS    = (0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.32)
GATE_FROM = 0.25
GATE_TO   = 1.2
GATE_STEP = 0.025
WORKERS   = 2

BOLTZMANN = 1.380649e-23
COLUMNS = ("corner", "L_um", "vds", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_ghz",
           "cgs_per_w", "cgd_per_w", "vdsat", "gamma")
LOOKED_UP = ("id_per_w", "gm_gds", "ft_ghz", "cgs_per_w", "cgd_per_w", "vdsat", "gamma", "vgs")

# PSP103 operating-point values read per instance. Its cgg, cgs and cgd are
# intrinsic only, so the overlap terms cgsol and cgdol are added back; the sum
# matches the gate current of an AC run at 1 GHz.
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "vdss", "sid")


class TableError(RuntimeError):
    pass


def gate_points():
    count = int(round((GATE_TO - GATE_FROM) / GATE_STEP)) + 1
    return GATE_FROM + GATE_STEP * np.arange(count)


def vector(index, quantity):
    return f"@n.xm{index}.nsg13_lv_nmos[{quantity}]"


# ---------------------------------------------------------------- sweep deck
def deck(corner):
    lines = [spice.corner_header(corner).rstrip("\n")]
    for index, length in enumerate(LENGTHS, 1):
        lines.append(f"xm{index} d g 0 0 sg13_lv_nmos w={WIDTH_UM:g}u l={length:g}u ng={FINGERS} rfmode={RFMODE}")
    lines += ["vd d 0 dc 0.6", "vg g 0 dc 0.6", ".control", "set wr_singlescale", "set wr_vecnames"]

    vectors = " ".join(vector(index, quantity)
                       for index in range(1, len(LENGTHS) + 1) for quantity in QUANTITIES)
    lines.append(f"save {vectors}")
    for step, drain in enumerate(DRAINS):
        lines += [f"alter vd dc={drain:g}",
                  f"dc vg {GATE_FROM:g} {GATE_TO + GATE_STEP / 2:g} {GATE_STEP:g}",
                  f"wrdata vds{step}.txt {vectors}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, gates):
    """One wrdata file as (sweep column, {(length index, quantity): array})."""
    with open(path) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    expected = len(LENGTHS) * len(QUANTITIES) + 1
    if len(names) != expected or values.shape != (len(gates), expected):
        raise TableError(f"{path}: {values.shape} values under {len(names)} names, "
                         f"expected {len(gates)} rows of {expected}")
    if not np.allclose(values[:, 0], gates, atol=1e-6):
        raise TableError(f"{path}: the gate sweep does not follow the grid")
    found = {}
    column = 1
    for index in range(len(LENGTHS)):
        for quantity in QUANTITIES:
            found[index, quantity] = values[:, column]
            column += 1
    return found


# ---------------------------------------------------------------- one corner
def build(corner):
    settings = spice.corners()[corner]
    kelvin = settings["temp"] + 273.15
    folder = WORK / corner
    spice.run(deck(corner), folder, "sweep")

    gates = gate_points()
    rows = []
    for index, length in enumerate(LENGTHS):
        for step, drain in enumerate(DRAINS):
            sweep = read_sweep(folder / f"vds{step}.txt", gates)
            get = lambda quantity: sweep[index, quantity]
            current = get("ids")
            gm = get("gm")
            gate_total = get("cgg") + get("cgsol") + get("cgdol")
            source_total = get("cgs") + get("cgsol")
            drain_total = get("cgd") + get("cgdol")
            # gamma: PSP103's sid (white drain channel noise PSD of the whole
            # device, A^2/Hz) over 4 k T gm at the corner temperature
            gamma = get("sid") / (4 * BOLTZMANN * kelvin * gm)
            for point, gate in enumerate(gates):
                rows.append((corner, length, drain, gate,
                             current[point] / WIDTH_UM,
                             gm[point] / current[point],
                             gm[point] / get("gds")[point],
                             gm[point] / (2 * math.pi * gate_total[point]) / 1e9,
                             source_total[point] * 1e15 / WIDTH_UM,
                             drain_total[point] * 1e15 / WIDTH_UM,
                             get("vdss")[point],
                             gamma[point]))

    TABLES.mkdir(parents=True, exist_ok=True)
    target = TABLES / f"{corner}.tsv"
    partial = target.with_suffix(".tsv.partial")
    with open(partial, "w") as handle:
        handle.write(f"# points {len(rows)}\n")
        handle.write("\t".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row[0]}\t{row[1]:g}\t{row[2]:g}\t{row[3]:.3f}\t"
                         + "\t".join(f"{value:.6e}" for value in row[4:]) + "\n")
    os.replace(partial, target)
    return target


# ---------------------------------------------------------------- loader
def path_of(corner, folder=None):
    return Path(folder if folder is not None else TABLES) / f"{corner}.tsv"


def load(corner, folder=None):
    """A sweep file as a dict of numpy arrays by column (corner as a string)."""
    path = path_of(corner, folder)
    if not path.is_file():
        raise TableError(f"{path}: no sweep file (run python3 -m mulvira.tables)")
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = lines[0].split() if lines else []
    if len(header) != 3 or header[:2] != ["#", "points"] or not header[2].isdigit():
        raise TableError(f"{path}: first line is not '# points N'")
    points = int(header[2])
    if len(lines) < 2 or lines[1].split("\t") != list(COLUMNS):
        raise TableError(f"{path}: second line is not the column names")
    body = [line for line in lines[2:] if line.strip()]
    if len(body) != points:
        raise TableError(f"{path}: {len(body)} rows against '# points {points}'")

    numbers = np.empty((points, len(COLUMNS) - 1))
    for number, line in enumerate(body, 3):
        fields = line.split("\t")
        if len(fields) != len(COLUMNS) or fields[0] != corner:
            raise TableError(f"{path}:{number}: not a row of corner {corner}")
        try:
            numbers[number - 3] = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
        if not np.all(np.isfinite(numbers[number - 3])):
            raise TableError(f"{path}:{number}: a field is not finite")

    table = {"corner": np.array([corner] * points)}
    for column, name in enumerate(COLUMNS[1:]):
        table[name] = numbers[:, column]
    return table


_cache = {}


def cached(corner, folder=None):
    path = path_of(corner, folder)
    stamp = path.stat().st_mtime_ns if path.is_file() else None
    key = (str(path), stamp)
    if key not in _cache:
        _cache[key] = load(corner, folder)
    return _cache[key]


# ---------------------------------------------------------------- interpolation
def nearest_length(table, length_um):
    lengths = np.unique(table["L_um"])
    if not lengths[0] - 1e-9 <= length_um <= lengths[-1] + 1e-9:
        raise TableError(f"L = {length_um:g} um lies outside {lengths[0]:g} to {lengths[-1]:g} um")
    return lengths[np.argmin(abs(lengths - length_um))]


def drain_bracket(table, length, vds):
    drains = np.unique(table["vds"][table["L_um"] == length])
    if not drains[0] - 1e-9 <= vds <= drains[-1] + 1e-9:
        raise TableError(f"Vds = {vds:g} V lies outside {drains[0]:g} to {drains[-1]:g} V")
    upper = int(np.clip(np.searchsorted(drains, vds), 1, max(len(drains) - 1, 1)))
    if len(drains) == 1:
        return [(drains[0], 1.0)]
    low, high = drains[upper - 1], drains[upper]
    share = min(max((vds - low) / (high - low), 0.0), 1.0)
    return [(drain, weight) for drain, weight in ((low, 1 - share), (high, share)) if weight > 0]


def curve(corner, length_um, vds, folder=None):
    """Columns along the gate sweep at the nearest grid L, linear in Vds."""
    table = cached(corner, folder)
    length = nearest_length(table, length_um)
    parts = []
    for drain, weight in drain_bracket(table, length, vds):
        chosen = (table["L_um"] == length) & (table["vds"] == drain)
        order = np.argsort(table["vgs"][chosen])
        parts.append((weight, {name: table[name][chosen][order] for name in COLUMNS[3:]}))
    gates = parts[0][1]["vgs"]
    if any(len(part["vgs"]) != len(gates) or not np.allclose(part["vgs"], gates) for _, part in parts):
        raise TableError(f"gate sweeps differ between Vds points of L = {length:g} um")
    return {name: sum(weight * part[name] for weight, part in parts) for name in COLUMNS[3:]}


def along_gm_id(sweep, gm_id):
    # Only the branch above the gm/ID peak is single-valued, so weak-inversion
    # points below the peak are dropped before interpolating.
    peak = int(np.argmax(sweep["gm_id"]))
    falling = sweep["gm_id"][peak:]
    if len(falling) < 2 or np.any(np.diff(falling) >= 0):
        raise TableError("gm/ID does not fall steadily along the gate sweep")
    if not falling[-1] <= gm_id <= falling[0]:
        raise TableError(f"gm/ID = {gm_id:g} lies outside {falling[-1]:.2f} to {falling[0]:.2f}")
    return {name: float(np.interp(gm_id, falling[::-1], sweep[name][peak:][::-1]))
            for name in LOOKED_UP}


def lookup(corner, length_um, vds, gm_id, folder=None):
    """Table values at one gm/ID: linear in gm/ID, nearest grid L, linear in Vds.

    Each bracketing Vds curve is interpolated at the gm/ID first and the two
    results are then blended, so the point is always a real bias of each curve.
    """
    table = cached(corner, folder)
    length = nearest_length(table, length_um)
    found = None
    for drain, weight in drain_bracket(table, length, vds):
        point = along_gm_id(curve(corner, length, drain, folder), gm_id)
        if found is None:
            found = {name: weight * value for name, value in point.items()}
        else:
            found = {name: found[name] + weight * value for name, value in point.items()}
    return found


# ---------------------------------------------------------------- build all
def summary(corner):
    lines = [f"{corner}: L = 0.13 um, Vds = 0.6 V"]
    lines.append(f"  {'gm/ID':>6} {'ID/W uA/um':>11} {'fT GHz':>8} {'gamma':>7} {'gm/gds':>7} {'Vgs V':>7}")
    for gm_id in (8, 12, 16):
        point = lookup(corner, 0.13, 0.6, gm_id)
        lines.append(f"  {gm_id:>6g} {point['id_per_w'] * 1e6:>11.2f} {point['ft_ghz']:>8.2f} "
                     f"{point['gamma']:>7.3f} {point['gm_gds']:>7.2f} {point['vgs']:>7.3f}")
    return "\n".join(lines)


def main(arguments):
    names = arguments or list(spice.corners())
    unknown = [name for name in names if name not in spice.corners()]
    if unknown:
        raise SystemExit(f"unknown corner: {' '.join(unknown)}")

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for path in pool.map(build, names):
            print(f"wrote {path.relative_to(spice.ROOT)}")
    elapsed = time.monotonic() - start

    for name in names:
        print(summary(name))
    print(f"{len(names)} corners in {elapsed:.1f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
