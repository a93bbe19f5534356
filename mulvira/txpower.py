# ---------------------------------------------------------------- mulvira/txpower.py
# Pin compression and M1 gate peak in transmit
import math
import re
import sys
from pathlib import Path

import numpy as np

from mulvira import frontend, spice, twotone

PIN = "v(ant)"
GATE = "v(xdut.xstage1.xlna1.g1)"
FIT_PERIODS = 8
HARMONICS = 5
COMPRESSION_DB = 1.0
SOURCE_OHM = 50.0

CORNERS = ("tt", "ss_hot")
OUTPUT = spice.ROOT / "build" / "txpower"
REPORT = spice.ROOT / "runs" / "txpower.md"

RECORD_LINE = re.compile(r"^\s*txpower record (\S+) points (\S+)\s*$", re.M)
SCHEDULE_LINE = re.compile(r"^\s*txpower schedule freq_hz (\S+) first_dbm (\S+) step_db (\S+) "
                           r"levels (\S+) dwell_periods (\S+)\s*$", re.M)


class TxPowerError(ValueError):
    pass


# ---------------------------------------------------------------- log
def only_match(pattern, log_text, what):
    found = pattern.findall(log_text)
    if len(found) != 1:
        raise TxPowerError(f"expected one {what} line in the log, found {len(found)}")
    return found[0]


def schedule(log_text):
    """Carrier frequency, levels in dBm and dwell in s, as the deck logged them."""
    fields = only_match(SCHEDULE_LINE, log_text, "txpower schedule")
    try:
        frequency, first, step, count, periods = (float(field) for field in fields)
    except ValueError:
        raise TxPowerError(f"unreadable schedule line: {' '.join(fields)}") from None
    if not (frequency > 0 and step > 0 and count >= 3 and count == round(count)):
        raise TxPowerError(f"schedule out of range: {' '.join(fields)}")
    if periods != round(periods) or periods < 2 * FIT_PERIODS:
        raise TxPowerError(f"dwell of {periods:g} periods is not a whole number of at least {2 * FIT_PERIODS}")
    dwell = periods / frequency
    levels = [first + step * index for index in range(round(count))]
    return frequency, levels, dwell


def record(log_text):
    name, points = only_match(RECORD_LINE, log_text, "txpower record")
    try:
        return name, int(float(points))
    except ValueError:
        raise TxPowerError(f"unreadable point count {points!r} for {name}") from None


# ---------------------------------------------------------------- fit
def window(time, start, stop):
    """Indices of the samples in [start, stop) of a uniform record."""
    step = twotone.check_time(time)
    first = int(round((start - time[0]) / step))
    count = int(round((stop - start) / step))
    if first < 0 or first + count > len(time):
        raise TxPowerError(f"record from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns "
                           f"does not cover {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    return slice(first, first + count)


def fundamental(time, values, frequency):
    """Least-squares amplitude at frequency, with DC and harmonics, in V."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise TxPowerError("NaN or infinite value in the record")
    phase = 2 * math.pi * frequency * np.outer(time - time[0], np.arange(1, HARMONICS + 1))
    design = np.hstack([np.ones((len(time), 1)), np.cos(phase), np.sin(phase)])
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise TxPowerError("record does not resolve the carrier and its harmonics")
    return math.hypot(solution[1], solution[1 + HARMONICS])


def emf_amplitude(level_dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (level_dbm / 10))


def levels_table(columns, frequency, levels, dwell):
    """Per level: dBm, pin amplitude, its change over the window before, gate peak."""
    time = columns["time"]
    span = FIT_PERIODS / frequency
    rows = []
    for index, level in enumerate(levels):
        end = (index + 1) * dwell
        fit, before = window(time, end - span, end), window(time, end - 2 * span, end - span)
        pin = fundamental(time[fit], columns[PIN][fit], frequency)
        earlier = fundamental(time[before], columns[PIN][before], frequency)
        if pin <= 0 or earlier <= 0:
            raise TxPowerError(f"no carrier at the pin at {level:g} dBm")
        rows.append({
            "level_dbm": level,
            "pin_v": pin,
            "gain_db": 20 * math.log10(pin / emf_amplitude(level)),
            "drift_db": 20 * math.log10(pin / earlier),
            "gate_peak_v": float(np.max(np.abs(columns[GATE][fit]))),
        })
    return rows


def compression_point(rows):
    """Available level where the pin falls 1 dB below the lowest level's gain."""
    linear = rows[0]["gain_db"]
    previous = None
    for row in rows:
        compression = linear - row["gain_db"]
        if compression >= COMPRESSION_DB:
            if previous is None:
                raise TxPowerError("the lowest level is already compressed")
            level, below = previous
            fraction = (COMPRESSION_DB - below) / (compression - below)
            return level + fraction * (row["level_dbm"] - level)
        previous = (row["level_dbm"], compression)
    raise TxPowerError(f"the pin compresses by less than {COMPRESSION_DB:g} dB "
                       f"up to {rows[-1]['level_dbm']:g} dBm")


def at_level(rows, level_dbm):
    for row in rows:
        if abs(row["level_dbm"] - level_dbm) < 1e-9:
            return row
    raise TxPowerError(f"no level at {level_dbm:g} dBm in the schedule")


# ---------------------------------------------------------------- bench
def measure(folder, log_text):
    frequency, levels, dwell = schedule(log_text)
    name, points = record(log_text)
    try:
        columns = twotone.load_record(Path(folder) / name, points)
    except twotone.TwoToneError as error:
        raise TxPowerError(str(error)) from None
    for column in (PIN, GATE):
        if column not in columns:
            raise TxPowerError(f"{name} holds no {column}")

    rows = levels_table(columns, frequency, levels, dwell)
    figures = {
        "p1db_pin_dbm": compression_point(rows),
        "m1_gate_peak_v": rows[-1]["gate_peak_v"],
        "m1_gate_peak_0dbm_v": at_level(rows, 0)["gate_peak_v"],
        "pin_gain_db": rows[0]["gain_db"],
        "drift_db": max(abs(row["drift_db"]) for row in rows),
    }
    if not all(math.isfinite(value) for value in figures.values()):
        raise TxPowerError(f"figure is not finite: {figures}")
    return rows, figures


def table_lines(rows):
    lines = ["| Available | Pin amplitude | Pin over EMF | Drift | M1 gate peak |",
             "|-----------|---------------|--------------|-------|--------------|"]
    for row in rows:
        lines.append(f"| {row['level_dbm']:+.0f} dBm | {row['pin_v']:.3f} V | {row['gain_db']:.2f} dB "
                     f"| {row['drift_db']:+.3f} dB | {row['gate_peak_v']:.3f} V |")
    return lines


def run_corners(corners):
    """The bench on the schematic front end at each corner, one at a time."""
    results = {}
    for corner in corners:
        folder = OUTPUT / corner
        try:
            log = frontend.run(corner, frontend.bench("txpower"), folder)
        except (spice.SpiceError, frontend.FrontEndError) as error:
            raise TxPowerError(f"{corner}: {error}") from None
        results[corner] = measure(folder, log)
    return results


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments[:1] == ["run"]:
            corners = arguments[1:] or list(CORNERS)
            for corner, (rows, figures) in run_corners(corners).items():
                print(f"== txpower {corner} (schematic, {OUTPUT / corner})")
                print("\n".join(table_lines(rows)))
                for name, value in figures.items():
                    print(f"{name} = {value:.4f}")
            return 0

        table = "--table" in arguments
        arguments = [argument for argument in arguments if argument != "--table"]
        folder = spice.run_folder(arguments, "python3 -m mulvira.txpower [--table] [FOLDER] | run [CORNER ...]",
                                  TxPowerError)
        log = folder / "run.log"
        if not log.is_file():
            raise TxPowerError(f"no log at {log}")
        rows, figures = measure(folder, log.read_text(errors="replace"))
    except TxPowerError as error:
        print(f"txpower: {error}", file=sys.stderr)
        return 1

    if table:
        print("\n".join(table_lines(rows)))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
