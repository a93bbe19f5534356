# ---------------------------------------------------------------- mulvira/twotone.py
# Two-tone IIP3 from transient records
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mulvira import spice

TONES_HZ = (2.440e9, 2.445e9)
IM3_HZ = (2 * TONES_HZ[0] - TONES_HZ[1], 2 * TONES_HZ[1] - TONES_HZ[0])
BEAT_S = 1 / (TONES_HZ[1] - TONES_HZ[0])
SOURCE_OHM = 50.0
STEP_TOLERANCE = 1e-3
OUTPUT = "v(rfout)"

# coarsest record step: the iip3 bench's own, and the default that the
# records of model.py and txpower.py are held to
BENCH_STEP_S = 6.25e-12
MAX_STEP_S = 5e-12

# A trapezoidal record that rings rejects many steps, so such a record fails.
# The front end rejected 3079 against 16271 accepted at 20 ps, and at most 4
# against 48048 at 6.25 ps.
MAX_REJECTED_SHARE = 0.01

# pairs step down by 5 dB from the first, three pairs at most
LEVELS_DBM = (-40, -45, -50, -55)
SLOPE = 3.0
SLOPE_TOLERANCE = 0.2

RECORD_LINE = re.compile(r"^\s*twotone record (\S+) tone_dbm (\S+) points (\S+)\s*$", re.M)
STEPS_LINE = re.compile(r"^\s*(Accepted|Rejected) timepoints\s*=\s*(\S+)\s*$", re.M)
LEVEL_LINE = re.compile(r"^\.param tone_dbm\s*=.*$", re.M)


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
def load_record(path, points, max_step=MAX_STEP_S):
    """Time and columns of a wrdata file with one time scale and a header."""
    names, lines = spice.wrdata_header(path, TwoToneError)
    if len(names) < 2 or names[0] != "time":
        raise TwoToneError(f"{path}: header must start with time, got {' '.join(names)!r}")
    table = spice.wrdata_table(path, names, lines, points, TwoToneError)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    check_time(columns["time"], path, max_step)
    return columns


def check_time(time, source="record", max_step=MAX_STEP_S):
    if len(time) < 3:
        raise TwoToneError(f"{source}: only {len(time)} samples")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise TwoToneError(f"{source}: time is not monotonic")
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise TwoToneError(f"{source}: time steps are not uniform "
                           f"({steps.min():.6g} to {steps.max():.6g} s)")
    if step > max_step * (1 + STEP_TOLERANCE):
        raise TwoToneError(f"{source}: step of {step:.4g} s is above {max_step:g} s")
    return step


# ---------------------------------------------------------------- fit
def whole_periods(time, values, max_step=BENCH_STEP_S):
    """The last whole number of beat periods of a uniform record."""
    step = check_time(time, max_step=max_step)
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


def tone_levels(time, values, max_step=BENCH_STEP_S):
    """Output levels in dB(V): mean of the two tones, larger IM3 product."""
    time, values = whole_periods(time, values, max_step)
    found = amplitudes(time, values, TONES_HZ + IM3_HZ)
    tones, products = found[:2], found[2:]
    fundamental = (db(tones[0]) + db(tones[1])) / 2
    return fundamental, db(max(products))


def intercept_dbm(tone_dbm, fundamental_db, im3_db):
    return tone_dbm + (fundamental_db - im3_db) / 2


# ---------------------------------------------------------------- one level
def level_deck(text, tone_dbm):
    """Deck text with its tone_dbm parameter set to this level."""
    text, count = LEVEL_LINE.subn(f".param tone_dbm={tone_dbm:g}", text)
    if count != 1:
        raise TwoToneError(f"deck has {count} '.param tone_dbm' lines, expected one")
    return text


def level_folder(folder, tone_dbm):
    return Path(folder) / f"tone{tone_dbm:+g}"


def logged_record(log_text, tone_dbm):
    """Record file and point count of the one run, as the deck logged it."""
    found = RECORD_LINE.findall(log_text)
    if len(found) != 1:
        raise TwoToneError(f"expected one logged record at {tone_dbm:g} dBm, found {len(found)}")
    name, level, points = found[0]
    try:
        level, points = float(level), int(float(points))
    except ValueError:
        raise TwoToneError(f"unreadable record line for {name}: {level} {points}") from None
    if abs(level - tone_dbm) > 1e-6:
        raise TwoToneError(f"{name} was run at {level:g} dBm, expected {tone_dbm:g} dBm")
    return name, points


def solver_steps(log_text, source):
    """Accepted and rejected solver steps of the one run, from its rusage lines."""
    found = {}
    for kind, count in STEPS_LINE.findall(log_text):
        if kind in found:
            raise TwoToneError(f"{source}: {kind.lower()} steps logged twice")
        try:
            found[kind] = int(count)
        except ValueError:
            raise TwoToneError(f"{source}: unreadable count of {kind.lower()} steps: {count}") from None
    if set(found) != {"Accepted", "Rejected"}:
        raise TwoToneError(f"{source}: no count of accepted and rejected solver steps in the log")
    accepted, rejected = found["Accepted"], found["Rejected"]
    if accepted < 1 or rejected > MAX_REJECTED_SHARE * accepted:
        raise TwoToneError(f"{source}: {rejected} solver steps rejected against {accepted} accepted, "
                           f"above {MAX_REJECTED_SHARE:.0%} (the record rang)")
    return accepted, rejected


def read_level(folder, tone_dbm):
    """Output fundamental and IM3 in dB(V) of the run in folder."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise TwoToneError(f"no log at {log}")
    log_text = log.read_text(errors="replace")
    name, points = logged_record(log_text, tone_dbm)
    columns = load_record(folder / name, points, BENCH_STEP_S)
    if OUTPUT not in columns:
        raise TwoToneError(f"{name} holds no {OUTPUT}")
    solver_steps(log_text, log)
    return tone_levels(columns["time"], columns[OUTPUT])


# ---------------------------------------------------------------- level stepping
class UnsettledError(TwoToneError):
    def __init__(self, stepped):
        self.stepped = stepped
        slopes = stepped["slopes"]
        seen = ", ".join(f"{high:g}/{low:g} dBm {slope:.3f}" for high, low, slope in slopes)
        super().__init__(f"IM3 slope did not settle within {SLOPE:g} +/- {SLOPE_TOLERANCE:g} "
                         f"in {len(slopes)} pairs: {seen}")


def settled(slope):
    return abs(slope - SLOPE) <= SLOPE_TOLERANCE


def step_levels(measure, levels=LEVELS_DBM, workers=2):
    """Intercept at the lower level of the first pair whose IM3 slope settles.

    measure(tone_dbm) gives the output fundamental and IM3 in dB(V) at one
    level. The first pair is measured side by side, then each step down
    measures only its new lower level.
    """
    levels = list(levels)
    if len(levels) < 2 or any(high <= low for high, low in zip(levels, levels[1:])):
        raise TwoToneError(f"levels {levels} must fall, at least two of them")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = dict(zip(levels[:2], pool.map(measure, levels[:2])))

    slopes = []
    for high, low in zip(levels, levels[1:]):
        if low not in found:
            found[low] = measure(low)
        (fund_high, im3_high), (fund_low, im3_low) = found[high], found[low]
        slope = (im3_high - im3_low) / (high - low)
        slopes.append((high, low, slope))
        if settled(slope):
            figures = {
                "iip3_dbm": intercept_dbm(low, fund_low, im3_low),
                "im3_slope": slope,
                "level_dbm": float(low),
                "fund_slope": (fund_high - fund_low) / (high - low),
                "gain_db": fund_low - db(emf_amplitude(low) / 2),
            }
            return {"figures": figures, "levels": found, "slopes": slopes}
    raise UnsettledError({"levels": found, "slopes": slopes})


def report(stepped):
    lines = [f"  {'tone dBm':>8s} {'fund dBV':>9s} {'IM3 dBV':>9s} {'IIP3 dBm':>9s}"]
    for level, (fundamental, im3) in sorted(stepped["levels"].items(), reverse=True):
        lines.append(f"  {level:8g} {fundamental:9.3f} {im3:9.3f} {intercept_dbm(level, fundamental, im3):9.3f}")
    for high, low, slope in stepped["slopes"]:
        lines.append(f"  IM3 slope {high:g}/{low:g} dBm: {slope:.3f}")
    return "\n".join(lines)


def measure(folder, levels=LEVELS_DBM):
    """Stepped figures of the per-level run folders under folder."""
    return step_levels(lambda tone_dbm: read_level(level_folder(folder, tone_dbm), tone_dbm), levels)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        folder = spice.run_folder(arguments, "python3 -m mulvira.twotone [FOLDER]", TwoToneError)
        stepped = measure(folder)
        figures = stepped["figures"]
        if not all(math.isfinite(value) for value in figures.values()):
            raise TwoToneError(f"figure is not finite: {figures}")
    except TwoToneError as error:
        if isinstance(error, UnsettledError):
            print(report(error.stepped), file=sys.stderr)
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    print(report(stepped), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
