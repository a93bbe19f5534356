# ---------------------------------------------------------------- mulvira/montecarlo.py
# Model yield of the gain, S11 and noise-figure rows
import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mulvira import budget, model, spice

CORNERS          = ("ss_cold", "ss_hot")
MISMATCH_SAMPLES = 40           # a corner, signoff's seeds 1 to 40
DRAWS            = 100_000      # model samples a corner
DRAW_SEED        = 2440         # ss_cold, and one more for ss_hot
SAMPLES_AT_ONCE  = 2            # each runs two ngspice processes

CONFIG = "signoff/mulvira.toml"
BUILD  = spice.ROOT / "build" / "yield"
RECORD = spice.ROOT / "runs" / "yield.md"

ROWS    = ("gain", "s11", "nf")
FIGURES = {"gain": "gain_db", "s11": "s11_db", "nf": "nf_db"}

# A sample's vector holds the gain, the added noise at the antenna and the
# IIP3 of each block, then the input reflection and the band-edge droop.
BLOCK_KEYS = ("gain_db", "added", "iip3_dbm")
CHAIN_KEYS = ("s11_db", "droop_db")
PARAMETERS = tuple((stage, key) for stage in budget.STAGES for key in BLOCK_KEYS) \
    + tuple(("chain", key) for key in CHAIN_KEYS)

BENCH_FIGURES = ("gain_min_db", "s11_max_db")


class YieldError(RuntimeError):
    pass


# ---------------------------------------------------------------- limits
def row_limits(path=spice.LIMITS):
    """Figure, least and greatest value of the gain, S11 and noise-figure rows."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    limits = {}
    for name in ROWS:
        if name not in rows:
            raise YieldError(f"{path} holds no row {name}")
        limits[name] = {"figure": FIGURES[name], "min": rows[name].get("min"),
                        "max": rows[name].get("max"), "unit": rows[name].get("unit", ""),
                        "about": rows[name].get("about", name)}
    return limits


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


# ---------------------------------------------------------------- model cascade
def parameter_vector(found):
    """Block parameters of one model.evaluate() result, in PARAMETERS order."""
    blocks = {block["name"]: block for block in found["blocks"]}
    values = []
    for owner, key in PARAMETERS:
        values.append(found["chain"][key] if owner == "chain" else blocks[owner][key])
    return np.array(values, dtype=float)


def cascade_figures(vectors):
    """Least in-band gain, noise figure and S11 of each parameter vector, with the model's cascade."""
    vectors = np.atleast_2d(np.asarray(vectors, dtype=float))
    if vectors.shape[1] != len(PARAMETERS):
        raise YieldError(f"parameter vectors hold {vectors.shape[1]} values, not {len(PARAMETERS)}")
    index = {parameter: position for position, parameter in enumerate(PARAMETERS)}
    figures = {"gain_db": np.empty(len(vectors)), "nf_db": np.empty(len(vectors)),
               "s11_db": vectors[:, index[("chain", "s11_db")]].copy()}
    for row, vector in enumerate(vectors):
        blocks = [{"name": stage, **{key: vector[index[(stage, key)]] for key in BLOCK_KEYS}}
                  for stage in budget.STAGES]
        result = model.cascade(blocks)
        figures["gain_db"][row] = result["gain_db"] + vector[index[("chain", "droop_db")]]
        figures["nf_db"][row] = result["nf_db"]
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


# ---------------------------------------------------------------- mismatch run
def mismatch_command(samples, folder):
    return ["signoff", "sim", CONFIG, "ac", "--corner", ",".join(CORNERS),
            "--samples", str(samples), "-j", "4", "--out", str(folder)]


def run_mismatch(samples, folder):
    command = mismatch_command(samples, folder)
    log = Path(f"{folder}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise YieldError("signoff is not installed") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise YieldError(f"{' '.join(command)} failed, see {log}")
    return command


SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.M | re.I)
MISMATCH_LIB = re.compile(r"^\.lib\s+\S+\s+mos_\w+_mismatch\s*$", re.M | re.I)


def sample_header(folder, seed):
    """Corner header of one mismatch sample: run.sp up to its cells."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise YieldError(f"mismatch run output has no {deck}")
    lines = deck.read_text(errors="replace").splitlines()
    cut = [number for number, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    if len(cut) != 1:
        raise YieldError(f"{deck} has {len(cut)} lines '.include cells.spice', not one")
    header = "\n".join(lines[:cut[0]]) + "\n"
    seeds = SEED_LINE.findall(header)
    if seeds != [str(seed)]:
        raise YieldError(f"{deck} header sets seed {seeds or 'none'}, not {seed}")
    if not MISMATCH_LIB.search(header):
        raise YieldError(f"{deck} header loads no mos_*_mismatch library section")
    return header


def bench_figures(folder):
    """The ac bench's own gain_min_db and s11_max_db of one sample."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise YieldError(f"mismatch run output has no {log}")
    text = log.read_text(errors="replace")
    found = {}
    for name in BENCH_FIGURES:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        try:
            value = float(values[0]) if len(values) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise YieldError(f"{log} holds no single number for {name}")
        found[name] = value
    return found


def sample_inputs(run_folder, corner, samples):
    """Header, cells and bench figures of every sample of one corner, seeds 1 to samples."""
    inputs = []
    for seed in range(1, samples + 1):
        folder = Path(run_folder) / "spec" / "ac" / f"{corner}_sample_{seed}"
        if not folder.is_dir():
            raise YieldError(f"mismatch run output has no sample folder {folder}")
        cells = folder / "cells.spice"
        if not cells.is_file() or ".subckt" not in cells.read_text(errors="replace").lower():
            raise YieldError(f"mismatch run output has no cells in {cells}")
        inputs.append({"corner": corner, "seed": seed, "header": sample_header(folder, seed),
                       "cells": cells, "bench": bench_figures(folder)})
    return inputs


# ---------------------------------------------------------------- block benches
def simulate_sample(sample, work):
    """Run the model's block benches on one sample and keep its parameters."""
    folder = Path(work) / f"{sample['corner']}_sample_{sample['seed']}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(sample["header"])
    files = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": sample["cells"], "SIGNOFF_DIR": folder}
    try:
        found = model.evaluate(files, workers=2)
    except (model.ModelError, spice.SpiceError) as error:
        raise YieldError(f"{sample['corner']} sample {sample['seed']}: {error}") from None
    vector = parameter_vector(found)
    if not np.all(np.isfinite(vector)):
        raise YieldError(f"{sample['corner']} sample {sample['seed']}: a block parameter is not finite")
    (folder / "parameters.json").write_text(json.dumps(
        {"parameters": dict(zip([" ".join(name) for name in PARAMETERS], vector.tolist())),
         "figures": found["figures"], "bench": sample["bench"]}, indent=1) + "\n")
    return {**sample, "vector": vector, "figures": found["figures"]}


def simulate(samples, work):
    # two samples at once, each with two ngspice processes of one thread
    with ThreadPoolExecutor(max_workers=SAMPLES_AT_ONCE) as pool:
        return list(pool.map(lambda sample: simulate_sample(sample, work), samples))


# ---------------------------------------------------------------- record
def spread(values):
    values = np.asarray(values, dtype=float)
    return values.min(), values.mean(), values.max()


def record_text(run):
    limits = run["limits"]
    lines = [
        "<!-- generated by mulvira/montecarlo.py (make yield); edits are overwritten -->",
        "# Model yield of the gain, S11 and noise-figure rows",
        "",
        "## 1 Method",
        "",
        f"The yield below was estimated by `make yield` on {run['date']} in {run['minutes']:.0f} min, "
        f"from commit {run['commit']}. "
        "The block parameters come from the model of `mulvira/model.py` on the extracted core "
        "(trsw, lna1 and bias), with lna2, the decoder and the fixtures from their schematics. "
        f"The mismatch run was `{' '.join(run['command'])}`, whose samples carry signoff's seeds "
        f"1 to {run['mismatch_samples']} at each corner. Each sample's corner header and cells fed the "
        "model's single-tone, noise and whole-chain AC runs.",
        "",
        "Each sample gives the gain, the added noise factor at the antenna and the IIP3 of the three "
        "blocks, the largest S11 over 2.40 to 2.48 GHz and the band-edge droop (least in-band gain less "
        "band-centre gain), both from the sample's whole-chain AC run. The mean vector and covariance "
        "of these eleven parameters were fitted at each corner, so their correlations are kept. "
        f"{run['draws']:,} parameter vectors were drawn at each corner from that normal spread with numpy's "
        f"`default_rng`, seed {DRAW_SEED} at `{CORNERS[0]}` and {DRAW_SEED + 1} at `{CORNERS[1]}`. "
        "Each drawn vector was cascaded with the model's equations. Gains add in dB, the least in-band "
        "gain is that sum plus the droop, and the noise figure is 10 log10(1 + sum of added factors).",
        "",
        "## 2 Yield",
        "",
        "The rows counted are those of the specification below.",
        "",
        "| Row | Figure | Limit |",
        "|-----|--------|-------|",
    ]
    for limit in limits.values():
        bound = f"at least {limit['min']:g}" if limit["min"] is not None else f"at most {limit['max']:g}"
        lines.append(f"| {limit['about']} | {limit['figure']} | {bound} {limit['unit']} |")
    lines += ["", "The share of samples that met each row is given below, for the drawn samples of each "
              "corner, both corners pooled, and the simulated mismatch samples themselves.", "",
              "| Samples | Count | Gain | S11 | NF | All three |",
              "|---------|-------|------|-----|----|-----------|"]
    for label, counted in run["counts"].items():
        share = counted["yield"]
        lines.append(f"| {label} | {counted['samples']:,} | {share['gain']:.5f} | {share['s11']:.5f} | "
                     f"{share['nf']:.5f} | {share['all']:.5f} |")
    lines += ["", "The samples that missed each row are counted below.", "",
              "| Samples | Gain | S11 | NF | Any row |",
              "|---------|------|-----|----|---------|"]
    for label, counted in run["counts"].items():
        failed = counted["failed"]
        lines.append(f"| {label} | {failed['gain']:,} | {failed['s11']:,} | {failed['nf']:,} | {failed['all']:,} |")

    lines += ["", "## 3 Simulated samples", "",
              "The model's own figures of the simulated mismatch samples are given below as least, mean and "
              "greatest, beside the drawn samples of the same corner and the ac bench's transistor figures "
              "of the same samples.", "",
              "| Corner | Figure | Source | Samples | Least | Mean | Greatest |",
              "|--------|--------|--------|---------|-------|------|----------|"]
    for corner in CORNERS:
        simulated = run["simulated"][corner]
        drawn = run["drawn"][corner]
        for figure in ("gain_db", "s11_db", "nf_db"):
            for source, values in (("model, simulated", simulated[figure]), ("model, drawn", drawn[figure])):
                low, mean, high = spread(values)
                lines.append(f"| {corner} | {figure} | {source} | {len(values):,} | {low:.3f} | {mean:.3f} | {high:.3f} |")
            bench = {"gain_db": "gain_min_db", "s11_db": "s11_max_db"}.get(figure)
            if bench:
                low, mean, high = spread(run["bench"][corner][bench])
                lines.append(f"| {corner} | {figure} | ac bench ({bench}) | {len(run['bench'][corner][bench])} | "
                             f"{low:.3f} | {mean:.3f} | {high:.3f} |")
    lines += ["", "The model's whole-chain AC run and the ac bench simulate the same circuit with the same "
              "seed, so their S11 of each sample differ by at most "
              f"{run['s11_agreement']:.4f} dB. The model's least in-band gain lies "
              f"{run['gain_offset'][0]:+.3f} to {run['gain_offset'][1]:+.3f} dB from the bench's. Since the "
              "droop is the chain's own, that offset is the model's band-centre gain error, model less "
              "transistors.", ""]

    lines += ["## 4 Limits of the estimate", "",
              "IIP3 is drawn with the other parameters but not counted, since its row is judged on the "
              "model at each corner. The band-edge gain is not a block parameter of the cascade but the droop "
              "of each sample's whole-chain AC run, added to the cascaded band-centre gain. S11 is taken from "
              "the same run, so it is a parameter of the switch and stage-1 input together. The spread is "
              "fitted as a joint normal distribution from "
              f"{run['mismatch_samples']} samples a corner, so tails beyond what those samples show are an "
              f"extrapolation. Only `{CORNERS[0]}` and `{CORNERS[1]}` were run. The drawn arrays are kept in "
              "`build/yield/samples.npz`.", ""]
    return "\n".join(lines)


def write_samples(path, simulated, drawn):
    arrays = {}
    for corner in CORNERS:
        for figure in ("gain_db", "nf_db", "s11_db"):
            arrays[f"{corner}_{figure}"] = np.asarray(drawn[corner][figure])
            arrays[f"{corner}_mismatch_{figure}"] = np.asarray(simulated[corner][figure])
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **arrays)


# ---------------------------------------------------------------- run
def estimate(mismatch_samples, draws, skip_mismatch=False):
    start = time.monotonic()
    limits = row_limits()
    folder = BUILD / "mismatch"
    shown = folder.relative_to(spice.ROOT) if folder.is_relative_to(spice.ROOT) else folder
    command = mismatch_command(mismatch_samples, shown)
    if not skip_mismatch:
        run_mismatch(mismatch_samples, shown)

    samples = []
    for corner in CORNERS:
        samples += sample_inputs(folder, corner, mismatch_samples)
    results = simulate(samples, BUILD / "blocks")

    simulated, drawn, bench, counts = {}, {}, {}, {}
    agreement, offsets = [], []
    for index, corner in enumerate(CORNERS):
        mine = [result for result in results if result["corner"] == corner]
        vectors = np.array([result["vector"] for result in mine])
        simulated[corner] = cascade_figures(vectors)
        bench[corner] = {name: np.array([result["bench"][name] for result in mine]) for name in BENCH_FIGURES}
        agreement.append(np.max(np.abs(simulated[corner]["s11_db"] - bench[corner]["s11_max_db"])))
        offsets.append(simulated[corner]["gain_db"] - bench[corner]["gain_min_db"])

        mean, covariance = fit_spread(vectors)
        drawn[corner] = cascade_figures(draw(mean, covariance, draws, DRAW_SEED + index))
        counts[corner] = count([drawn[corner]], limits)
    counts["both corners, drawn"] = count([drawn[corner] for corner in CORNERS], limits)
    counts.update({f"{corner}, simulated": count([simulated[corner]], limits) for corner in CORNERS})
    counts = {(f"{label}, drawn" if label in CORNERS else label): value for label, value in counts.items()}

    offsets = np.concatenate(offsets)
    date = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], capture_output=True, text=True).stdout.strip()
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=spice.ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    run = {"limits": limits, "date": date, "commit": commit, "minutes": (time.monotonic() - start) / 60,
           "command": command, "mismatch_samples": mismatch_samples, "draws": draws,
           "counts": counts, "simulated": simulated, "drawn": drawn, "bench": bench,
           "s11_agreement": float(max(agreement)),
           "gain_offset": (float(offsets.min()), float(offsets.max()))}
    return run


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mulvira.montecarlo")
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES, help="mismatch samples a corner")
    parser.add_argument("--draws", type=int, default=DRAWS, help="model samples a corner")
    parser.add_argument("--skip-mismatch", action="store_true",
                        help="reuse build/yield/mismatch instead of running it")
    parser.add_argument("--record", type=Path, default=RECORD)
    options = parser.parse_args(arguments)
    try:
        run = estimate(options.samples, options.draws, options.skip_mismatch)
    except (YieldError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    write_samples(BUILD / "samples.npz", run["simulated"], run["drawn"])
    options.record.parent.mkdir(parents=True, exist_ok=True)
    options.record.write_text(record_text(run))
    for label, counted in run["counts"].items():
        share = counted["yield"]
        print(f"{label}: gain {share['gain']:.5f}, s11 {share['s11']:.5f}, nf {share['nf']:.5f}, "
              f"all {share['all']:.5f} of {counted['samples']:,}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
