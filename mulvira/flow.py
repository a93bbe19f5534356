# ---------------------------------------------------------------- mulvira/flow.py
# Routing and slack figures of the decoder's OpenROAD run
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from mulvira.spice import ROOT

WORK = ROOT / "build" / "flow"
RUN = "ihp-sg13g2/trx_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# ---------------------------------------------------------------- slack

def corner_slacks(text):
    """Slack in ns by (corner, check) from the table that flow/corners.tcl writes."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns"]:
        raise FlowError("corner report has no 'corner check slack_ns' heading")
    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"garbled corner report line '{' '.join(fields)}'")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"{key[0]} {key[1]} appears twice in the corner report")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"garbled slack '{fields[2]}' at {key[0]} {key[1]}") from None
        # an unconstrained corner reports a slack of about 1e30
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained path for {key[1]} at {key[0]} (slack {fields[2]})")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return slacks


def worst_slack(slacks, corner):
    return min(slacks[(corner, check)] for check in CHECKS)


# ---------------------------------------------------------------- routing

def route_violations(metrics_text, drc_text):
    """Detailed-route DRC errors and antenna nets, the first checked against the DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled route metrics: {error}") from None
    found = {}
    for figure, key in (("route_drc_errors", "detailedroute__route__drc_errors"),
                        ("antenna_nets", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics lack a count {key}")
        found[figure] = value

    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != found["route_drc_errors"]:
        raise FlowError(f"the DRC report lists {listed} violations, "
                        f"the route metrics count {found['route_drc_errors']}")
    found["route_violations"] = found["route_drc_errors"] + found["antenna_nets"]
    return found


# ---------------------------------------------------------------- figures

def figures(work=WORK):
    work = Path(work)
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN
    found = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_{corner}_ns"] = slacks[(corner, check)]
        found[f"slack_{corner}_ns"] = worst_slack(slacks, corner)
    return found


def run_flow():
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh failed (exit {done.returncode})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the decoder's OpenROAD flow and print its figures.")
    parser.add_argument("--read-only", action="store_true", help="read the reports of the last run")
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)
    try:
        if not args.read_only:
            run_flow()
        found = figures(args.work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
