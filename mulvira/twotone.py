# ---------------------------------------------------------------- mulvira/twotone.py
# Two-tone IIP3 from transient records
import math
import re
import sys
from pathlib import Path

import numpy as np

from mulvira import spice

TONES_HZ = (2.440e9, 2.445e9)
IM3_HZ = (2 * TONES_HZ[0] - TONES_HZ[1], 2 * TONES_HZ[1] - TONES_HZ[0])
BEAT_S = 1 / (TONES_HZ[1] - TONES_HZ[0])
SOURCE_OHM = 50.0
MAX_STEP_S = 5e-12
STEP_TOLERANCE = 1e-3
OUTPUT = "v(rfout)"

RECORD_LINE = re.compile(r"^\s*twotone record (\S+) tone_dbm (\S+) points (\S+)\s*$", re.M)


class TwoToneError(ValueError):
    pass


# ---------------------------------------------------------------- levels
def emf_amplitude(tone_dbm):
    """EMF amplitude in V of a 50 ohm source with this available power a tone."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (tone_dbm / 10))


def db(amplitude):
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise TwoToneError(f"amplitude {amplitude!r} has no level in dB")
    return 20 * math.log10(amplitude)


# ---------------------------------------------------------------- record file
def load_record(path, points):
    """Time and columns of a wrdata file with one time scale and a header."""
    names, lines = spice.wrdata_header(path, TwoToneError)
    if len(names) < 2 or names[0] != "time":
        raise TwoToneError(f"{path}: header must start with time, got {' '.join(names)!r}")
    table = spice.wrdata_table(path, names, lines, points, TwoToneError)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    check_time(columns["time"], path)
    return columns


def check_time(time, source="record"):
    if len(time) < 3:
        raise TwoToneError(f"{source}: only {len(time)} samples")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise TwoToneError(f"{source}: time is not monotonic")
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise TwoToneError(f"{source}: time steps are not uniform "
                           f"({steps.min():.6g} to {steps.max():.6g} s)")
    if step > MAX_STEP_S * (1 + STEP_TOLERANCE):
        raise TwoToneError(f"{source}: step of {step:.4g} s is above {MAX_STEP_S:g} s")
    return step


# ---------------------------------------------------------------- fit
def whole_periods(time, values):
    """The last whole number of beat periods of a uniform record."""
    step = check_time(time)
    periods = math.floor(len(time) * step / BEAT_S + 1e-6)
    if periods < 1:
        raise TwoToneError(f"record of {len(time) * step * 1e9:.4g} ns is shorter "
                           f"than one beat period of {BEAT_S * 1e9:g} ns")
    count = round(periods * BEAT_S / step)
    return time[-count:], values[-count:]


def amplitudes(time, values, frequencies):
    """Least-squares amplitude at each frequency, with a DC term, in V."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise TwoToneError("NaN or infinite value in the record")
    phase = 2 * math.pi * np.outer(time - time[0], frequencies)
    design = np.hstack([np.ones((len(time), 1)), np.cos(phase), np.sin(phase)])
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise TwoToneError("record does not resolve the fitted frequencies")
    count = len(frequencies)
    return [math.hypot(solution[1 + index], solution[1 + count + index]) for index in range(count)]


def tone_levels(time, values):
    """Output levels in dB(V): mean of the two tones, larger IM3 product."""
    time, values = whole_periods(time, values)
    found = amplitudes(time, values, TONES_HZ + IM3_HZ)
    tones, products = found[:2], found[2:]
    fundamental = (db(tones[0]) + db(tones[1])) / 2
    return fundamental, db(max(products))


def intercept_dbm(tone_dbm, fundamental_db, im3_db):
    return tone_dbm + (fundamental_db - im3_db) / 2


# ---------------------------------------------------------------- bench
def records(log_text):
    """Record file, tone level and point count of each run, as the deck logged them."""
    found = []
    for name, level, points in RECORD_LINE.findall(log_text):
        try:
            found.append((name, float(level), int(float(points))))
        except ValueError:
            raise TwoToneError(f"unreadable record line for {name}: {level} {points}") from None
    if len(found) != 2:
        raise TwoToneError(f"expected two logged records, found {len(found)}")
    found.sort(key=lambda record: record[1], reverse=True)
    if found[0][1] - found[1][1] < 1:
        raise TwoToneError("the two runs must differ in tone level")
    return found


def measure(folder, log_text):
    runs = []
    for name, level, points in records(log_text):
        columns = load_record(Path(folder) / name, points)
        if OUTPUT not in columns:
            raise TwoToneError(f"{name} holds no {OUTPUT}")
        fundamental, im3 = tone_levels(columns["time"], columns[OUTPUT])
        runs.append((level, fundamental, im3))

    (high, fund_high, im3_high), (low, fund_low, im3_low) = runs
    step = high - low
    return {
        "iip3_dbm": intercept_dbm(high, fund_high, im3_high),
        "iip3_low_dbm": intercept_dbm(low, fund_low, im3_low),
        "im3_slope": (im3_high - im3_low) / step,
        "fund_slope": (fund_high - fund_low) / step,
        "gain_db": fund_high - db(emf_amplitude(high) / 2),
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        folder = spice.run_folder(arguments, "python3 -m mulvira.twotone [FOLDER]", TwoToneError)
        log = folder / "run.log"
        if not log.is_file():
            raise TwoToneError(f"no log at {log}")
        figures = measure(folder, log.read_text(errors="replace"))
        if not all(math.isfinite(value) for value in figures.values()):
            raise TwoToneError(f"figure is not finite: {figures}")
    except TwoToneError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
