# ---------------------------------------------------------------- mulvira/model.py
# Block model of the receive chain from block testbenches
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mulvira import budget, noisefig, spice, twotone

FREQUENCY = 2.44e9
SOURCE_OHM = 50.0
REFERENCE_KELVIN = 290.0
BOLTZMANN = 1.380649e-23

# single-tone levels, available power in dBm at the antenna, as steps under
# each block's own top level (BLOCKS)
LEVEL_STEPS_DB = (-15, -12, -9, -6, -3, 0)
STEP_S = 5e-12
SETTLE_S = 10e-9
PERIODS = 6

# The two-tone bench's Newton tolerance with the truncation tolerance of
# reltol=1e-4. Under reltol=1e-4 alone a known fifth- and seventh-order
# polynomial read a3 0.05 dB low at 21 dB under its intercept, and stage 2's
# a3 moved by up to 0.3 dB when a7 joined, against 0.04 dB here.
TONE_OPTIONS = ".options method=trap reltol=1e-6 trtol=700"

# level plan limits
# Fifth- and higher-order terms bias a3 near the intercept: at 16 dB under
# the chain's intercept they moved the cascade's IIP3 by 1.5 dB.
INTERCEPT_MARGIN_DB = 20.0
A7_SHIFT_DB = 0.1

# two-port records over the band, 5 MHz steps with the band centre on a point
BAND_HZ = (2.40e9, 2.48e9)
BAND_POINTS = 17

# a block's gain between its equivalents in the tone records against its
# two-port gain; the two differ by transient numerics alone when the
# equivalents are right
TONE_GAIN_TOLERANCE_DB = 0.2

CHAIN_FILES = ("blocks/coil.spice", "blocks/mulvira.spice", "bench/reference.spice",
               "bench/mixer_load.spice", "bench/fixture.spice")

# ---------------------------------------------------------------- blocks
# Each block has its own testbench. Its tone input is its own input node,
# except the switch's, which is half the antenna EMF (the available voltage).
# top levels at the antenna, from tone sweeps of each block
# The switch's intercept lies near +29 to +34 dBm, and its ESD pair adds high
# orders from about -4 dBm when cold, where a7 moved its a3 by 0.12 dB at
# ss_cold, so its top lies at -7 dBm. Stage 1 (about -1 dBm at the antenna)
# and stage 2 (about -4 to -6 dBm) gain high orders steeply within 20 dB of
# their intercepts, so their tops keep 24 dB or more at their own sources.
TOP_SWITCH = -7.0
TOP_STAGE1 = -30.0
TOP_STAGE2 = -30.0

# The switch's compression was still moving after 10 and 20 ns at ff_cold,
# where a7 moved its a3 by 0.18 and 0.10 dB, against 0.04 dB after 30 ns,
# so its records settle longer.
SWITCH_SETTLE_S = 30e-9

BLOCKS = (
    {"name": budget.STAGES[0], "deck": "bench/block_switch.sp",
     "input": "v(src)", "output": "v(lna_in)", "halve": True, "top_dbm": TOP_SWITCH,
     "settle_s": SWITCH_SETTLE_S},
    {"name": budget.STAGES[1], "deck": "bench/block_stage1.sp",
     "input": "v(lna_in)", "output": "v(g3)", "halve": False, "top_dbm": TOP_STAGE1},
    {"name": budget.STAGES[2], "deck": "bench/block_stage2.sp",
     "input": "v(g3)", "output": "v(rfout)", "halve": False, "top_dbm": TOP_STAGE2},
)


def levels_of(block):
    """Tone levels of a block at the antenna, in dBm."""
    return tuple(block["top_dbm"] + step for step in LEVEL_STEPS_DB)


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- levels
def available_amplitude(dbm):
    """Half the EMF of a 50 ohm source with this available power, in V."""
    return math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def amplitude_dbm(amplitude):
    """Available power in dBm of a source whose half EMF is this amplitude."""
    if math.isinf(amplitude):
        return math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE_OHM) / 1e-3)


# ---------------------------------------------------------------- single-tone fit
def phasor(time, values, frequency=FREQUENCY, harmonics=3):
    """Complex amplitude at frequency, least squares with DC and harmonics."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("NaN or infinite value in a tone record")
    columns = [np.ones_like(time)]
    for order in range(1, harmonics + 1):
        phase = 2 * math.pi * order * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    design = np.stack(columns, axis=1)
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise ModelError("tone record does not resolve the harmonics")
    return complex(solution[1], -solution[2])


def whole_periods(time, values, frequency=FREQUENCY, periods=PERIODS):
    """The last given number of whole tone periods of a uniform record.

    Only the last periods are kept, so a record that starts before the
    block has settled is read where it has.
    """
    step = float(np.median(np.diff(time)))
    held = math.floor(len(time) * step * frequency + 1e-6)
    if held < periods:
        raise ModelError(f"tone record of {len(time)} points holds {held} periods, under {periods}")
    count = round(periods / frequency / step)
    return time[-count:], values[-count:]


# fundamental of a_n x^n for x = |x| cos(wt): C(n, (n - 1) / 2) / 2^(n - 1) of a_n |x|^n
DESCRIBING = {1: 1.0, 3: 3 / 4, 5: 5 / 8, 7: 35 / 64}


def fit(inputs, outputs, order=5):
    """Odd coefficients a1 to a_order of a block from input and output phasors at each level.

    The output over the input is a1 + 3/4 a3 |x|^2 + 5/8 a5 |x|^4 (+ 35/64
    a7 |x|^6) for a memoryless polynomial, fitted here with complex
    coefficients, so that a phase shift of the cubic term is kept in a3.
    """
    if order not in (5, 7):
        raise ModelError(f"fit order {order} is not 5 or 7")
    orders = tuple(range(1, order + 1, 2))
    inputs = np.asarray(inputs, dtype=complex)
    outputs = np.asarray(outputs, dtype=complex)
    if len(inputs) != len(outputs) or len(inputs) < len(orders) + 1:
        raise ModelError(f"need {len(orders) + 1} or more levels for the fit to a{order}, "
                         f"got {len(inputs)}")
    if np.any(np.abs(inputs) <= 0):
        raise ModelError("a level has no input amplitude")

    # columns scaled to the largest level, so that the solve is well conditioned
    square = np.abs(inputs) ** 2
    scale = square.max()
    design = np.stack([(square / scale) ** power for power in range(len(orders))], axis=1).astype(complex)
    solution, _, rank, _ = np.linalg.lstsq(design, outputs / inputs, rcond=None)
    if rank < len(orders):
        raise ModelError(f"levels do not resolve a1 to a{order}")
    return {f"a{n}": complex(solution[power]) / scale ** power / DESCRIBING[n]
            for power, n in enumerate(orders)}


def intercept_amplitude(a1, a3):
    """Input amplitude at which the third-order product meets the fundamental."""
    if abs(a3) == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(a1) / abs(a3))


def block_figures(coefficients):
    """Gain in dB and IIP3 at the block's own input in dBm (50 ohm level)."""
    a1, a3 = coefficients["a1"], coefficients["a3"]
    if abs(a1) == 0:
        raise ModelError("a1 is zero")
    return {"gain_db": 20 * math.log10(abs(a1)),
            "iip3_dbm": amplitude_dbm(intercept_amplitude(a1, a3))}


# ---------------------------------------------------------------- two-ports
def chain_matrix(forward, reverse):
    """ABCD matrices, one a frequency, from two drives of a two-port.

    Each drive gives v1, i1 into port 1 and v2, i2 out of port 2, so that
    [v1, i1] = [[A, B], [C, D]] [v2, i2] holds for both drives.
    """
    ports = np.stack([[forward["v1"], reverse["v1"]], [forward["i1"], reverse["i1"]]])
    outputs = np.stack([[forward["v2"], reverse["v2"]], [forward["i2"], reverse["i2"]]])
    ports = np.moveaxis(ports, -1, 0)
    outputs = np.moveaxis(outputs, -1, 0)
    if np.any(np.abs(np.linalg.det(outputs)) < 1e-30):
        raise ModelError("the two drives of a two-port record are not independent")
    return ports @ np.linalg.inv(outputs)


def loaded_gain(matrix, load):
    """v2 over v1 with load on port 2."""
    a, b = matrix[..., 0, 0], matrix[..., 0, 1]
    return 1 / (a + b / load)


def input_impedance(matrix, load):
    """Impedance into port 1 with load on port 2."""
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    return (a * load + b) / (c * load + d)


def output_impedance(matrix, source):
    """Impedance into port 2 with source on port 1."""
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    return (d * source + b) / (c * source + a)


def open_gain(matrix, source):
    """Open-circuit v2 over the EMF of a source of impedance source on port 1."""
    a, c = matrix[..., 0, 0], matrix[..., 1, 0]
    return 1 / (a + source * c)


def available_gain(matrix, source):
    """Available power gain of a two-port fed from source."""
    out = output_impedance(matrix, source)
    if np.any(np.real(source) <= 0) or np.any(np.real(out) <= 0):
        raise ModelError("a source or output impedance has no positive real part")
    return np.abs(open_gain(matrix, source)) ** 2 * np.real(source) / np.real(out)


def reflection_db(impedance, reference_ohm=SOURCE_OHM):
    """Reflection coefficient of an impedance against the reference, in dB."""
    impedance = np.asarray(impedance, dtype=complex)
    return 20 * np.log10(np.abs((impedance - reference_ohm) / (impedance + reference_ohm)))


def linear_cascade(switch, stage1, stage2, source_ohm=SOURCE_OHM):
    """Gains, impedances and available gains of the chain, one a frequency.

    switch and stage1 are ABCD matrices, stage2 holds its input impedance
    and its gain into the mixer. Each block is terminated in the input
    impedance of the block behind and fed from the output impedance of the
    block ahead, both from those blocks' own two-ports:
      Zin1 = (A1 Z2 + B1) / (C1 Z2 + D1)         G1 = 1 / (A1 + B1 / Z2)
      Gsw  = 2 / (As + Bs / Zin1 + Rs (Cs + Ds / Zin1))   against half the EMF
      Zout = (D Zs + B) / (C Zs + A)             Ga = |1 / (A + Zs C)|^2 Re Zs / Re Zout
    """
    load2 = np.asarray(stage2["zin"], dtype=complex)
    gain2 = np.asarray(stage2["gain"], dtype=complex)
    gain1 = loaded_gain(stage1, load2)
    load1 = input_impedance(stage1, load2)
    a, b, c, d = switch[..., 0, 0], switch[..., 0, 1], switch[..., 1, 0], switch[..., 1, 1]
    gain_switch = 2 / (a + b / load1 + source_ohm * (c + d / load1))
    antenna = input_impedance(switch, load1)
    out_switch = output_impedance(switch, source_ohm)
    out1 = output_impedance(stage1, out_switch)
    return {
        "gains": (gain_switch, gain1, gain2),
        "gain": gain_switch * gain1 * gain2,
        "zin_antenna": antenna, "zin1": load1, "zin2": load2,
        "zout_switch": out_switch, "zout1": out1,
        "available": (available_gain(switch, source_ohm), available_gain(stage1, out_switch)),
        "emf": (np.ones_like(antenna), open_gain(switch, source_ohm),
                open_gain(switch, source_ohm) * open_gain(stage1, out_switch)),
    }


# ---------------------------------------------------------------- cascade
def friis(factors, available):
    """Noise factor of a cascade, each factor at the source impedance that its block sees.

    F = F1 + (F2 - 1) / Ga1 + (F3 - 1) / (Ga1 Ga2), and the added factor of
    each block referred to the antenna.
    """
    added, ahead = [], 1.0
    for index, factor in enumerate(factors):
        added.append((factor - 1) / ahead)
        if index < len(available):
            ahead *= available[index]
    return 1 + sum(added), added


def referred_distortion(coefficients, ahead):
    """3/4 a3 / a1 of a block referred to the antenna's available voltage, complex, in 1/V^2.

    ahead is the gain from half the antenna EMF to the block's source EMF.
    Its phase is common to the fundamental and the third-order product, so
    only its size enters.
    """
    a1, a3 = coefficients["a1"], coefficients["a3"]
    if abs(a1) == 0:
        raise ModelError("a1 is zero")
    return 0.75 * a3 / a1 * ahead ** 2


def phased_intercept(distortions):
    """Cascade IIP3 in dBm with each block's third-order term added with its phase."""
    total = abs(sum(distortions))
    if total == 0:
        return math.inf
    return amplitude_dbm(1 / math.sqrt(total))


def intercept(referred_dbm):
    """Cascade IIP3 from intercepts at the antenna, reciprocals in mW add."""
    return budget.mw_to_dbm(1 / sum(1 / budget.dbm_to_mw(value) for value in referred_dbm))


def cascade(blocks):
    """Cascade figures of blocks with voltage gain, added noise and IIP3 at the antenna."""
    stages = []
    ahead_db = 0.0
    for block in blocks:
        stages.append({"name": block["name"], "gain_db": block["gain_db"],
                       "added": block["added"], "iip3_dbm": block["iip3_dbm"]})
        ahead_db += block["gain_db"]
    added = sum(stage["added"] for stage in stages)
    found = {"gain_db": ahead_db, "added": added, "factor": 1 + added,
             "nf_db": 10 * math.log10(1 + added),
             "iip3_dbm": intercept([stage["iip3_dbm"] for stage in stages]), "stages": stages}
    if all("distortion" in block for block in blocks):
        found["iip3_phased_dbm"] = phased_intercept([block["distortion"] for block in blocks])
    return found


def gain_error(result, transistors_db):
    """Model less transistors, band-centre gain in dB."""
    return result["gain_db"] - transistors_db


def misses(blocks):
    """Figures outside the budget's split at this corner, and the parts not built yet."""
    return budget.misses(blocks)


# ---------------------------------------------------------------- decks
def signoff_files():
    files = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise ModelError(f"{key} is not set; run the model through signoff")
        files[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not files[key].is_file():
            raise ModelError(f"{key} names a missing file {files[key]}")
    return files


def without_includes(text):
    kept = [line for line in text.splitlines()
            if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    return "\n".join(kept)


def deck(title, body, header, netlist, parts=CHAIN_FILES):
    """Corner header, cells, the given top-level and bench files and a bench body as one deck."""
    texts = [f"* {title}", header.read_text(), netlist.read_text()]
    texts += [without_includes((spice.ROOT / path).read_text()) for path in parts]
    texts += [without_includes(body), ".end", ""]
    return "\n".join(texts)


def bench_text(block):
    """Title and body of a block's committed testbench."""
    path = spice.ROOT / block["deck"]
    if not path.is_file():
        raise ModelError(f"missing block testbench {path}")
    title, body = path.read_text().split("\n", 1)
    return title.lstrip("* "), body


def with_params(body, values):
    """body with each name=value of its .param lines set from values."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{re.escape(name)}\s*=\s*)\S+", re.M | re.I)
        body, count = pattern.subn(rf"\g<1>{value:.9g}", body)
        if count != 1:
            raise ModelError(f".param {name} found {count} times in a block testbench, expected once")
    return body


def with_control(body, control):
    """body with its .control section replaced."""
    start, end = body.find(".control"), body.find(".endc")
    if start < 0 or end < start:
        raise ModelError("a block testbench has no .control section")
    return body[:start] + control + body[end + len(".endc"):]


def equivalent(prefix, impedance, frequency=FREQUENCY):
    """A resistor with a coil or a capacitor of this impedance at frequency.

    A 1 F capacitor stands in for the capacitor of an inductive equivalent
    and blocks DC, so every equivalent keeps the operating point.
    """
    resistance, reactance = impedance.real, impedance.imag
    if resistance <= 0:
        raise ModelError(f"{prefix} equivalent has no positive resistance ({impedance:.4g} ohm)")
    omega = 2 * math.pi * frequency

    # A reactance within rounding of zero would ask for a capacitor of
    # thousands of farads, which upsets the noise run, so the stand-in takes it.
    if reactance >= -1 / omega:
        return {f"{prefix}_r": resistance, f"{prefix}_l": max(reactance, 0.0) / omega, f"{prefix}_c": 1.0}
    return {f"{prefix}_r": resistance, f"{prefix}_l": 0.0, f"{prefix}_c": -1 / (omega * reactance)}


CHAIN = """\
* receive mode: en high, tx low (drivers invert)
Venb endrv 0 0
Vtxb txdrv 0 {vdd}
Xdut ant rfout en tx iref vdd 0 mulvira
"""

AC_BODY = CHAIN + f"""\
Vsource src 0 dc 0 ac 1
Rsource src ant 50
.control
ac lin {BAND_POINTS} {BAND_HZ[0]:g} {BAND_HZ[1]:g}
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(src) v(ant) v(rfout)
let points = length(frequency)
echo "ac record chain.txt points $&points"
.endc
"""


def noise_tone_control(block, levels, emfs, options=TONE_OPTIONS):
    """Noise at the band centre, then a single-tone record at each level's EMF amplitude."""
    settle = block.get("settle_s", SETTLE_S)
    stop = settle + PERIODS / FREQUENCY
    nodes = " ".join(dict.fromkeys(("v(src)", block["input"], block["output"])))
    output = block["output"]
    # A .save line would leave the noise run with no vector, so the
    # transients' save comes after it.
    # Trapezoidal steps keep the tanks' gain: gear at 5 ps read stage 1
    # 0.21 dB under its two-port gain at ss_hot, trap at 5 ps and gear at
    # 2.5 ps both 0.05 dB under, trap in about half the time.
    lines = [options, ".control",
             "set wr_singlescale", "set wr_vecnames",
             f"noise {output} vsource lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
             "setplot noise1", "print inoise_spectrum onoise_spectrum", f"save {nodes}"]
    for index, (level, emf) in enumerate(zip(levels, emfs)):
        lines += [f"alterparam emf = {emf:.9g}", "reset",
                  f"tran {STEP_S:g} {stop:g} {settle:g} {STEP_S:g}",
                  f"linearize {nodes}", f"wrdata tone{index}.txt {nodes}",
                  "let points = length(time)",
                  f'echo "tone record tone{index}.txt level_dbm {level} points $&points"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- records
PORTS_LINE = re.compile(r"^\s*ports record (\S+)(?: (\S+))? points (\S+)\s*$", re.M)
AC_LINE = re.compile(r"^\s*ac record (\S+) points (\S+)\s*$", re.M)
TONE_LINE = re.compile(r"^\s*tone record (\S+) level_dbm (\S+) points (\S+)\s*$", re.M)


def complex_record(path, points):
    """Frequency and complex columns of a wrdata AC record, by vector name."""
    # wrdata gives a complex vector as two columns under one name, real then imaginary
    names, lines = spice.wrdata_header(path, ModelError)
    if len(names) < 3 or names[0] != "frequency" or len(names) % 2 == 0 \
            or names[1::2] != names[2::2]:
        raise ModelError(f"{path}: header is not frequency and complex pairs: {' '.join(names)!r}")
    table = spice.wrdata_table(path, names, lines, points, ModelError)
    columns = {"frequency": table[:, 0]}
    for index, node in enumerate(names[1::2]):
        columns[node] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return columns


def band_check(frequency, source):
    if not (math.isclose(frequency[0], BAND_HZ[0], rel_tol=1e-6)
            and math.isclose(frequency[-1], BAND_HZ[1], rel_tol=1e-6)):
        raise ModelError(f"{source} spans {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    centre = np.flatnonzero(np.isclose(frequency, FREQUENCY, rtol=1e-6))
    if len(centre) != 1:
        raise ModelError(f"{source} has no point at the band centre")
    return int(centre[0])


def logged_points(text, source):
    try:
        return int(float(text))
    except ValueError:
        raise ModelError(f"unreadable point count {text!r} in {source}") from None


def ports_record(folder, log_text, two_drives):
    """Forward (and reverse) port records of a block testbench's AC run."""
    found = PORTS_LINE.findall(log_text)
    if len(found) != 1:
        raise ModelError(f"the block testbench in {folder} logged {len(found)} port records, not one")
    forward, reverse, points = found[0]
    if bool(reverse) != two_drives:
        raise ModelError(f"the block testbench in {folder} logged "
                         f"{'two drives' if reverse else 'one drive'}, expected "
                         f"{'two' if two_drives else 'one'}")
    points = logged_points(points, folder)
    keys = ("v1", "i1", "v2", "i2") if two_drives else ("v1", "i1", "v2")
    records = []
    for name in [forward] + ([reverse] if reverse else []):
        columns = complex_record(Path(folder) / name, points)
        missing = [key for key in keys if key not in columns]
        if missing:
            raise ModelError(f"{Path(folder) / name} holds no {', '.join(missing)}")
        records.append(columns)
    frequency = records[0]["frequency"]
    for columns in records[1:]:
        if not np.allclose(columns["frequency"], frequency, rtol=1e-9):
            raise ModelError(f"the two drives in {folder} differ in frequency")
    band_check(frequency, f"the port record in {folder}")
    return records


def two_port(folder, log_text):
    forward, reverse = ports_record(folder, log_text, True)
    return forward["frequency"], chain_matrix(forward, reverse)


def one_port(folder, log_text):
    """Input impedance and gain into the mixer load of the last block."""
    (forward,) = ports_record(folder, log_text, False)
    if np.any(np.abs(forward["i1"]) == 0):
        raise ModelError(f"no input current in the record of {folder}")
    return forward["frequency"], {"zin": forward["v1"] / forward["i1"],
                                  "gain": forward["v2"] / forward["v1"]}


def input_density(log_text, source):
    """Input-referred noise density of a block testbench's noise run, V/sqrt(Hz)."""
    try:
        return noisefig.positive(log_text, noisefig.INPUT)
    except noisefig.NoiseFigureError as error:
        raise ModelError(f"noise run of {source}: {error}") from None


def tone_levels(folder, log_text, block, expected=None):
    """Source, input and output phasors of a block at each logged level.

    The source is the block's Thevenin EMF, halved for the switch so that it
    is the available voltage at the antenna. Each record is read over its
    last whole periods, so the settling at its start is left out.
    """
    expected = levels_of(block) if expected is None else expected
    found = TONE_LINE.findall(log_text)
    if sorted(float(level) for _, level, _ in found) != sorted(expected):
        raise ModelError(f"expected tone records at {sorted(expected)} dBm, "
                         f"found {len(found)} in {folder}")
    levels = []
    for name, level, points in found:
        try:
            columns = twotone.load_record(Path(folder) / name, logged_points(points, name))
        except twotone.TwoToneError as error:
            raise ModelError(str(error)) from None
        phasors = {}
        for vector in dict.fromkeys(("v(src)", block["input"], block["output"])):
            if vector not in columns:
                raise ModelError(f"{name} holds no {vector}")
            time, values = whole_periods(columns["time"], columns[vector])
            phasors[vector] = phasor(time, values)
        source = phasors["v(src)"] / 2 if block["halve"] else phasors["v(src)"]
        node = source if block["input"] == "v(src)" else phasors[block["input"]]
        levels.append((float(level), source, node, phasors[block["output"]]))
    return sorted(levels, key=lambda level: level[0])


def tone_figures(levels):
    """Node-to-node gain of a block, and its intercept at its own source, from its tone records.

    The gain is the output over the block's input node. The intercept is
    taken against the source, so that the block's input, which loads its
    source nonlinearly, is part of it. The fit to a7 and the top level's
    distance under the intercept are kept for the level checks.
    """
    sources = [level[1] for level in levels]
    nodes = [level[2] for level in levels]
    outputs = [level[3] for level in levels]
    through = fit(nodes, outputs)
    overall = fit(sources, outputs)
    seventh = fit(sources, outputs, order=7)
    iip3_source_dbm = block_figures(overall)["iip3_dbm"]
    top_source_dbm = amplitude_dbm(max(abs(source) for source in sources))
    return {"tone_gain_db": block_figures(through)["gain_db"],
            "iip3_source_dbm": iip3_source_dbm, "top_source_dbm": top_source_dbm,
            "margin_db": iip3_source_dbm - top_source_dbm,
            "a7_shift_db": a3_shift_db(overall["a3"], seventh["a3"]),
            "coefficients": overall, "seventh": seventh}


def a3_shift_db(fifth, seventh):
    """Change of |a3| in dB when a7 joins the fit."""
    if abs(fifth) == 0 and abs(seventh) == 0:
        return 0.0
    if abs(fifth) == 0 or abs(seventh) == 0:
        return math.inf
    return 20 * math.log10(abs(seventh) / abs(fifth))


def level_problems(name, figures):
    """What is wrong with a block's levels: too near its intercept, or an a3 that needs a7."""
    found = []
    if not figures["margin_db"] >= INTERCEPT_MARGIN_DB:
        found.append(f"{name}: top level {figures['top_source_dbm']:.2f} dBm lies "
                     f"{figures['margin_db']:.2f} dB under its intercept of "
                     f"{figures['iip3_source_dbm']:.2f} dBm at its source, less than "
                     f"{INTERCEPT_MARGIN_DB:g} dB")
    if not abs(figures["a7_shift_db"]) <= A7_SHIFT_DB:
        found.append(f"{name}: |a3| moves by {figures['a7_shift_db']:+.3f} dB when a7 joins "
                     f"the fit, more than {A7_SHIFT_DB:g} dB")
    return found


def check_levels(name, figures):
    found = level_problems(name, figures)
    if found:
        raise ModelError("; ".join(found))


def chain_figures(columns):
    """Band-centre gain, least in-band gain and the largest S11 of the whole chain, in dB."""
    for vector in ("frequency", "v(src)", "v(ant)", "v(rfout)"):
        if vector not in columns:
            raise ModelError(f"the whole-chain AC record holds no {vector}")
    centre = band_check(columns["frequency"], "the whole-chain AC record")

    # gain against the available voltage, half the source EMF
    gain = 20 * np.log10(np.abs(columns["v(rfout)"] / (columns["v(src)"] / 2)))
    port = columns["v(ant)"] * SOURCE_OHM / (columns["v(src)"] - columns["v(ant)"])
    s11 = reflection_db(port)
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(s11))):
        raise ModelError("the whole-chain AC record gives a gain or S11 that is not finite")
    return {"chain_gain_db": float(gain[centre]), "chain_gain_min_db": float(gain.min()),
            "chain_s11_db": float(s11.max())}


def chain_record(folder, log_text):
    found = AC_LINE.findall(log_text)
    if len(found) != 1:
        raise ModelError(f"the whole-chain AC run logged {len(found)} records in {folder}, not one")
    name, points = found[0]
    return complex_record(Path(folder) / name, logged_points(points, name))


# ---------------------------------------------------------------- model
def linear_figures(frequency, switch, stage1, stage2):
    """Band figures of the cascade and the band-centre terminations of each block."""
    centre = band_check(frequency, "the block records")
    linear = linear_cascade(switch, stage1, stage2)
    gain_db = 20 * np.log10(np.abs(linear["gain"]))
    s11 = reflection_db(linear["zin_antenna"])
    if not (np.all(np.isfinite(gain_db)) and np.all(np.isfinite(s11))):
        raise ModelError("the cascade of the block two-ports is not finite")
    at = {key: (value[centre] if not isinstance(value, tuple) else tuple(item[centre] for item in value))
          for key, value in linear.items()}
    return {"centre": at, "gain_db": float(gain_db[centre]), "gain_min_db": float(gain_db.min()),
            "s11_db": float(s11.max()), "band_gain_db": gain_db, "band_s11_db": s11}


def terminations(centre):
    """Source and load of each block at the band centre, from its neighbours' two-ports."""
    return (
        {"source": complex(SOURCE_OHM), "load": centre["zin1"]},
        {"source": centre["zout_switch"], "load": centre["zin2"]},
        {"source": centre["zout1"], "load": None},
    )


def block_results(linear, densities, tones):
    """Each block's gain, noise factor, available gain and intercept at the antenna.

    The noise factor is taken at the source impedance that the block sees,
    from its input-referred density over that of the source's resistance at
    290 K. Each intercept is referred to the antenna by the open-circuit gain
    from half the antenna EMF to the block's source EMF.
    """
    centre = linear["centre"]
    ends = terminations(centre)
    factors = [1 + density ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * end["source"].real)
               for density, end in zip(densities, ends)]
    total, added = friis(factors, [float(value) for value in centre["available"]])
    blocks = []
    for index, (block, levels) in enumerate(zip(BLOCKS, tones)):
        figures = tone_figures(levels)
        gain_db = 20 * math.log10(abs(centre["gains"][index]))
        if abs(figures["tone_gain_db"] - gain_db) > TONE_GAIN_TOLERANCE_DB:
            raise ModelError(f"{block['name']}: gain of {figures['tone_gain_db']:.3f} dB between "
                             f"its equivalents against {gain_db:.3f} dB from the two-ports, so a "
                             f"termination is wrong")
        ahead = abs(2 * centre["emf"][index]) if index else 1.0
        ahead_db = 20 * math.log10(ahead)
        coefficients = figures["coefficients"]
        blocks.append({"name": block["name"], "gain_db": gain_db, "factor": factors[index],
                       "added": added[index], "iip3_dbm": figures["iip3_source_dbm"] - ahead_db,
                       "iip3_source_dbm": figures["iip3_source_dbm"],
                       "top_source_dbm": figures["top_source_dbm"], "margin_db": figures["margin_db"],
                       "a3_db": 20 * math.log10(abs(coefficients["a3"])) if coefficients["a3"] else -math.inf,
                       "a7_shift_db": figures["a7_shift_db"],
                       "distortion": referred_distortion(coefficients, ahead),
                       "tone_gain_db": figures["tone_gain_db"],
                       "source": ends[index]["source"], "load": ends[index]["load"],
                       "available_gain": (float(centre["available"][index])
                                          if index < len(centre["available"]) else None),
                       "coefficients": figures["coefficients"]})
    return blocks, total


def simulate(name, title, body, files, parts):
    folder = files["SIGNOFF_DIR"] / name
    text = deck(title, body, files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"], parts)
    try:
        return folder, spice.run(text, folder, name)
    except spice.SpiceError as error:
        raise ModelError(f"{name} run failed: {error}") from None


def committed_benches():
    """Title, body and top-level files of each block testbench and of the whole chain."""
    benches = [(*bench_text(block), CHAIN_FILES) for block in BLOCKS]
    return benches + [("whole chain, AC gain and S11", AC_BODY, CHAIN_FILES)]


def evaluate(files, workers=3, benches=None):
    """Model figures at the corner that signoff set, as a dict.

    benches holds the title, body and top-level files of the three block
    testbenches and of the whole chain, the committed ones by default.
    """
    benches = committed_benches() if benches is None else benches
    if len(benches) != len(BLOCKS) + 1:
        raise ModelError(f"need {len(BLOCKS)} block testbenches and the whole chain, got {len(benches)}")
    with ThreadPoolExecutor(max_workers=workers) as pool:

        # two-port records of each block, and the whole chain for the transistor figure
        runs = [pool.submit(simulate, f"ports{index}", f"model: {title}", body, files, parts)
                for index, (title, body, parts) in enumerate(benches[:-1])]
        title, body, parts = benches[-1]
        runs.append(pool.submit(simulate, "chain", f"model: {title}", body, files, parts))
        done = [run.result() for run in runs]
        frequency, switch = two_port(*done[0])
        frequency1, stage1 = two_port(*done[1])
        frequency2, stage2 = one_port(*done[2])
        if not (np.allclose(frequency, frequency1) and np.allclose(frequency, frequency2)):
            raise ModelError("the block records differ in frequency")
        chain = chain_figures(chain_record(*done[3]))
        linear = linear_figures(frequency, switch, stage1, stage2)

        # noise and single-tone records, each block between its equivalents
        centre = linear["centre"]
        runs = []
        for index, (block, (title, body, parts), end) in enumerate(
                zip(BLOCKS, benches, terminations(centre))):
            values = {}
            if index > 0:
                values.update(equivalent("src", end["source"]))
            if end["load"] is not None:
                values.update(equivalent("load", end["load"]))
            levels = levels_of(block)
            emfs = [2 * available_amplitude(level) * abs(centre["emf"][index]) for level in levels]
            text = with_control(with_params(body, values), noise_tone_control(block, levels, emfs))
            runs.append(pool.submit(simulate, f"block{index}", f"model: {title}", text, files, parts))
        done = [run.result() for run in runs]

    densities = [input_density(log, folder) for folder, log in done]
    tones = [tone_levels(folder, log, block) for (folder, log), block in zip(done, BLOCKS)]
    blocks, factor = block_results(linear, densities, tones)
    result = cascade(blocks)
    if not math.isclose(factor, result["factor"], rel_tol=1e-9):
        raise ModelError("Friis and the added factors disagree")
    count, missed, unbuilt = misses(blocks)
    problems = [text for block in blocks for text in level_problems(block["name"], block)]
    figures = {"iip3_dbm": result["iip3_dbm"],
               "iip3_phased_dbm": result["iip3_phased_dbm"],
               "gain_error_db": gain_error(result, chain["chain_gain_db"]),
               "budget_misses": count,
               "gain_db": result["gain_db"],
               "chain_gain_db": chain["chain_gain_db"],
               "nf_db": result["nf_db"],
               "gain_min_db": linear["gain_min_db"],
               "s11_db": linear["s11_db"],
               "chain_gain_min_db": chain["chain_gain_min_db"],
               "chain_s11_db": chain["chain_s11_db"],
               "level_problems": len(problems)}
    return {"blocks": blocks, "result": result, "missed": missed, "unbuilt": unbuilt, "chain": chain,
            "linear": linear, "figures": figures, "problems": problems}


def check_found(found):
    """Refuse figures whose fits failed a level check, for callers that take them as they are."""
    if found["problems"]:
        raise ModelError("; ".join(found["problems"]))


def report(found):
    lines = [f"  {'block':22s} {'gain dB':>8s} {'F':>7s} {'Ga dB':>7s} {'added':>7s} {'IIP3 dBm':>9s}"
             f"  {'source ohm':>18s}  (added and IIP3 at the antenna)"]
    for block in found["blocks"]:
        available = ("" if block["available_gain"] is None
                     else f"{10 * math.log10(block['available_gain']):.2f}")
        source = block["source"]
        lines.append(f"  {block['name']:22s} {block['gain_db']:8.3f} {block['factor']:7.4f} "
                     f"{available:>7s} {block['added']:7.4f} {block['iip3_dbm']:9.3f}"
                     f"  {source.real:8.2f} {source.imag:+8.2f}j")

    # level plan and third-order terms
    lines.append(f"  {'block':22s} {'IIP3 src':>9s} {'top src':>8s} {'margin':>7s} {'|a3| dB':>8s}"
                 f" {'a7 moves':>9s} {'a3/a1 deg':>10s}  (dBm at each block's own source)")
    for block in found["blocks"]:
        lines.append(f"  {block['name']:22s} {block['iip3_source_dbm']:9.3f} {block['top_source_dbm']:8.3f} "
                     f"{block['margin_db']:7.2f} {block['a3_db']:8.3f} {block['a7_shift_db']:+9.4f} "
                     f"{math.degrees(np.angle(block['distortion'])):10.1f}")
    result = found["result"]
    lines.append(f"  cascade IIP3 in phase {result['iip3_dbm']:.3f} dBm, "
                 f"phased {result['iip3_phased_dbm']:.3f} dBm")
    figures = found["figures"]
    lines.append(f"  band-centre gain {figures['gain_db']:.3f} dB, whole chain {figures['chain_gain_db']:.3f} dB, "
                 f"error {figures['gain_error_db']:+.4f} dB")
    for miss in found["missed"]:
        lines.append(f"  outside the split: {miss}")
    for part in found.get("unbuilt", []):
        lines.append(f"  not built, so not judged: {part}")
    return "\n".join(lines)


def record(found):
    """Block parameters and figures of one run as plain numbers, for the yield."""
    def impedance(value):
        return None if value is None else [value.real, value.imag]

    blocks = [{"name": block["name"], "gain_db": block["gain_db"], "factor": block["factor"],
               "available_gain": block["available_gain"], "added": block["added"],
               "iip3_dbm": block["iip3_dbm"], "tone_gain_db": block["tone_gain_db"],
               "iip3_source_dbm": block["iip3_source_dbm"], "top_source_dbm": block["top_source_dbm"],
               "a7_shift_db": block["a7_shift_db"],
               "distortion": [block["distortion"].real, block["distortion"].imag],
               "source_ohm": impedance(block["source"]), "load_ohm": impedance(block["load"])}
              for block in found["blocks"]]
    return {"blocks": blocks, "figures": found["figures"],
            "droop_db": found["linear"]["gain_min_db"] - found["linear"]["gain_db"]}


def main():
    try:
        files = signoff_files()
        found = evaluate(files)
        figures = found["figures"]
        if not all(math.isfinite(value) for value in figures.values()):
            raise ModelError(f"figure is not finite: {figures}")
    except (ModelError, spice.SpiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # A failed level check is a figure of its own, judged by a row, so that
    # the other figures still print. The yield takes no sample without
    # model.json, so none is written then.
    if not found["problems"]:
        (files["SIGNOFF_DIR"] / "model.json").write_text(json.dumps(record(found), indent=1) + "\n")
    print(report(found), file=sys.stderr)
    for problem in found["problems"]:
        print(f"model: level check: {problem}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
