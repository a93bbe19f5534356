# ---------------------------------------------------------------- mulvira/logic.py
# Icarus runs of the decoder testbench and reset test
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from mulvira.spice import ROOT

RTL = ROOT / "rtl" / "trx_ctrl.sv"
BENCH = ROOT / "bench" / "logic"

# top module, its figure, and the count of checks behind that figure
BENCHES = [
    ("trx_ctrl_tb",    "failures",        "checks"),
    ("trx_ctrl_reset", "unknown_outputs", "samples"),
]


class LogicError(RuntimeError):
    pass


def count(log, name):
    """The one 'name = N' line of a simulation log, as an integer."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.M)
    if not found:
        raise LogicError(f"no '{name} = N' line in the log")
    if len(found) > 1:
        raise LogicError(f"{len(found)} '{name} =' lines in the log")
    text = found[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise LogicError(f"garbled count '{name} = {text}'")
    return int(text)


def simulate(top, folder, rtl=RTL):
    """Compile one testbench with the RTL and run it; the vvp log is returned."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    source = BENCH / f"{top}.sv"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                           str(rtl), str(source)], capture_output=True, text=True)
    (folder / f"{top}.iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {top} (exit {done.returncode}):\n"
                         f"{(done.stdout + done.stderr)[-2000:]}")

    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(log)
    if done.returncode != 0:
        raise LogicError(f"vvp failed on {top} (exit {done.returncode}):\n{log[-2000:]}")
    return log


def figures(folder, rtl=RTL):
    """Every figure of both benches, by name."""
    found = {}
    for top, figure, checks in BENCHES:
        log = simulate(top, folder, rtl)
        found[checks] = count(log, checks)
        if found[checks] == 0:
            raise LogicError(f"{top} made no checks")
        found[figure] = count(log, figure)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the decoder testbench and reset test in Icarus.")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args(argv)
    try:
        found = figures(args.out, args.rtl)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
