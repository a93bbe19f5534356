# ---------------------------------------------------------------- mulvira/model.py
# Block model of the receive chain from in-situ benches
import math
import os
from concurrent.futures import ThreadPoolExecutor
import re
import sys
from pathlib import Path

import numpy as np

from mulvira import budget, spice, twotone

FREQUENCY = 2.44e9
SOURCE_OHM = 50.0
REFERENCE_KELVIN = 290.0
BOLTZMANN = 1.380649e-23

# single-tone levels at the antenna, available power in dBm, in two decks
# that run side by side
LEVELS_DBM = ((-36, -26, -20), (-30, -23))
STEP_S = 5e-12
SETTLE_S = 10e-9
PERIODS = 6

# whole-chain AC over the band, 5 MHz steps with the band centre on a point
BAND_HZ = (2.40e9, 2.48e9)
BAND_POINTS = 17

TOP = ("blocks/coil.spice", "blocks/mulvira.spice", "bench/mixer_load.spice", "bench/fixture.spice")

# ---------------------------------------------------------------- blocks
# Each block runs from its input node to its output node in the whole chain,
# so its source and load are the real ones. The switch's input is half the
# source EMF, the available source voltage.
NODES = {
    "source": "v(src)",
    "lna_in": "v(xdut.lna_in)",
    "gate3": "v(xdut.g3)",
    "rfout": "v(rfout)",
}

BLOCKS = (
    (budget.STAGES[0], "source", "lna_in"),
    (budget.STAGES[1], "lna_in", "gate3"),
    (budget.STAGES[2], "gate3", "rfout"),
)

# Noise sources by block, from the instance path in the noise plot. The bias,
# the bench's reference and the decoder's inverters reach the signal through
# vb1, vb2 and the switch gates. The bias and reference are counted in stage 1,
# the decoder in the switch.
NOISE_OWNERS = (
    (budget.STAGES[0], ("xdut.xfront.", "xdut.xctrl.", "xien.", "xitx.")),
    (budget.STAGES[1], ("xdut.xstage1.", "xdut.xbias.", "xmpref.", "xmpout.", "isink")),
    (budget.STAGES[2], ("xdut.xstage2.", "xmix.")),
)
NOISE_SUM_TOLERANCE = 0.01


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- levels
def available_amplitude(dbm):
    """Half the EMF of a 50 ohm source with this available power, in V."""
    return math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def amplitude_dbm(amplitude):
    """Available power in dBm of a source whose half EMF is this amplitude."""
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


def whole_periods(time, values, frequency=FREQUENCY):
    """The last whole number of tone periods of a uniform record."""
    step = float(np.median(np.diff(time)))
    periods = math.floor(len(time) * step * frequency + 1e-6)
    if periods < 2:
        raise ModelError(f"tone record of {len(time)} points holds under two periods")
    count = round(periods / frequency / step)
    return time[-count:], values[-count:]


def fit(inputs, outputs):
    """a1 and a3 of a block from input and output phasors at each level.

    The output over the input is a1 + 3/4 a3 |x|^2 + 5/8 a5 |x|^4 for a
    memoryless polynomial, fitted here with complex coefficients, so that a
    phase shift of the cubic term is kept in |a3|.
    """
    inputs = np.asarray(inputs, dtype=complex)
    outputs = np.asarray(outputs, dtype=complex)
    if len(inputs) != len(outputs) or len(inputs) < 4:
        raise ModelError(f"need four or more levels for the fit, got {len(inputs)}")
    if np.any(np.abs(inputs) <= 0):
        raise ModelError("a level has no input amplitude")
    square = np.abs(inputs) ** 2
    design = np.stack([np.ones_like(square), square, square ** 2], axis=1).astype(complex)
    solution, _, rank, _ = np.linalg.lstsq(design, outputs / inputs, rcond=None)
    if rank < 3:
        raise ModelError("levels do not resolve a1, a3 and a5")
    return {"a1": complex(solution[0]), "a3": complex(solution[1]) * 4 / 3,
            "a5": complex(solution[2]) * 8 / 5}


def intercept_amplitude(a1, a3):
    """Input amplitude at which the third-order product meets the fundamental."""
    if abs(a3) == 0:
        raise ModelError("a3 is zero, the block has no third-order intercept")
    return math.sqrt(4 / 3 * abs(a1) / abs(a3))


def block_figures(coefficients):
    """Gain in dB and IIP3 at the block's own input in dBm (50 ohm level)."""
    a1, a3 = coefficients["a1"], coefficients["a3"]
    if abs(a1) == 0:
        raise ModelError("a1 is zero")
    return {"gain_db": 20 * math.log10(abs(a1)),
            "iip3_dbm": amplitude_dbm(intercept_amplitude(a1, a3))}


# ---------------------------------------------------------------- noise
def printed_values(log_text, prefix):
    """'name = value' lines whose name starts with prefix, names may hold spaces."""
    pattern = re.compile(rf"^({re.escape(prefix)}[^=\n]*?)\s*=\s*(\S+)\s*$", re.M)
    found = {}
    for name, text in pattern.findall(log_text):
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"noise line {name!r} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"noise line {name!r} is not finite")
        found[name] = value
    return found


def device_totals(densities):
    """Densities of whole devices, leaving out their named parts (name_part)."""
    names = set(densities)
    totals = {}
    for name, value in densities.items():
        parts = name.split("_")
        if any("_".join(parts[:cut]) in names for cut in range(1, len(parts))):
            continue
        totals[name] = value
    return totals


def noise_shares(log_text):
    """Added noise factor at the antenna of each block, source at 290 K."""
    single = printed_values(log_text, "onoise_spectrum")
    referred = printed_values(log_text, "inoise_spectrum")
    if "onoise_spectrum" not in single or "inoise_spectrum" not in referred:
        raise ModelError("noise log holds no onoise_spectrum or inoise_spectrum")
    total, inverse = single["onoise_spectrum"], referred["inoise_spectrum"]
    if total <= 0 or inverse <= 0:
        raise ModelError("noise spectra must be positive")

    devices = device_totals({name[len("onoise_"):]: value
                             for name, value in printed_values(log_text, "onoise_").items()
                             if name != "onoise_spectrum"})
    if not devices:
        raise ModelError("noise log holds no device contributions")
    summed = sum(value ** 2 for value in devices.values())
    if abs(summed / total ** 2 - 1) > NOISE_SUM_TOLERANCE:
        raise ModelError(f"device noise sums to {summed:.4g} V^2/Hz against "
                         f"{total ** 2:.4g} in onoise_spectrum")

    transfer = (total / inverse) ** 2
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM * transfer
    shares = {name: 0.0 for name, _ in NOISE_OWNERS}
    for device, value in devices.items():
        path = device.split(".", 1)[1] if "." in device else device
        owners = [name for name, prefixes in NOISE_OWNERS if path.startswith(prefixes)]
        if len(owners) != 1:
            raise ModelError(f"noise source {device} belongs to no block")
        shares[owners[0]] += value ** 2 / source
    return shares


# ---------------------------------------------------------------- cascade
def cascade(blocks):
    """budget.cascade() of blocks with added noise at the antenna and IIP3 at their own input."""
    stages = []
    ahead_db = 0.0
    for block in blocks:
        stages.append({"name": block["name"], "gain_db": block["gain_db"],
                       "added": block["added"] * 10 ** (ahead_db / 10),
                       "iip3_dbm": block["iip3_dbm"]})
        ahead_db += block["gain_db"]
    return budget.cascade(stages)


def gain_error(result, transistors_db):
    """Model less transistors, band-centre gain in dB."""
    return result["gain_db"] - transistors_db


def misses(result):
    """Stage and cascade figures outside their allocation at this corner."""
    rows = result["stages"] + [{"name": "cascade", **result}]
    count = 0
    found = []
    for row in rows:
        for key, margin in budget.margins(row, budget.ALLOCATION[row["name"]]).items():
            if margin < 0:
                count += 1
                found.append(f"{row['name']} {key} {margin:+.3f}")
    return count, found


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


def deck(title, body, header, netlist):
    """Corner header, cells, top level, fixture and a bench body as one deck."""
    parts = [f"* {title}", header.read_text(), netlist.read_text()]
    parts += [without_includes((spice.ROOT / path).read_text()) for path in TOP]
    parts += [without_includes(body), ".end", ""]
    return "\n".join(parts)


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

NOISE_BODY = CHAIN + """\
* silent source, its 290 K noise is added from the transfer
Vsource src 0 dc 0 ac 1
Rsource src ant 50 noisy=0
.control
noise v(rfout) vsource lin 1 2.44e9 2.44e9 1
setplot noise1
print all
.endc
"""


def tone_body(levels):
    stop = SETTLE_S + PERIODS / FREQUENCY
    nodes = " ".join(NODES.values())
    levels = " ".join(str(level) for level in levels)
    return CHAIN + f"""\
.param emf=10m
Vtone src 0 dc 0 sin(0 {{emf}} {FREQUENCY:g})
Rsource src ant 50
.options method=gear reltol=1e-4 klu
.save {nodes}
.control
set wr_singlescale
set wr_vecnames
foreach level {levels}
  let emf = sqrt(8*50*1e-3*10^($level/10))
  alterparam emf = $&emf
  reset
  tran {STEP_S:g} {stop:g} {SETTLE_S:g} {STEP_S:g}
  linearize {nodes}
  wrdata tone{{$level}}.txt {nodes}
  let points = length(time)
  echo "tone record tone{{$level}}.txt level_dbm $level points $&points"
end
.endc
"""


TONE_LINE = re.compile(r"^\s*tone record (\S+) level_dbm (\S+) points (\S+)\s*$", re.M)


def tone_records(folder, log_text, expected):
    """Phasors of every node at each expected level, from the logged records."""
    found = TONE_LINE.findall(log_text)
    if sorted(float(level) for _, level, _ in found) != sorted(expected):
        raise ModelError(f"expected tone records at {sorted(expected)} dBm, "
                         f"found {len(found)} in {folder}")
    levels = []
    for name, level, points in found:
        try:
            count = int(float(points))
            level = float(level)
        except ValueError:
            raise ModelError(f"unreadable tone record line for {name}") from None
        try:
            columns = twotone.load_record(Path(folder) / name, count)
        except twotone.TwoToneError as error:
            raise ModelError(str(error)) from None
        phasors = {}
        for node, vector in NODES.items():
            if vector not in columns:
                raise ModelError(f"{name} holds no {vector}")
            time, values = whole_periods(columns["time"], columns[vector])
            phasors[node] = phasor(time, values)
        phasors["source"] /= 2
        levels.append((level, phasors))
    return levels


def blocks_from(levels, shares):
    blocks = []
    for name, start, end in BLOCKS:
        coefficients = fit([phasors[start] for _, phasors in levels],
                           [phasors[end] for _, phasors in levels])
        blocks.append({"name": name, **block_figures(coefficients), "added": shares[name],
                       "coefficients": coefficients})
    return blocks


# ---------------------------------------------------------------- run
def simulate(name, title, body, files):
    folder = files["SIGNOFF_DIR"] / name
    text = deck(title, body, files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"])
    try:
        return folder, spice.run(text, folder, name)
    except spice.SpiceError as error:
        raise ModelError(f"{name} run failed: {error}") from None


AC_LINE = re.compile(r"^\s*ac record (\S+) points (\S+)\s*$", re.M)


def ac_record(folder, log_text):
    """Frequency and complex node voltages of the logged wrdata record of an AC run."""
    found = AC_LINE.findall(log_text)
    if len(found) != 1:
        raise ModelError(f"the whole-chain AC run logged {len(found)} records in {folder}, not one")
    name, points = found[0]
    try:
        points = int(float(points))
    except ValueError:
        raise ModelError(f"unreadable AC record line for {name}") from None
    path = Path(folder) / name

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


def input_impedance(source, port, source_ohm=SOURCE_OHM):
    """Impedance into a port fed from source through a series source_ohm."""
    source, port = np.asarray(source, dtype=complex), np.asarray(port, dtype=complex)
    return port * source_ohm / (source - port)


def reflection_db(impedance, reference_ohm=SOURCE_OHM):
    """Reflection coefficient of an impedance against the reference, in dB."""
    impedance = np.asarray(impedance, dtype=complex)
    return 20 * np.log10(np.abs((impedance - reference_ohm) / (impedance + reference_ohm)))


def chain_figures(columns):
    """Band-centre gain, least in-band gain less it, and the largest S11, in dB."""
    for vector in ("frequency", "v(src)", "v(ant)", "v(rfout)"):
        if vector not in columns:
            raise ModelError(f"the whole-chain AC record holds no {vector}")
    frequency = columns["frequency"]
    if not (math.isclose(frequency[0], BAND_HZ[0], rel_tol=1e-6)
            and math.isclose(frequency[-1], BAND_HZ[1], rel_tol=1e-6)):
        raise ModelError(f"the whole-chain AC record spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not the band")
    centre = np.flatnonzero(np.isclose(frequency, FREQUENCY, rtol=1e-6))
    if len(centre) != 1:
        raise ModelError("the whole-chain AC record has no point at the band centre")

    # gain against the available voltage, half the source EMF
    gain = 20 * np.log10(np.abs(columns["v(rfout)"] / (columns["v(src)"] / 2)))
    s11 = reflection_db(input_impedance(columns["v(src)"], columns["v(ant)"]))
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(s11))):
        raise ModelError("the whole-chain AC record gives a gain or S11 that is not finite")
    return {"chain_gain_db": float(gain[centre[0]]),
            "droop_db": float(gain.min() - gain[centre[0]]),
            "s11_db": float(s11.max())}


def evaluate(files, workers=2):
    """Model figures at the corner that signoff set, as a dict."""
    runs = [(f"tone{index}", "model: single-tone sweep at 2.44 GHz", tone_body(levels))
            for index, levels in enumerate(LEVELS_DBM)]
    runs += [("ac", "model: whole chain, AC gain and S11, 2.40 to 2.48 GHz", AC_BODY),
             ("noise", "model: block noise at 2.44 GHz", NOISE_BODY)]

    # two ngspice processes at most, one thread each
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda run: simulate(*run, files), runs))
    (ac_folder, ac_log), noise_log = done[-2], done[-1][1]
    levels = []
    for (folder, log), expected in zip(done, LEVELS_DBM):
        levels += tone_records(folder, log, expected)

    blocks = blocks_from(sorted(levels), noise_shares(noise_log))
    result = cascade(blocks)
    count, missed = misses(result)
    chain = chain_figures(ac_record(ac_folder, ac_log))
    return {"blocks": blocks, "result": result, "missed": missed, "chain": chain,
            "figures": {"iip3_dbm": result["iip3_dbm"],
                        "gain_error_db": gain_error(result, chain["chain_gain_db"]),
                        "budget_misses": count,
                        "gain_db": result["gain_db"],
                        "chain_gain_db": chain["chain_gain_db"],
                        "nf_db": result["nf_db"],
                        "droop_db": chain["droop_db"],
                        "s11_db": chain["s11_db"]}}


def report(found):
    lines = [f"  {'block':22s} {'gain dB':>8s} {'added F':>8s} {'IIP3 dBm':>9s}  (added and IIP3 at the antenna)"]
    for stage in found["result"]["stages"]:
        lines.append(f"  {stage['name']:22s} {stage['gain_db']:8.3f} {stage['added']:8.4f} {stage['iip3_dbm']:9.3f}")
    for miss in found["missed"]:
        lines.append(f"  outside allocation: {miss}")
    return "\n".join(lines)


def main():
    try:
        found = evaluate(signoff_files())
        figures = found["figures"]
        if not all(math.isfinite(value) for value in figures.values()):
            raise ModelError(f"figure is not finite: {figures}")
    except (ModelError, spice.SpiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(report(found), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
