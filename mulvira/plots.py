# ---------------------------------------------------------------- mulvira/plots.py
# Datasheet curves from runs on the extracted core
import datetime
import io
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mulvira import extracted, model, noisefig, spice, twotone

BUILD = spice.ROOT / "build" / "plots"
OUT = spice.ROOT / "doc" / "plots"
YIELD = spice.ROOT / "build" / "yield" / "samples.npz"
GENERATOR = "mulvira/plots.py"

YIELD_CORNERS = ("ss_cold", "ss_hot", "ff_cold")
TWO_TONE_CORNER = "tt"

BAND_HZ = (2.40e9, 2.48e9)
CENTRE_HZ = 2.44e9

# sweeps on 5 MHz grids that hold both band edges and the centre
AC_SWEEP = "lin 181 2.0e9 2.9e9"
NOISE_SWEEP = "lin 61 2.3e9 2.6e9"
MU_SWEEP = "dec 100 0.1e9 10e9"

# one tone level a deck, two decks side by side; the intercept lines pass
# through the level at which the sign-off row's stepping settles
TONE_LEVELS_DBM = (-20, -25, -30, -35) + twotone.LEVELS_DBM

FIGURE_INCHES = (6, 4)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
DASHES = {"ss_hot": "--", "ff_cold": "-."}

RECORD_LINE = re.compile(r"^\s*plots record (\S+) points (\S+)\s*$", re.M)


class PlotError(RuntimeError):
    pass


# ---------------------------------------------------------------- limits
def limit(row, key):
    """A bound of one specification row of the locked limits file."""
    with open(spice.LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    for spec in table.get("spec", []):
        if spec["name"] == row:
            if key not in spec:
                raise PlotError(f"row {row} has no {key} bound")
            return float(spec[key])
    raise PlotError(f"no row {row} in {spice.LIMITS.name}")


def corner_names():
    return list(spice.corners())


# ---------------------------------------------------------------- records
def record_points(log_text, name):
    """Point count that the deck logged for one wrdata file."""
    counts = [points for record, points in RECORD_LINE.findall(log_text) if record == name]
    if len(counts) != 1:
        raise PlotError(f"the log holds {len(counts)} record lines for {name}, expected one")
    try:
        return int(float(counts[0]))
    except ValueError:
        raise PlotError(f"unreadable point count for {name}: {counts[0]!r}") from None


def read_record(path, points):
    """Columns of a wrdata file by vector name.

    wrdata writes a complex vector as two columns of the same name, real
    then imaginary, so such a pair is read back as one complex column.
    """
    names, lines = spice.wrdata_header(path, PlotError)
    if len(names) < 2 or names[0] not in ("frequency", "time"):
        raise PlotError(f"{path}: header must start with the scale, got {' '.join(names)!r}")
    table = spice.wrdata_table(path, names, lines, points, PlotError)

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise PlotError(f"{path}: {name} appears twice apart")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    scale = columns[names[0]]
    if np.any(np.diff(scale) <= 0):
        raise PlotError(f"{path}: {names[0]} is not increasing")
    return columns


def load(folder, name):
    """A record of a finished run in folder, checked against its log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise PlotError(f"no log at {log}; run python3 -m mulvira.plots run")
    return read_record(Path(folder) / name, record_points(log.read_text(errors="replace"), name))


# ---------------------------------------------------------------- figures
def gain_db(rfout):
    """Voltage gain from the available source voltage (half the 1 V EMF)."""
    return 20 * np.log10(np.abs(rfout) / 0.5)


def s11_db(ant):
    return 20 * np.log10(np.abs(2 * ant - 1))


def s_parameters(forward, reverse):
    """S-parameters from the node voltages of the port-1 and port-2 driven runs."""
    return {"s11": 2 * forward["v(ant)"] - 1, "s21": 2 * forward["v(probe)"],
            "s12": 2 * reverse["v(ant)"], "s22": 2 * reverse["v(probe)"] - 1}


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu of port 1."""
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def noise_figure_db(inoise, source_ohm):
    return np.array([10 * math.log10(noisefig.noise_factor(float(value), source_ohm)) for value in inoise])


def in_band(frequency, values, band=BAND_HZ):
    """Frequencies and values inside the band, edges included."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(frequency) != len(values):
        raise PlotError(f"{len(frequency)} frequencies against {len(values)} values")
    low, high = band
    tolerance = 1e-9 * high
    if frequency.min() > low + tolerance or frequency.max() < high - tolerance:
        raise PlotError(f"sweep {frequency.min():.4g} to {frequency.max():.4g} Hz does not "
                        f"cover {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low - tolerance) & (frequency <= high + tolerance)
    if inside.sum() < 2:
        raise PlotError("fewer than two sweep points in the band")
    return frequency[inside], values[inside]


def least(frequency, values):
    """Least value and its frequency."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise PlotError("NaN or infinite value in a curve")
    index = int(np.argmin(values))
    return float(values[index]), float(np.asarray(frequency)[index])


def most(frequency, values):
    value, at = least(frequency, -np.asarray(values, dtype=float))
    return -value, at


def value_at(frequency, values, target):
    """Value at a sweep point, which must lie on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise PlotError(f"{target:.6g} Hz is not a sweep point")
    return float(np.asarray(values)[index])


def line_through(level_dbm, output_db, slope, inputs_dbm):
    """Output of a line of this slope through one measured point."""
    return output_db + slope * (np.asarray(inputs_dbm, dtype=float) - level_dbm)


# ---------------------------------------------------------------- extracted netlists
def extracted_netlists(corners, folder=BUILD):
    try:
        extracted.netlists(corners, folder)
    except extracted.ExtractedError as error:
        raise PlotError(str(error)) from None


# ---------------------------------------------------------------- decks
def circuit(bench):
    """A bench deck's circuit, without its title, includes and control section."""
    text = (spice.ROOT / "bench" / f"{bench}.sp").read_text()
    body = text.split("\n", 1)[1]
    if ".control" not in body:
        raise PlotError(f"bench/{bench}.sp has no control section")
    return model.without_includes(body.split(".control", 1)[0])


def record_echo(name, scale):
    return f'let points = length({scale})\necho "plots record {name} points $&points"\n'


AC_CONTROL = f"""\
.control
set wr_singlescale
set wr_vecnames
ac {AC_SWEEP}
wrdata ac.txt v(rfout) v(ant)
{record_echo("ac.txt", "frequency")}.endc
"""

NOISE_CONTROL = f"""\
.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsource {NOISE_SWEEP}
setplot noise1
let source_ohm = @rsource[resistance]
let source_noisy = @rsource[noisy]
print source_ohm source_noisy
wrdata noise.txt onoise_spectrum inoise_spectrum
{record_echo("noise.txt", "frequency")}.endc
"""

MU_CONTROL = f"""\
.control
set wr_singlescale
set wr_vecnames
ac {MU_SWEEP}
wrdata forward.txt v(ant) v(probe)
{record_echo("forward.txt", "frequency")}alter vport1 ac = 0
alter vport2 ac = 1
ac {MU_SWEEP}
wrdata reverse.txt v(ant) v(probe)
{record_echo("reverse.txt", "frequency")}.endc
"""


def two_tone_body(tone_dbm):
    """bench/iip3.sp at one tone level."""
    text = (spice.ROOT / "bench" / "iip3.sp").read_text().split("\n", 1)[1]
    try:
        return twotone.level_deck(text, tone_dbm)
    except twotone.TwoToneError as error:
        raise PlotError(f"bench/iip3.sp: {error}") from None


def sweeps():
    """Name, bench circuit and control of each small-signal run."""
    return (("ac", circuit("ac") + AC_CONTROL),
            ("noise", circuit("noise") + NOISE_CONTROL),
            ("stability", circuit("stability") + MU_CONTROL))


def simulate(corner, name, body, folder=BUILD):
    cells = folder / corner
    text = model.deck(f"plots: {name} at {corner}, extracted core", body,
                      cells / "header.spice", cells / "cells.spice")
    try:
        spice.run(text, cells / name, "run")
    except spice.SpiceError as error:
        raise PlotError(f"{name} at {corner}: {error}") from None
    return corner, name


# ---------------------------------------------------------------- run
def git(*arguments):
    return spice.git(arguments, PlotError)


def run(corners):
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "run.json").unlink(missing_ok=True)
    changed = [line for line in git("status", "--porcelain").splitlines()
               if not line[3:].startswith(("doc/plots/", "doc/layout-core.png"))]
    stamp = {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
             "commit": git("rev-parse", "--short=10", "HEAD"),
             "changed": bool(changed), "corners": list(corners)}
    extracted_netlists(corners)

    jobs = [(corner, name, body) for corner in corners for name, body in sweeps()]
    jobs += [(TWO_TONE_CORNER, twotone.level_folder("", level).name, two_tone_body(level))
             for level in TONE_LEVELS_DBM]

    # two ngspice processes at most, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner, name in pool.map(lambda job: simulate(*job), jobs):
            print(f"plots: ran {name} at {corner}")
    (BUILD / "run.json").write_text(json.dumps(stamp, indent=1) + "\n")


# ---------------------------------------------------------------- curves
def curves(corner, folder=BUILD):
    """Every small-signal curve at one corner, from its finished runs."""
    ac = load(folder / corner / "ac", "ac.txt")
    noise_folder = folder / corner / "noise"
    noise = load(noise_folder, "noise.txt")
    noise_log = (noise_folder / "run.log").read_text(errors="replace")
    try:
        source_ohm = noisefig.positive(noise_log, noisefig.SOURCE_OHM)
        if noisefig.printed(noise_log, noisefig.SOURCE_NOISY) != 0:
            raise PlotError(f"the noise source at {corner} is not noisy=0")
        nf = noise_figure_db(noise["inoise_spectrum"], source_ohm)
    except noisefig.NoiseFigureError as error:
        raise PlotError(f"noise at {corner}: {error}") from None
    forward = load(folder / corner / "stability", "forward.txt")
    reverse = load(folder / corner / "stability", "reverse.txt")
    if not np.allclose(forward["frequency"], reverse["frequency"], rtol=1e-9):
        raise PlotError(f"forward and reverse sweeps at {corner} differ in frequency")
    return {"ac_hz": ac["frequency"], "gain_db": gain_db(ac["v(rfout)"]), "s11_db": s11_db(ac["v(ant)"]),
            "noise_hz": noise["frequency"], "nf_db": nf,
            "mu_hz": forward["frequency"], "mu": mu_factor(**s_parameters(forward, reverse))}


def figures_of(curve):
    gain, _ = least(*in_band(curve["ac_hz"], curve["gain_db"]))
    s11, _ = most(*in_band(curve["ac_hz"], curve["s11_db"]))
    mu, mu_hz = least(curve["mu_hz"], curve["mu"])
    return {"gain_min_db": gain, "s11_max_db": s11,
            "nf_db": value_at(curve["noise_hz"], curve["nf_db"], CENTRE_HZ),
            "mu_min": mu, "mu_min_hz": mu_hz}


def agree_with_signoff(corner, figures, folder=BUILD):
    """The plotted curves must read the sign-off ac bench's own figures."""
    path = folder / corner / "signoff.json"
    if not path.is_file():
        raise PlotError(f"no sign-off figures at {path}")
    signed = json.loads(path.read_text())
    for name in ("gain_min_db", "s11_max_db"):
        if name not in signed:
            raise PlotError(f"signoff printed no {name} at {corner}")
        if abs(signed[name] - figures[name]) > 0.01:
            raise PlotError(f"{name} at {corner} reads {figures[name]:.3f} dB on the plot "
                            f"against {signed[name]:.3f} dB from signoff")


def two_tone(folder=BUILD / TWO_TONE_CORNER):
    """Tone level, output fundamental and IM3 in dB(V) of each two-tone run."""
    points = []
    for level in TONE_LEVELS_DBM:
        run_folder = twotone.level_folder(folder, level)
        if not (run_folder / "run.log").is_file():
            raise PlotError(f"no log at {run_folder / 'run.log'}; run python3 -m mulvira.plots run")
        try:
            points.append((float(level), *twotone.read_level(run_folder, level)))
        except twotone.TwoToneError as error:
            raise PlotError(f"two-tone: {error}") from None
    return sorted(points)


def settled_level(points):
    """The level at which the iip3 bench's stepping settles on these points."""
    found = {level: (fundamental, im3) for level, fundamental, im3 in points}

    def measure(level):
        if level not in found:
            raise PlotError(f"no two-tone run at {level:g} dBm")
        return found[level]
    try:
        return twotone.step_levels(measure, workers=1)["figures"]["level_dbm"]
    except twotone.TwoToneError as error:
        raise PlotError(f"two-tone: {error}") from None


# ---------------------------------------------------------------- drawing
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    """PNG of a figure on a 256-colour palette, which keeps each file small."""
    from PIL import Image, PngImagePlugin

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot().close(figure)
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"generated by {GENERATOR}")
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True, pnginfo=info)
    return path


def style(corner):
    return {"color": COLOURS.get(corner), "linestyle": DASHES.get(corner, "-")}


def corner_set(corners):
    return ", ".join(corners)


def draw_gain_s11(data, path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES)
    for corner, curve in data.items():
        upper.plot(curve["ac_hz"] / 1e9, curve["gain_db"], label=corner, **style(corner))
        lower.plot(curve["ac_hz"] / 1e9, curve["s11_db"], label=corner, **style(corner))
    for axes in (upper, lower):
        axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9")
        axes.grid(True, linewidth=0.3)
    upper.axhline(limit("gain", "min"), color="k", linestyle="--", linewidth=1)
    lower.axhline(limit("s11", "max"), color="k", linestyle="--", linewidth=1)
    upper.set_ylabel("Gain (dB)")
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("Frequency (GHz)")
    lower.set_xlim(2.0, 2.9)
    lower.legend(fontsize=7, ncol=2, loc="lower left")
    upper.set_title(f"Gain and S11, {corner_set(data)}, extracted core", fontsize=10)
    figure.tight_layout()
    return save(figure, path)


def draw_noise(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for corner, curve in data.items():
        axes.plot(curve["noise_hz"] / 1e9, curve["nf_db"], label=corner, **style(corner))
    axes.axhline(limit("nf", "max"), color="k", linestyle="--", linewidth=1)
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9")
    axes.set_xlim(2.3, 2.6)
    axes.set_ylim(0, None)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=4, loc="lower center")
    axes.set_title(f"Noise figure, {corner_set(data)}, extracted core", fontsize=10)
    figure.tight_layout()
    return save(figure, path)


def draw_mu(data, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for corner, curve in data.items():
        axes.plot(curve["mu_hz"] / 1e9, curve["mu"], label=corner, **style(corner))
    axes.axhline(limit("stability", "min"), color="k", linestyle="--", linewidth=1)
    axes.set_xscale("log")
    axes.set_xlim(0.1, 10)
    axes.set_ylim(0.9, None)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("mu")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=4)
    axes.set_title(f"Stability factor mu, {corner_set(data)}, extracted core", fontsize=10)
    figure.tight_layout()
    return save(figure, path)


def draw_two_tone(points, path):
    plt = pyplot()
    anchor = settled_level(points)
    levels = [point[0] for point in points]
    if anchor not in levels:
        raise PlotError(f"no two-tone run at {anchor} dBm")
    _, fundamental, im3 = points[levels.index(anchor)]
    iip3 = twotone.intercept_dbm(anchor, fundamental, im3)

    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    span = np.array([min(levels) - 5, iip3 + 5])
    axes.plot(span, line_through(anchor, fundamental, 1, span), color="tab:blue", linewidth=1, linestyle="--",
              label=f"slope 1 through {anchor} dBm")
    axes.plot(span, line_through(anchor, im3, 3, span), color="tab:red", linewidth=1, linestyle="--",
              label=f"slope 3 through {anchor} dBm")
    axes.plot(levels, [point[1] for point in points], "o", color="tab:blue", label="fundamental")
    axes.plot(levels, [point[2] for point in points], "s", color="tab:red", label="IM3")
    axes.axvline(iip3, color="0.5", linestyle=":", linewidth=1)
    axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, float(line_through(anchor, fundamental, 1, iip3))),
                  textcoords="offset points", xytext=(-80, 8), fontsize=8)
    axes.set_xlabel("Input power a tone (dBm)")
    axes.set_ylabel("Output a tone at rfout (dBV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"Two tones at 2.440 and 2.445 GHz, {TWO_TONE_CORNER}, extracted core", fontsize=10)
    figure.tight_layout()
    return save(figure, path), iip3


def yield_samples(path=YIELD):
    """Gain, NF and S11 samples at each yield corner from the make yield file."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}; run make yield first")
    try:
        archive = np.load(path)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path} is not a readable npz: {error}") from None
    samples = {}
    with archive:
        for corner in YIELD_CORNERS:
            samples[corner] = {}
            for figure in ("gain_db", "nf_db", "s11_db"):
                key = f"{corner}_{figure}"
                if key not in archive.files:
                    raise PlotError(f"{path} holds no {key}")
                values = np.asarray(archive[key], dtype=float).ravel()
                if len(values) == 0 or not np.all(np.isfinite(values)):
                    raise PlotError(f"{path}: {key} is empty or not finite")
                samples[corner][figure] = values
    return samples


def draw_yield(samples, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 3, figsize=FIGURE_INCHES)
    rows = (("gain_db", "Gain (dB)", limit("gain", "min")),
            ("nf_db", "NF at 2.44 GHz (dB)", limit("nf", "max")),
            ("s11_db", "S11 (dB)", limit("s11", "max")))
    for axes, (figure_name, label, bound) in zip(panels, rows):
        for corner, values in samples.items():
            axes.hist(values[figure_name], bins=40, histtype="step", label=corner, **style(corner))
        axes.axvline(bound, color="k", linestyle="--", linewidth=1)
        axes.set_xlabel(label, fontsize=8)
        axes.tick_params(labelsize=7)
    panels[0].set_ylabel("Samples")
    panels[0].legend(fontsize=7)
    counts = sorted({len(values["gain_db"]) for values in samples.values()})
    each = " or ".join(f"{count:,}" for count in counts)
    figure.suptitle(f"Model draws from the fitted mismatch spread, {each} a corner", fontsize=10)
    figure.tight_layout()
    return save(figure, path)


# ---------------------------------------------------------------- figures table
def table_row(label, unit, values, form):
    cells = " | ".join(f"{form.format(value)} {unit}".strip() for value in values)
    return f"| {label} | {cells} |"


def figures_table(figures, points, stamp):
    corners = list(figures)
    head = "| Figure | " + " | ".join(corners) + " |"
    rule = "|---" * (len(corners) + 1) + "|"
    gain, s11, nf = limit("gain", "min"), limit("s11", "max"), limit("nf", "max")
    rows = [
        table_row(f"Least gain, 2.40 to 2.48 GHz (at least {gain:g} dB)", "dB",
                  [figures[corner]["gain_min_db"] for corner in corners], "{:.2f}"),
        table_row(f"Worst S11, 2.40 to 2.48 GHz (at most {s11:g} dB)", "dB",
                  [figures[corner]["s11_max_db"] for corner in corners], "{:.2f}"),
        table_row(f"Noise figure, 2.44 GHz (at most {nf:g} dB)", "dB",
                  [figures[corner]["nf_db"] for corner in corners], "{:.2f}"),
        table_row("Least mu, 0.1 to 10 GHz (above 1)", "",
                  [figures[corner]["mu_min"] for corner in corners], "{:.4f}"),
        table_row("Frequency of least mu", "GHz",
                  [figures[corner]["mu_min_hz"] / 1e9 for corner in corners], "{:.3f}"),
    ]
    tones = [f"| {level:g} dBm | {fundamental:.2f} dBV | {im3:.2f} dBV | "
             f"{twotone.intercept_dbm(level, fundamental, im3):.2f} dBm |"
             for level, fundamental, im3 in points]
    anchor = settled_level(points)
    iip3 = twotone.intercept_dbm(*[point for point in points if point[0] == anchor][0])
    changed = ", with uncommitted changes to the sources" if stamp["changed"] else ""

    text = f"""\
<!-- generated by {GENERATOR} (make plots); edits are overwritten -->
# Plot figures

The runs behind the curves in this folder started on {stamp['date']} from commit {stamp['commit']}{changed}.
Every run used the extracted core (trsw, lna1 and bias from their layouts with capacitance), with divider, lna2, the decoder and the bench fixture from their schematics.

## 1 Small-signal figures

The figures below are read from the plotted curves at each corner.

{head}
{rule}
{chr(10).join(rows)}

## 2 Two-tone

The two-tone runs at {TWO_TONE_CORNER} give the output levels below, with the tones at 2.440 and 2.445 GHz.
The intercept lines of the plot pass through the {anchor:g} dBm run, the lower level of the first pair from -40 dBm down whose IM3 slope lies within {twotone.SLOPE:g} +/- {twotone.SLOPE_TOLERANCE:g}, which gives an IIP3 of {iip3:.2f} dBm.

| Input a tone | Fundamental at rfout | IM3 at rfout | IIP3 |
|---|---|---|---|
{chr(10).join(tones)}

## 3 Figures

The pictures are listed below.

| File | Content |
|---|---|
| `gain_s11.png` | gain and S11 from 2.0 to 2.9 GHz |
| `noise_figure.png` | noise figure from 2.3 to 2.6 GHz |
| `stability.png` | mu from 0.1 to 10 GHz |
| `twotone.png` | fundamental and IM3 against input level at {TWO_TONE_CORNER} |
| `yield.png` | model samples of gain, NF and S11 from `make yield`, drawn from the spread of a mismatch run on the extracted core |
| `../layout-core.png` | drawn core from `make plot` |
"""
    return text


# ---------------------------------------------------------------- draw
def draw(out=OUT, folder=BUILD, yield_path=YIELD):
    """Every picture and the figures table; the yield picture last, so its absence stops nothing else."""
    stamp_path = folder / "run.json"
    if not stamp_path.is_file():
        raise PlotError(f"no {stamp_path}; run python3 -m mulvira.plots run")
    stamp = json.loads(stamp_path.read_text())

    data = {corner: curves(corner, folder) for corner in stamp["corners"]}
    figures = {corner: figures_of(curve) for corner, curve in data.items()}
    for corner, found in figures.items():
        agree_with_signoff(corner, found, folder)
    points = two_tone(folder / TWO_TONE_CORNER)

    for path in (draw_gain_s11(data, out / "gain_s11.png"), draw_noise(data, out / "noise_figure.png"),
                 draw_mu(data, out / "stability.png"), draw_two_tone(points, out / "twotone.png")[0]):
        print(f"plots: wrote {path.relative_to(spice.ROOT) if path.is_relative_to(spice.ROOT) else path}")
    (out / "figures.md").write_text(figures_table(figures, points, stamp))
    print(f"plots: wrote {out / 'figures.md'}")

    path = draw_yield(yield_samples(yield_path), out / "yield.png")
    print(f"plots: wrote {path}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["run"], ["draw"]):
        print("usage: python3 -m mulvira.plots [run | draw]", file=sys.stderr)
        return 2
    try:
        if arguments != ["draw"]:
            run(corner_names())
        if arguments != ["run"]:
            draw()
    except (PlotError, spice.SpiceError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
