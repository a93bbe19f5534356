# ---------------------------------------------------------------- layout/check.py
# Kit DRC and LVS runs on one cell, judged from their reports
import argparse
import collections
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the full rule set reports several hundred categories; far fewer means a cut-short run
MIN_RULES = 300


class CheckError(RuntimeError):
    pass


def kit_script(kind):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    script = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / kind / f"run_{kind}.py"
    if not script.is_file():
        raise CheckError(f"no kit script {script}")
    return script


# ---------------------------------------------------------------- reports
def drc_violations(report, cell):
    """Violation count per rule from a KLayout report database, for top cell CELL."""
    report = Path(report)
    if not report.is_file():
        raise CheckError(f"no DRC report {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"{report}: unreadable DRC report: {error}") from None
    if root.tag != "report-database":
        raise CheckError(f"{report}: not a report database")
    top = root.findtext("top-cell")
    if top != cell:
        raise CheckError(f"{report}: top cell {top!r}, expected {cell!r}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise CheckError(f"{report}: no categories or items")
    rules = len(categories.findall("category"))
    if rules < MIN_RULES:
        raise CheckError(f"{report}: {rules} rules reported, fewer than the {MIN_RULES} of a whole run")
    counts = collections.Counter()
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise CheckError(f"{report}: an item without a rule")
        counts[category.strip("'")] += 1
    return counts


def lvs_mismatches(report, cell):
    """Names of the circuits that do not match, from a KLayout LVS database; top cell CELL must match."""
    import klayout.db as db

    report = Path(report)
    if not report.is_file():
        raise CheckError(f"no LVS report {report}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise CheckError(f"{report}: unreadable LVS report: {error}") from None
    xref = lvs.xref()
    if xref is None:
        raise CheckError(f"{report}: no comparison in the LVS report")
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise CheckError(f"{report}: no circuits compared")
    seen, failed = set(), []
    for pair in pairs:
        layout, schematic = pair.first(), pair.second()
        name = (layout or schematic).name
        seen.add(name.lower())
        if pair.status() != db.NetlistCrossReference.Match:
            failed.append(name)
    if cell.lower() not in seen:
        raise CheckError(f"{report}: top cell {cell} was not compared")
    return failed


# ---------------------------------------------------------------- runs
def run(command, log):
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        return subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=log.parent).returncode


def drc(cell, gds, folder):
    work = folder / cell
    shutil.rmtree(work, ignore_errors=True)
    # density needs the whole chip's fill; one thread as the machine is shared
    command = [sys.executable, str(kit_script("drc")), f"--path={gds.resolve()}", f"--topcell={cell}",
               f"--run_dir={work.resolve()}", "--mp=1", "--no_density"]
    run(command, folder / f"{cell}.log")
    counts = drc_violations(work / f"{gds.stem}_{cell}_full.lyrdb", cell)
    lines = [f"{rule:24s} {count}" for rule, count in sorted(counts.items())]
    total = sum(counts.values())
    (folder / f"{cell}.txt").write_text("\n".join(lines + [f"{'total':24s} {total}"]) + "\n")
    return total, counts


def lvs(cell, gds, netlist, folder):
    work = folder / cell
    shutil.rmtree(work, ignore_errors=True)
    command = [sys.executable, str(kit_script("lvs")), f"--layout={gds.resolve()}",
               f"--netlist={netlist.resolve()}", f"--topcell={cell}", f"--run_dir={work.resolve()}",
               "--run_mode=deep"]
    run(command, folder / f"{cell}.log")
    failed = lvs_mismatches(work / f"{cell}.lvsdb", cell)
    (folder / f"{cell}.txt").write_text("match\n" if not failed else "mismatch: " + " ".join(failed) + "\n")
    return failed


def main():
    parser = argparse.ArgumentParser(description="Run the kit's DRC or LVS on one cell and judge its report")
    parser.add_argument("check", choices=("drc", "lvs"))
    parser.add_argument("cell")
    parser.add_argument("--layout", default="build/layout")
    parser.add_argument("--out", default=None, help="default build/drc or build/lvs")
    args = parser.parse_args()
    gds = Path(args.layout) / f"{args.cell}.gds"
    folder = Path(args.out or f"build/{args.check}")
    if not gds.is_file():
        print(f"{args.check} {args.cell}: no layout {gds}")
        return 1
    start = time.monotonic()
    try:
        if args.check == "drc":
            total, counts = drc(args.cell, gds, folder)
            verdict = "clean" if total == 0 else f"{total} errors: " + ", ".join(
                f"{rule} {count}" for rule, count in sorted(counts.items()))
            failed = total > 0
        else:
            netlist = folder / f"{args.cell}.cdl"
            if not netlist.is_file():
                raise CheckError(f"no schematic netlist {netlist}")
            mismatched = lvs(args.cell, gds, netlist, folder)
            verdict = "match" if not mismatched else "mismatch in " + " ".join(mismatched)
            failed = bool(mismatched)
    except CheckError as error:
        print(f"{args.check} {args.cell}: FAIL, {error}")
        return 1
    print(f"{args.check} {args.cell}: {'FAIL' if failed else 'PASS'}, {verdict} ({time.monotonic() - start:.0f} s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
