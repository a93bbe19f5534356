# ---------------------------------------------------------------- mulvira/montecarlo.py
# Mismatch yield of the model rows
import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
from scipy import stats

from mulvira import budget, model, spice

CORNERS          = ("ss_cold", "ss_hot", "ff_cold")
MISMATCH_SAMPLES = 40           # a corner, signoff's seeds 1 to 40
DRAWS            = 100_000      # model draws a corner
DRAW_SEED        = 2440         # first corner, one more for each next corner
CONFIDENCE       = 0.95
PARALLEL_RUNS    = 1            # each model run holds three ngspice processes

CONFIG = "signoff/mulvira.toml"
BENCH  = "model"
BUILD  = spice.ROOT / "build" / "yield"
RECORD = spice.ROOT / "runs" / "yield.md"
CORE   = ("trsw", "lna1", "bias")

# row of the limits file and the cascade figure that it is judged on
ROWS = {"gain": "gain_min_db", "s11": "s11_db", "nf": "nf_db", "iip3": "iip3_dbm"}

# A vector holds the gain, the added noise factor and the IIP3 at the
# antenna of each block, then the band droop and the largest S11.
BLOCK_KEYS = ("gain_db", "added", "iip3_dbm")
CHAIN_KEYS = ("droop_db", "s11_db")
PARAMETERS = tuple((stage, key) for stage in budget.STAGES for key in BLOCK_KEYS) \
    + tuple(("chain", key) for key in CHAIN_KEYS)

# figures of model.json that the record shows, model and whole chain
SAMPLE_FIGURES = ("gain_db", "gain_min_db", "s11_db", "nf_db", "iip3_dbm",
                  "chain_gain_db", "chain_gain_min_db", "chain_s11_db")

# A sample's own cascade must give its recorded figures, so a record whose
# parameters and figures disagree is caught as garbled.
SELF_TOLERANCE = 1e-6


class YieldError(RuntimeError):
    pass


# ---------------------------------------------------------------- limits
def row_limits(path=spice.LIMITS):
    """Figure, least and greatest value of each counted row."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    limits = {}
    for name, figure in ROWS.items():
        if name not in rows:
            raise YieldError(f"{path} holds no row {name}")
        row = rows[name]
        if (row.get("min") is None) == (row.get("max") is None):
            raise YieldError(f"row {name} of {path} needs exactly one of min and max")
        limits[name] = {"figure": figure, "min": row.get("min"), "max": row.get("max"),
                        "unit": row.get("unit", ""), "about": row.get("about", name)}
    return limits


def limit_text(limit):
    if limit["min"] is not None:
        return f"at least {limit['min']:g} {limit['unit']}"
    return f"at most {limit['max']:g} {limit['unit']}"


# ---------------------------------------------------------------- counter
def passes(values, limit):
    """True where a value meets its row; NaN never does."""
    values = np.asarray(values, dtype=float)
    met = np.isfinite(values)
    if limit["min"] is not None:
        met &= values >= limit["min"]
    if limit["max"] is not None:
        met &= values <= limit["max"]
    return met


def count(sets, limits):
    """Pass counts and yields of each row and of all rows over every sample set.

    Each set maps a figure name to one value per sample. Sets may differ in
    size, and every sample of every set counts once, so their order does not
    matter.
    """
    sets = list(sets)
    if not sets:
        raise YieldError("no sample set to count")
    total = 0
    passed = {name: 0 for name in limits}
    passed["all"] = 0
    for index, samples in enumerate(sets):
        sizes = set()
        met_all = None
        for name, limit in limits.items():
            if limit["figure"] not in samples:
                raise YieldError(f"sample set {index} holds no {limit['figure']}")
            met = passes(samples[limit["figure"]], limit)
            sizes.add(len(met))
            passed[name] += int(met.sum())
            met_all = met if met_all is None else met_all & met
        if len(sizes) != 1:
            raise YieldError(f"sample set {index} has figures of unequal length {sorted(sizes)}")
        total += sizes.pop()
        passed["all"] += int(met_all.sum())
    if total == 0:
        raise YieldError("the sample sets hold no sample")
    return {"samples": total, "passed": passed,
            "failed": {name: total - value for name, value in passed.items()},
            "yield": {name: value / total for name, value in passed.items()}}


# ---------------------------------------------------------------- statistics
def failure_bound(failed, samples, confidence=CONFIDENCE):
    """Upper bound on the failure rate from failed of samples, one-sided Clopper-Pearson."""
    if samples < 1 or not 0 <= failed <= samples:
        raise YieldError(f"no failure bound for {failed} failed of {samples}")
    if failed == samples:
        return 1.0
    return float(stats.beta.ppf(confidence, failed + 1, samples - failed))


def margin_sigma(values, limit):
    """Mean, standard deviation and the margin to the limit in standard deviations."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise YieldError(f"{limit['figure']} needs two or more finite samples for a margin")
    mean, deviation = float(values.mean()), float(values.std(ddof=1))
    if deviation == 0:
        raise YieldError(f"every sample gives the same {limit['figure']}, so mismatch did not act")
    distance = mean - limit["min"] if limit["min"] is not None else limit["max"] - mean
    return mean, deviation, distance / deviation


# ---------------------------------------------------------------- model cascade
def cascade_figures(vectors):
    """Cascade figures of each parameter vector, with the model's equations.

    The least in-band gain is the band-centre cascade gain plus the droop.
    """
    vectors = np.atleast_2d(np.asarray(vectors, dtype=float))
    if vectors.shape[1] != len(PARAMETERS):
        raise YieldError(f"parameter vectors hold {vectors.shape[1]} values, not {len(PARAMETERS)}")
    index = {parameter: position for position, parameter in enumerate(PARAMETERS)}
    figures = {name: np.empty(len(vectors)) for name in ("gain_db", "gain_min_db", "nf_db", "iip3_dbm")}
    figures["s11_db"] = vectors[:, index[("chain", "s11_db")]].copy()
    for row, vector in enumerate(vectors):
        blocks = [{"name": stage, **{key: vector[index[(stage, key)]] for key in BLOCK_KEYS}}
                  for stage in budget.STAGES]
        added = sum(block["added"] for block in blocks)
        if 1 + added <= 0:
            raise YieldError(f"vector {row} has a noise factor of {1 + added:.4g}")
        result = model.cascade(blocks)
        figures["gain_db"][row] = result["gain_db"]
        figures["gain_min_db"][row] = result["gain_db"] + vector[index[("chain", "droop_db")]]
        figures["nf_db"][row] = result["nf_db"]
        figures["iip3_dbm"][row] = result["iip3_dbm"]
    return figures


# ---------------------------------------------------------------- spread
def fit_spread(vectors):
    """Mean vector and covariance of the parameter vectors of one corner."""
    vectors = np.asarray(vectors, dtype=float)
    if vectors.ndim != 2 or vectors.shape[1] != len(PARAMETERS):
        raise YieldError(f"expected sample rows of {len(PARAMETERS)} parameters, got shape {vectors.shape}")
    if len(vectors) <= len(PARAMETERS):
        raise YieldError(f"{len(vectors)} samples cannot fit the covariance of {len(PARAMETERS)} parameters")
    if not np.all(np.isfinite(vectors)):
        raise YieldError("a sample's block parameter is not finite")
    return vectors.mean(axis=0), np.cov(vectors, rowvar=False)


def draw(mean, covariance, count, seed):
    """count parameter vectors from the fitted normal spread, fixed seed."""
    generator = np.random.default_rng(seed)
    return generator.multivariate_normal(mean, covariance, size=count)


# ---------------------------------------------------------------- samples
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.M | re.I)
MISMATCH_LIB = re.compile(r"^\.lib\s+\S+\s+mos_\w+_mismatch\s*$", re.M | re.I)
CELL_LINE = re.compile(r"^\*\s+(\w+)(, extracted by \w+)?\s*$", re.M)
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise YieldError(f"{where} is {value!r}, not a finite number")
    return float(value)


def sample_record(folder, seed):
    """Parameter vector, figures and cells of one sample's model.json."""
    folder = Path(folder)
    header = folder / "header.spice"
    if not header.is_file():
        raise YieldError(f"sample {folder} has no header.spice")
    text = header.read_text(errors="replace")
    seeds = SEED_LINE.findall(text)
    if seeds != [str(seed)]:
        raise YieldError(f"{header} sets seed {seeds or 'none'}, not {seed}")
    if not MISMATCH_LIB.search(text):
        raise YieldError(f"{header} loads no mos_*_mismatch library section")
    cells = folder / "cells.spice"
    found_cells = CELL_LINE.findall(cells.read_text(errors="replace")) if cells.is_file() else []
    if not found_cells:
        raise YieldError(f"sample {folder} has no cells.spice naming its cells")

    path = folder / "model.json"
    if not path.is_file():
        raise YieldError(f"sample {folder} has no model.json, so its model run failed or never ran")
    try:
        found = json.loads(path.read_text())
        blocks = found["blocks"]
        names = [block["name"] for block in blocks]
        if names != list(budget.STAGES):
            raise YieldError(f"{path} holds blocks {names}, not {list(budget.STAGES)}")
        values = []
        for owner, key in PARAMETERS:
            if owner == "chain":
                value = found["droop_db"] if key == "droop_db" else found["figures"][key]
            else:
                value = blocks[budget.STAGES.index(owner)][key]
            values.append(number(value, f"{owner} {key} in {path}"))
        figures = {name: number(found["figures"][name], f"{name} in {path}") for name in SAMPLE_FIGURES}
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise YieldError(f"{path} is garbled: {type(error).__name__} {error}") from None

    vector = np.array(values)
    own = cascade_figures(vector)
    for name in ("gain_db", "gain_min_db", "nf_db", "iip3_dbm", "s11_db"):
        if abs(own[name][0] - figures[name]) > SELF_TOLERANCE:
            raise YieldError(f"{path}: its parameters cascade to {name} {own[name][0]:.6f}, "
                             f"but it records {figures[name]:.6f}")
    return {"seed": seed, "vector": vector, "figures": figures,
            "cells": tuple((name, bool(extracted)) for name, extracted in found_cells)}


def corner_samples(run_folder, corner, samples=MISMATCH_SAMPLES):
    """Every sample of one corner, seeds 1 to samples and no other."""
    bench = Path(run_folder) / "spec" / BENCH
    if not bench.is_dir():
        raise YieldError(f"mismatch run output has no {bench}")
    seeds = sorted(int(match[2]) for match in (SAMPLE_FOLDER.match(path.name) for path in bench.iterdir())
                   if match and match[1] == corner)
    if seeds != list(range(1, samples + 1)):
        missing = sorted(set(range(1, samples + 1)) - set(seeds))
        extra = sorted(set(seeds) - set(range(1, samples + 1)))
        raise YieldError(f"{corner} has {len(seeds)} samples in {bench}, not {samples}"
                         + (f"; missing seeds {missing}" if missing else "")
                         + (f"; unexpected seeds {extra}" if extra else ""))
    found = [sample_record(bench / f"{corner}_sample_{seed}", seed) for seed in seeds]
    if len({sample["cells"] for sample in found}) != 1:
        raise YieldError(f"the samples of {corner} were simulated on different netlists")
    return found


# ---------------------------------------------------------------- mismatch run
def mismatch_command(samples, folder):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS),
            "--samples", str(samples), "-j", str(PARALLEL_RUNS), "--out", str(folder)]


def shell(command):
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def stamp():
    commit = shell(["git", "rev-parse", "--short=7", "HEAD"]) or "unknown"
    changed = bool(shell(["git", "status", "--porcelain", "--untracked-files=no", "--",
                          "mulvira", "bench", "blocks", "signoff", "layout", "rtl", "Makefile"]))
    date = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    return {"commit": commit, "changed": changed, "date": date}


def run_mismatch(samples, folder):
    """Run the model bench's samples through signoff and keep its log and timing."""
    command = mismatch_command(samples, folder.relative_to(spice.ROOT)
                               if folder.is_relative_to(spice.ROOT) else folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{folder}.json").unlink(missing_ok=True)
    start = time.monotonic()
    begun = stamp()
    try:
        done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise YieldError("signoff is not installed") from error
    log = Path(f"{folder}.log")
    log.write_text(done.stdout + done.stderr)

    # A row that misses still leaves every sample, so exit status 1 is
    # recorded and judged by the samples; anything else is a broken run.
    if done.returncode not in (0, 1):
        raise YieldError(f"{' '.join(command)} stopped with status {done.returncode}, see {log}")
    said = [line for line in done.stdout.splitlines() if line.startswith((f"{BENCH} ", "row "))]
    run = {**begun, "command": command, "status": done.returncode,
           "minutes": (time.monotonic() - start) / 60, "summary": said}
    Path(f"{folder}.json").write_text(json.dumps(run, indent=1) + "\n")
    return run


RUN_KEYS = ("commit", "changed", "date", "command", "status", "minutes", "summary")


def saved_run(folder):
    path = Path(f"{folder}.json")
    if not path.is_file():
        raise YieldError(f"no {path}; run without --skip-mismatch first")
    try:
        run = json.loads(path.read_text())
    except ValueError as error:
        raise YieldError(f"{path} is garbled: {error}") from None
    missing = [key for key in RUN_KEYS if not isinstance(run, dict) or key not in run]
    if missing:
        raise YieldError(f"{path} holds no {', '.join(missing)}")
    return run


# ---------------------------------------------------------------- estimate
def estimate(folder, samples, draws, run):
    limits = row_limits()
    corners = {}
    for index, corner in enumerate(CORNERS):
        found = corner_samples(folder, corner, samples)
        vectors = np.array([sample["vector"] for sample in found])
        simulated = {name: np.array([sample["figures"][name] for sample in found])
                     for name in SAMPLE_FIGURES}
        mean, covariance = fit_spread(vectors)
        drawn = cascade_figures(draw(mean, covariance, draws, DRAW_SEED + index))
        corners[corner] = {"samples": found, "vectors": vectors, "simulated": simulated,
                           "mean": mean, "covariance": covariance, "drawn": drawn,
                           "seed": DRAW_SEED + index,
                           "counted": count([simulated], limits), "modelled": count([drawn], limits)}

        # the margin fails on its own when mismatch did not act
        for limit in limits.values():
            margin_sigma(simulated[limit["figure"]], limit)
    cells = {corner["samples"][0]["cells"] for corner in corners.values()}
    if len(cells) != 1:
        raise YieldError("the corners were simulated on different netlists")
    return {"limits": limits, "corners": corners, "cells": cells.pop(), "draws": draws,
            "mismatch_samples": samples, "run": run}


# ---------------------------------------------------------------- record
def percent(value):
    return f"{100 * value:.1f} %"


def netlist_text(cells):
    extracted = [name for name, drawn in cells if drawn]
    plain = [name for name, drawn in cells if not drawn]
    core = "the core" if set(CORE) <= set(extracted) else "a core that was not fully extracted"
    return (f"{core} ({', '.join(extracted) or 'none'}, extracted by signoff) with "
            f"{', '.join(plain) or 'nothing'} and the testbench fixtures as schematics")


def record_text(found, total_minutes):
    limits, corners, run = found["limits"], found["corners"], found["run"]
    samples = found["mismatch_samples"]
    changed = ", with uncommitted changes to the sources" if run["changed"] else ""
    lines = [
        f"<!-- generated by mulvira/montecarlo.py (make yield) from commit {run['commit']} on "
        f"{run['date']}; edits are overwritten -->",
        "# Mismatch yield of the model rows",
        "",
        "## 1 Run",
        "",
        f"These figures were made by `make yield` from commit {run['commit']}{changed}, started on "
        f"{run['date']}. It ran `{' '.join(run['command'])}`, which took {run['minutes']:.0f} min of "
        f"wall time and exited with status {run['status']}, and the script took "
        f"{total_minutes:.0f} min in all. The `model` bench ran once for each of {samples} fixed-seed mismatch "
        f"samples (signoff's seeds 1 to {samples}) at {', '.join(f'`{c}`' for c in CORNERS)}. Each run "
        "simulated the model's three block testbenches and the whole chain in AC on "
        f"{netlist_text(found['cells'])}. Every figure below is a model figure from those block "
        "testbenches, except the whole-chain figures of section 4.",
        "",
    ]
    if run["status"]:
        lines += ["Signoff also ran the bench once at the nominal point of each corner and judged its "
                  "rows there. Its summary, which explains the exit status, reads as follows.", ""]
        lines += [f"- `{line}`" for line in run["summary"]] + [""]

    lines += [
        "## 2 Simulated samples",
        "",
        f"The rows below are the specification's, and each is judged on the model's cascade figure of "
        f"every simulated sample. The margin is the distance of the mean from the limit in standard "
        f"deviations of the {samples} samples. The bound is the highest failure rate that the simulated "
        f"samples alone allow at {100 * CONFIDENCE:g} % confidence (one-sided Clopper-Pearson). With "
        f"every sample passing it is 1 - {1 - CONFIDENCE:g}^(1/{samples}), which is "
        f"{percent(failure_bound(0, samples))}, "
        "however large the margin. The last column counts the model draws of section 3 that miss the "
        "row.",
        "",
        "| Row | Figure | Limit | Corner | Mean | Std dev | Margin (sigma) | Passed | Failure bound | Draws failing |",
        "|-----|--------|-------|--------|-----:|--------:|---------------:|-------:|--------------:|--------------:|",
    ]
    for name, limit in limits.items():
        for corner in CORNERS:
            data = corners[corner]
            mean, deviation, margin = margin_sigma(data["simulated"][limit["figure"]], limit)
            counted, modelled = data["counted"], data["modelled"]
            lines.append(
                f"| {limit['about']} | `{limit['figure']}` | {limit_text(limit)} | {corner} | "
                f"{mean:.3f} | {deviation:.3f} | {margin:.1f} | "
                f"{counted['passed'][name]} of {counted['samples']} | "
                f"{percent(failure_bound(counted['failed'][name], counted['samples']))} | "
                f"{modelled['failed'][name]:,} of {modelled['samples']:,} |")
    lines += ["", "Every row together gives the counts below.", "",
              "| Corner | Passed every row | Failure bound | Draws failing any row |",
              "|--------|-----------------:|--------------:|----------------------:|"]
    for corner in CORNERS:
        counted, modelled = corners[corner]["counted"], corners[corner]["modelled"]
        lines.append(f"| {corner} | {counted['passed']['all']} of {counted['samples']} | "
                     f"{percent(failure_bound(counted['failed']['all'], counted['samples']))} | "
                     f"{modelled['failed']['all']:,} of {modelled['samples']:,} |")

    lines += [
        "",
        "## 3 Model draws",
        "",
        f"The mean vector and covariance of {len(PARAMETERS)} block parameters were fitted to the "
        f"{samples} samples of each corner, so their correlations are kept, including the one through "
        "the bias that both stages share. The parameters are the voltage gain, the added noise factor "
        "and the IIP3 of each block, the last two referred to the antenna, with the droop (least "
        "in-band gain less band-centre gain) and the largest in-band S11 of the cascaded two-ports. "
        f"{found['draws']:,} vectors were drawn at each corner from that normal fit with numpy's "
        "`default_rng` (seed "
        + ", ".join(f"{corners[corner]['seed']} at `{corner}`" for corner in CORNERS) + "). "
        "Each drawn vector was cascaded with the model's equations. Gains add in dB, the least in-band "
        "gain is that sum plus the droop, the noise figure is 10 log10(1 + sum of added factors), and "
        "IIP3 adds reciprocal intercepts in mW.",
        "",
        f"The draws extend a normal fit of {samples} samples and add no information beyond it. A count "
        "of no failing draws says only that the fitted normal puts the limit far in its tail. It does "
        "not show a failure rate below one in the number of draws, because the tails of the real spread "
        f"beyond what {samples} samples show are unknown. The bound of section 2 is what the simulations "
        "support.",
        "",
        "The fitted parameters of each corner are given below as mean and standard deviation.",
        "",
        "| Block | Parameter | " + " | ".join(CORNERS) + " |",
        "|-------|-----------|" + "|".join("------:" for _ in CORNERS) + "|",
    ]
    for position, (owner, key) in enumerate(PARAMETERS):
        cells = []
        for corner in CORNERS:
            data = corners[corner]
            deviation = math.sqrt(data["covariance"][position, position])
            cells.append(f"{data['mean'][position]:.4f} +/- {deviation:.4f}")
        lines.append(f"| {owner} | `{key}` | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## 4 Whole chain beside the model",
        "",
        "Each model run also simulated the whole chain in AC with the same seed. Its least in-band gain "
        "and largest in-band S11 are given below for information beside the model's, over the "
        f"{samples} samples of each corner. The kit draws mismatch device by device in the order of "
        "each deck, so the whole chain and the block testbenches of one seed hold different draws of "
        "the same devices. Their spreads compare, but a single sample's difference does not.",
        "",
        "| Corner | Figure | Model mean | Model std dev | Chain mean | Chain std dev | Model less chain, means |",
        "|--------|--------|-----------:|--------------:|-----------:|--------------:|------------------------:|",
    ]
    for corner in CORNERS:
        simulated = corners[corner]["simulated"]
        for label, mine, chain in (("least in-band gain (dB)", "gain_min_db", "chain_gain_min_db"),
                                   ("largest S11 (dB)", "s11_db", "chain_s11_db")):
            lines.append(f"| {corner} | {label} | {simulated[mine].mean():.3f} | "
                         f"{simulated[mine].std(ddof=1):.3f} | {simulated[chain].mean():.3f} | "
                         f"{simulated[chain].std(ddof=1):.3f} | "
                         f"{simulated[mine].mean() - simulated[chain].mean():+.3f} |")

    lines += [
        "",
        "## 5 Limits of the statement",
        "",
        "The gain, S11 and noise-figure rows bind on transistors, and signoff judges them on the `ac` "
        "and `noise` benches. The figures here are the model's, so they show how mismatch moves the "
        "blocks and how much room the rows keep, not a transistor yield. The locked mismatch row reads "
        "the `ac` bench at `ss_cold`.",
        "",
        "The bound treats the samples of a corner as independent draws of the kit's mismatch models at "
        f"that corner's process, supply and temperature. Only {', '.join(f'`{c}`' for c in CORNERS)} "
        "were sampled. The coils are lumped elements with no mismatch. The drawn arrays and the "
        "simulated figures are kept in `build/yield/samples.npz`.",
        "",
    ]
    return "\n".join(lines)


def write_samples(path, corners):
    arrays = {}
    for corner, data in corners.items():
        for figure in ("gain_min_db", "nf_db", "s11_db", "iip3_dbm"):
            key = "gain_db" if figure == "gain_min_db" else figure
            arrays[f"{corner}_{key}"] = np.asarray(data["drawn"][figure])
            arrays[f"{corner}_mismatch_{key}"] = np.asarray(data["simulated"][figure])
        arrays[f"{corner}_parameters"] = data["vectors"]
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **arrays)


# ---------------------------------------------------------------- run
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mulvira.montecarlo")
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES, help="mismatch samples a corner")
    parser.add_argument("--draws", type=int, default=DRAWS, help="model draws a corner")
    parser.add_argument("--skip-mismatch", action="store_true",
                        help="read the last run in build/yield/mismatch instead of running it")
    parser.add_argument("--record", type=Path, default=RECORD)
    options = parser.parse_args(arguments)
    start = time.monotonic()
    folder = BUILD / "mismatch"
    try:
        if options.skip_mismatch:
            run = saved_run(folder)
        else:
            run = run_mismatch(options.samples, folder)
        found = estimate(folder, options.samples, options.draws, run)
        total = run["minutes"] + (time.monotonic() - start) / 60 if options.skip_mismatch \
            else (time.monotonic() - start) / 60
        text = record_text(found, total)
    except (YieldError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    write_samples(BUILD / "samples.npz", found["corners"])
    options.record.parent.mkdir(parents=True, exist_ok=True)
    options.record.write_text(text)
    for corner, data in found["corners"].items():
        counted, modelled = data["counted"], data["modelled"]
        print(f"{corner}: {counted['passed']['all']} of {counted['samples']} samples pass every row, "
              f"{modelled['failed']['all']:,} of {modelled['samples']:,} draws fail one")
    return 0


if __name__ == "__main__":
    sys.exit(main())
