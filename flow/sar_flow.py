#!/usr/bin/env python3
# ==============================================================================
# sar_flow.py  Search logic through the stock OpenROAD flow
# ==============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
WORK   = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
STAGE  = "sky130hd/sar/base"

CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def run_flow(cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Settings given to an outer make would reach the flow through MAKEFLAGS.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}", "finish"]

    log = WORK / "flow.log"
    with log.open("w") as output:
        done = subprocess.run(command, cwd=WORK, env=environment, stdout=output,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow exited with {done.returncode}; see {log}\n" + "\n".join(tail))


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def metric(stage, key):
    path = WORK / "logs" / STAGE / f"{stage}.json"
    try:
        value = json.loads(read(path))[key]
    except (ValueError, KeyError):
        raise FlowError(f"{path} has no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a finite number")
    return value


def check_corners():
    log = read(WORK / "logs" / STAGE / "6_report.log")
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib$", log, re.M):
            raise FlowError(f"the final report read no Liberty for the {corner} corner")


def check_derates():
    sdc = read(WORK / "results" / STAGE / "6_final.sdc")
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{edge} (\S+)$", sdc, re.M)
        if [float(value) for value in found] != [factor]:
            raise FlowError(f"6_final.sdc does not derate {edge} paths by {factor} alone")


def figures():
    check_corners()
    check_derates()
    violations = metric("5_2_route", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise FlowError(f"the router's violation count {violations} is not a count")
    return {
        "route_violations": str(int(violations)),
        "setup_slack_ns":   f"{metric('6_report', 'finish__timing__setup__ws'):.4f}",
        "hold_slack_ns":    f"{metric('6_report', 'finish__timing__hold__ws'):.4f}",
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args()

    try:
        if not args.reports_only:
            run_flow(args.cores)
        found = figures()
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
