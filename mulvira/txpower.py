# ---------------------------------------------------------------- mulvira/txpower.py
# Transmit level into the antenna and M1 gate carrier
import datetime
import json
import math
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mulvira import extracted, model, spice, twotone

PIN = "v(ant)"
GATE = "v(xdut.xstage1.xlna1.g1)"
FIT_PERIODS = 8
HARMONICS = 9
COMPRESSION_DB = 1.0
SOURCE_OHM = 50.0
ANTENNA_OHM = 50.0

# delivered levels of the harmonic and gate figures, in dBm
DELIVERED_DBM = (0.0, 4.0, 8.0)

# A passive front end cannot deliver more than is available. A pin above
# that by more than the fit's error means the antenna load is missing.
PASSIVE_TOLERANCE_DB = 0.05

CORNERS = ("tt", "ss_hot")
TABLE_CORNER = "tt"
OUTPUT = spice.ROOT / "build" / "txpower"
REPORT = spice.ROOT / "runs" / "txpower.md"
GENERATOR = "mulvira/txpower.py"

RECORD_LINE = re.compile(r"^\s*txpower record (\S+) points (\S+)\s*$", re.M)
SCHEDULE_LINE = re.compile(r"^\s*txpower schedule freq_hz (\S+) first_dbm (\S+) step_db (\S+) "
                           r"levels (\S+) dwell_periods (\S+)\s*$", re.M)
PORTS_LINE = re.compile(r"^\s*txpower ports source_ohm (\S+) load_ohm (\S+)\s*$", re.M)


class TxPowerError(ValueError):
    pass


# ---------------------------------------------------------------- log
def only_match(pattern, log_text, what):
    found = pattern.findall(log_text)
    if len(found) != 1:
        raise TxPowerError(f"expected one {what} line in the log, found {len(found)}")
    return found[0]


def numbers(fields, what):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise TxPowerError(f"unreadable {what} line: {' '.join(fields)}") from None
    if not all(math.isfinite(value) for value in values):
        raise TxPowerError(f"{what} line is not finite: {' '.join(fields)}")
    return values


def schedule(log_text):
    """Carrier frequency, available levels in dBm and dwell in s, as the deck logged them."""
    fields = only_match(SCHEDULE_LINE, log_text, "txpower schedule")
    frequency, first, step, count, periods = numbers(fields, "schedule")
    if not (frequency > 0 and step > 0 and count >= 3 and count == round(count)):
        raise TxPowerError(f"schedule out of range: {' '.join(fields)}")
    if periods != round(periods) or periods < 2 * FIT_PERIODS:
        raise TxPowerError(f"dwell of {periods:g} periods is not a whole number of at least {2 * FIT_PERIODS}")
    dwell = periods / frequency
    levels = [first + step * index for index in range(round(count))]
    return frequency, levels, dwell


def ports(log_text):
    """Source and antenna load in ohm, read from the deck's own resistors."""
    source, load = numbers(only_match(PORTS_LINE, log_text, "txpower ports"), "ports")
    # the deck's EMF is written for 50 ohm, so another source changes every level
    if abs(source - SOURCE_OHM) > 1e-6 * SOURCE_OHM:
        raise TxPowerError(f"source of {source:g} ohm, the schedule's levels hold for {SOURCE_OHM:g} ohm only")
    if abs(load - ANTENNA_OHM) > 1e-6 * ANTENNA_OHM:
        raise TxPowerError(f"antenna load of {load:g} ohm, the antenna is {ANTENNA_OHM:g} ohm")
    return source, load


def record(log_text):
    name, points = only_match(RECORD_LINE, log_text, "txpower record")
    try:
        return name, int(float(points))
    except ValueError:
        raise TxPowerError(f"unreadable point count {points!r} for {name}") from None


# ---------------------------------------------------------------- fit
def window(time, start, stop):
    """Indices of the samples in [start, stop) of a uniform record."""
    try:
        step = twotone.check_time(time)
    except twotone.TwoToneError as error:
        raise TxPowerError(str(error)) from None
    first = int(round((start - time[0]) / step))
    count = int(round((stop - start) / step))
    if first < 0 or first + count > len(time):
        raise TxPowerError(f"record from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns "
                           f"does not cover {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    return slice(first, first + count)


def harmonics(time, values, frequency):
    """Least-squares amplitudes of the carrier and its harmonics, with DC, in V.

    Index 0 holds the carrier, index 1 the second harmonic and so on.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise TxPowerError("NaN or infinite value in the record")
    phase = 2 * math.pi * frequency * np.outer(time - time[0], np.arange(1, HARMONICS + 1))
    design = np.hstack([np.ones((len(time), 1)), np.cos(phase), np.sin(phase)])
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise TxPowerError("record does not resolve the carrier and its harmonics")
    return np.hypot(solution[1:1 + HARMONICS], solution[1 + HARMONICS:])


def fundamental(time, values, frequency):
    return float(harmonics(time, values, frequency)[0])


def emf_amplitude(level_dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10))


def dbm(amplitude, load_ohm):
    """Power of a sine of this amplitude into load_ohm, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def dbc(amplitude, carrier):
    if amplitude <= 0:
        return -math.inf
    return 20 * math.log10(amplitude / carrier)


# ---------------------------------------------------------------- steps
def levels_table(columns, frequency, levels, dwell, load_ohm):
    """Per available level: delivered power, pin harmonics and peaks, gate carrier and peak."""
    time = columns["time"]
    span = FIT_PERIODS / frequency
    rows = []
    for index, level in enumerate(levels):
        end = (index + 1) * dwell
        fit, before = window(time, end - span, end), window(time, end - 2 * span, end - span)
        pin = harmonics(time[fit], columns[PIN][fit], frequency)
        earlier = fundamental(time[before], columns[PIN][before], frequency)
        gate = fundamental(time[fit], columns[GATE][fit], frequency)
        if pin[0] <= 0 or earlier <= 0 or gate <= 0:
            raise TxPowerError(f"no carrier at the pin or at M1's gate at {level:g} dBm")
        delivered = dbm(pin[0], load_ohm)
        rows.append({
            "available_dbm": level,
            "dwell_periods": round(dwell * frequency),
            "pin_v": float(pin[0]),
            "delivered_dbm": delivered,
            "ratio_db": delivered - level,
            "drift_db": 20 * math.log10(pin[0] / earlier),
            "h2_dbc": dbc(pin[1], pin[0]),
            "h3_dbc": dbc(pin[2], pin[0]),
            "pin_high_v": float(np.max(columns[PIN][fit])),
            "pin_low_v": float(np.min(columns[PIN][fit])),
            "gate_carrier_v": gate,
            "gate_carrier_db": 20 * math.log10(gate),
            "gate_peak_v": float(np.max(np.abs(columns[GATE][fit]))),
        })
    return rows


def check_passive(rows):
    for row in rows:
        if row["ratio_db"] > PASSIVE_TOLERANCE_DB:
            raise TxPowerError(f"{row['delivered_dbm']:.2f} dBm delivered exceeds the available "
                               f"{row['available_dbm']:g} dBm; the antenna load is missing from the pin")


def compression_point(rows):
    """Available level where delivered over available falls 1 dB below the lowest level's ratio."""
    linear = rows[0]["ratio_db"]
    previous = None
    for row in rows:
        compression = linear - row["ratio_db"]
        if compression >= COMPRESSION_DB:
            if previous is None:
                raise TxPowerError("the lowest level is already compressed")
            level, below = previous
            fraction = (COMPRESSION_DB - below) / (compression - below)
            return level + fraction * (row["available_dbm"] - level)
        previous = (row["available_dbm"], compression)
    raise TxPowerError(f"the delivered power compresses by less than {COMPRESSION_DB:g} dB "
                       f"up to {rows[-1]['available_dbm']:g} dBm available")


def at_delivered(rows, level_dbm, key):
    """A column read at a delivered level, linear in dB between the steps around it."""
    delivered = [row["delivered_dbm"] for row in rows]
    if any(high <= low for low, high in zip(delivered, delivered[1:])):
        raise TxPowerError("delivered power does not rise with every step")
    if not delivered[0] <= level_dbm <= delivered[-1]:
        raise TxPowerError(f"{level_dbm:g} dBm delivered lies outside the steps "
                           f"({delivered[0]:.2f} to {delivered[-1]:.2f} dBm)")
    values = [row[key] for row in rows]
    if not all(math.isfinite(value) for value in values):
        raise TxPowerError(f"{key} is not finite at every step")
    return float(np.interp(level_dbm, delivered, values))


def interpolation_error(rows):
    """Largest change in a harmonic when a step near the read levels is read from its two neighbours."""
    low, high = min(DELIVERED_DBM) - 1, max(DELIVERED_DBM) + 1
    worst = 0.0
    for before, row, after in zip(rows, rows[1:], rows[2:]):
        if not low <= row["delivered_dbm"] <= high:
            continue
        fraction = (row["delivered_dbm"] - before["delivered_dbm"]) / (after["delivered_dbm"] - before["delivered_dbm"])
        for key in ("h2_dbc", "h3_dbc"):
            read = before[key] + fraction * (after[key] - before[key])
            worst = max(worst, abs(read - row[key]))
    return worst


def level_name(level_dbm):
    return f"{level_dbm:g}dbm"


# ---------------------------------------------------------------- bench
def measure(folder, log_text):
    frequency, levels, dwell = schedule(log_text)
    _, load_ohm = ports(log_text)
    name, points = record(log_text)
    try:
        columns = twotone.load_record(Path(folder) / name, points)
    except twotone.TwoToneError as error:
        raise TxPowerError(str(error)) from None
    for column in (PIN, GATE):
        if column not in columns:
            raise TxPowerError(f"{name} holds no {column}")

    rows = levels_table(columns, frequency, levels, dwell, load_ohm)
    check_passive(rows)
    p1db = compression_point(rows)
    figures = {
        "p1db_delivered_dbm": p1db + rows[0]["ratio_db"] - COMPRESSION_DB,
        "p1db_available_dbm": p1db,
        "ratio_db": rows[0]["ratio_db"],
    }
    for level in DELIVERED_DBM:
        figures[f"h2_{level_name(level)}_dbc"] = at_delivered(rows, level, "h2_dbc")
        figures[f"h3_{level_name(level)}_dbc"] = at_delivered(rows, level, "h3_dbc")
    for level in DELIVERED_DBM:
        figures[f"m1_gate_carrier_{level_name(level)}_v"] = 10 ** (at_delivered(rows, level, "gate_carrier_db") / 20)
    top = rows[-1]
    figures.update({
        "top_available_dbm": top["available_dbm"],
        "top_delivered_dbm": top["delivered_dbm"],
        "m1_gate_carrier_top_v": top["gate_carrier_v"],
        "m1_gate_peak_top_v": top["gate_peak_v"],
        "pin_high_top_v": top["pin_high_v"],
        "pin_low_top_v": top["pin_low_v"],
        "drift_db": max(abs(row["drift_db"]) for row in rows),
        "interpolation_db": interpolation_error(rows),
    })
    if not all(math.isfinite(value) for value in figures.values()):
        raise TxPowerError(f"figure is not finite: {figures}")
    return rows, figures


def measure_folder(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise TxPowerError(f"no log at {log}")
    return measure(folder, log.read_text(errors="replace"))


def table_lines(rows):
    lines = ["| Available | Delivered | Delivered less available | Drift | 2nd harmonic | 3rd harmonic "
             "| Pin high | Pin low | M1 gate carrier | M1 gate peak |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['available_dbm']:+.0f} dBm | {row['delivered_dbm']:+.2f} dBm | {row['ratio_db']:.2f} dB "
                     f"| {row['drift_db']:+.3f} dB | {row['h2_dbc']:.1f} dBc | {row['h3_dbc']:.1f} dBc "
                     f"| {row['pin_high_v']:+.3f} V | {row['pin_low_v']:+.3f} V "
                     f"| {row['gate_carrier_v']:.3f} V | {row['gate_peak_v']:.3f} V |")
    return lines


# ---------------------------------------------------------------- run
def git(*arguments):
    return spice.git(arguments, TxPowerError)


def stamp(corners):
    changed = [line for line in git("status", "--porcelain").splitlines()
               if line[3:] != REPORT.relative_to(spice.ROOT).as_posix()]
    return {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": git("rev-parse", "--short", "HEAD"),
            "changed": bool(changed), "corners": list(corners), "seconds": {}}


def simulate(corner, folder=OUTPUT):
    """The committed bench on the extracted core at one corner; returns the wall time in s."""
    title, body = (spice.ROOT / "bench" / "txpower.sp").read_text().split("\n", 1)
    cells = folder / corner
    text = model.deck(f"{title.lstrip('* ')} at {corner}, extracted core", body,
                      cells / "header.spice", cells / "cells.spice")
    start = clock.monotonic()
    try:
        spice.run(text, cells / "bench", "run")
    except spice.SpiceError as error:
        raise TxPowerError(f"{corner}: {error}") from None
    return clock.monotonic() - start


def run(corners, folder=OUTPUT):
    """Extracted netlists from signoff, then the bench at each corner, two side by side."""
    known = spice.corners()
    if not corners or len(set(corners)) != len(corners) or not set(corners) <= set(known):
        raise TxPowerError(f"corners {' '.join(corners)} are not distinct names of {', '.join(known)}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.json").unlink(missing_ok=True)
    found = stamp(corners)
    try:
        extracted.netlists(corners, folder)
    except extracted.ExtractedError as error:
        raise TxPowerError(str(error)) from None
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner, seconds in zip(corners, pool.map(simulate, corners)):
            found["seconds"][corner] = seconds
            print(f"txpower: ran {corner} in {seconds / 60:.1f} min")
    (folder / "run.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


def results(folder=OUTPUT):
    path = folder / "run.json"
    if not path.is_file():
        raise TxPowerError(f"no {path}; run python3 -m mulvira.txpower run")
    found = json.loads(path.read_text())
    return found, {corner: measure_folder(folder / corner / "bench") for corner in found["corners"]}


# ---------------------------------------------------------------- record
FIGURE_ROWS = (
    ("p1db_delivered_dbm", "delivered power at 1 dB compression", "{:.2f} dBm"),
    ("p1db_available_dbm", "available power at 1 dB compression", "{:.2f} dBm"),
    ("ratio_db", "delivered less available at the lowest level", "{:.3f} dB"),
    *((f"h{order}_{level_name(level)}_dbc", f"{('2nd', '3rd')[order - 2]} harmonic at {level:+g} dBm delivered",
       "{:.1f} dBc") for level in DELIVERED_DBM for order in (2, 3)),
    *((f"m1_gate_carrier_{level_name(level)}_v", f"M1 gate carrier at {level:+g} dBm delivered", "{:.3f} V")
      for level in DELIVERED_DBM),
    ("top_delivered_dbm", "delivered power at the top level", "{:.2f} dBm"),
    ("m1_gate_carrier_top_v", "M1 gate carrier at the top level", "{:.3f} V"),
    ("m1_gate_peak_top_v", "M1 gate peak at the top level", "{:.3f} V"),
    ("pin_high_top_v", "pin's highest voltage at the top level", "{:+.3f} V"),
    ("pin_low_top_v", "pin's lowest voltage at the top level", "{:+.3f} V"),
    ("drift_db", "largest change from the 8 periods before", "{:.3f} dB"),
    ("interpolation_db", "harmonics read over two steps against a step's own", "{:.2f} dB"),
)


def report_text(found, measured, folder=OUTPUT):
    corners = list(measured)
    steps = measured[corners[0]][0]
    first, top, periods = steps[0]["available_dbm"], steps[-1]["available_dbm"], steps[0]["dwell_periods"]
    step = steps[1]["available_dbm"] - first
    head = "| Figure | Meaning | " + " | ".join(corners) + " |"
    rule = "|---" * (len(corners) + 2) + "|"
    rows = [f"| `{name}` | {meaning} | " + " | ".join(form.format(measured[corner][1][name]) for corner in corners)
            + " |" for name, meaning, form in FIGURE_ROWS]
    times = ", ".join(f"{found['seconds'][corner] / 60:.1f} min at {corner}" for corner in corners
                      if corner in found["seconds"])
    changed = " with uncommitted changes in the tree" if found["changed"] else " on a clean tree"
    side = ", the corners side by side" if len(corners) > 1 else ""
    folder_name = folder.relative_to(spice.ROOT).as_posix() if folder.is_relative_to(spice.ROOT) else str(folder)
    table_corner = TABLE_CORNER if TABLE_CORNER in measured else corners[0]
    levels = ", ".join(f"{level:+g}" for level in DELIVERED_DBM)

    return f"""\
<!-- generated by {GENERATOR} (make txpower); edits are overwritten -->
# Transmit level at the antenna

In transmit mode the series switch is off, the shunt switch holds the LNA input down and the bias is disabled, so the transmitter's carrier reaches the antenna with the off front end on the same pin. The bench `bench/txpower.sp` drives `ant` from a 50 ohm source at 2.44 GHz into a 50 ohm antenna load at the pin, with en and tx high through the kit inverters. The available power steps from {first:+g} to {top:+g} dBm in {step:g} dB steps of {periods} carrier periods each. `{GENERATOR}` fits the pin and M1's gate by least squares over the last 8 periods of each step, with DC and harmonics up to the {HARMONICS}th in the fit, and takes the power delivered to the antenna from the pin's fundamental into the load.

## 1 Run

The figures below come from `python3 -m mulvira.txpower run {' '.join(corners)}` (`make txpower`), started on {found['date']} from commit {found['commit']}{changed}. The bench ran on the extracted core (trsw, lna1, bias), with divider, lna2 and the decoder from their schematics, in `{folder_name}`. The corner headers and cells come from one `signoff sim` run of the ac bench. The transient took {times} on one thread each{side}.

## 2 Figures

The 1 dB point is where delivered less available power falls 1 dB below its value at the lowest level, interpolated between steps. The harmonics and the M1 gate carrier at {levels} dBm delivered are read between the two steps around each level, linear in dB, because the delivered levels depend on the compression and no schedule of available levels lands on them. To bound that reading, each step from {min(DELIVERED_DBM) - 1:+g} to {max(DELIVERED_DBM) + 1:+g} dBm delivered is also read from its two neighbours, {2 * step:g} dB of available power apart, and `interpolation_db` gives the largest difference from the step's own harmonics. The error of a linear reading falls with the square of the spacing, so the {step:g} dB steps leave about a quarter of it. The M1 gate peak is the largest magnitude of `{GATE}` over the fitted window, DC and harmonics included. The figures of each corner are given below.

{head}
{rule}
{chr(10).join(rows)}

## 3 Steps at {table_corner}

The steps at {table_corner} are given below. Pin high and pin low are the extremes of `{PIN}` over the fitted window.

{chr(10).join(table_lines(measured[table_corner][0]))}

## 4 Measuring code

`tests/test_txpower.py` checks the fit on a clipped sine of known harmonic content and the figures on synthetic records of known compression, harmonics in dBc and gate carrier at known delivered levels. It runs the bench's own source, load and control section through ngspice on the stand-in of `tests/cases/txpower/clamp.cir`, a polynomial clamp current at the pin whose delivered power, harmonics and gate carrier are solved point by point in the test. A record from a pin without the antenna load fails, because it shows more power delivered than available. A missing, empty, cut or garbled record and an unreadable schedule or port line fail with a message.
"""


# ---------------------------------------------------------------- command
def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def write_report(found, measured):
    REPORT.write_text(report_text(found, measured))
    print(f"txpower: wrote {REPORT.relative_to(spice.ROOT)}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments[:1] in (["run"], ["report"]):
            if arguments[0] == "run":
                run(arguments[1:] or list(CORNERS))
            elif len(arguments) > 1:
                raise TxPowerError("usage: python3 -m mulvira.txpower report")
            found, measured = results()
            for corner, (rows, figures) in measured.items():
                print(f"== txpower {corner} (extracted core, {OUTPUT / corner / 'bench'})")
                print("\n".join(table_lines(rows)))
                print_figures(figures)
            write_report(found, measured)
            return 0

        table = "--table" in arguments
        arguments = [argument for argument in arguments if argument != "--table"]
        folder = spice.run_folder(arguments, "python3 -m mulvira.txpower [--table] [FOLDER] | run [CORNER ...] | report",
                                  TxPowerError)
        rows, figures = measure_folder(folder)
    except TxPowerError as error:
        print(f"txpower: {error}", file=sys.stderr)
        return 1

    if table:
        print("\n".join(table_lines(rows)))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
