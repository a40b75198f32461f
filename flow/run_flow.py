#!/usr/bin/env python3
"""Tyrlux control logic through the stock OpenROAD flow on sky130hd."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class FlowError(RuntimeError):
    pass


# Report parsing

def read_figures(text, names):
    """The named 'name = number' lines of a tool's output, as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"{match.group(1)} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise FlowError(f"{match.group(1)} is not finite: {match.group(2)!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no figure for {', '.join(missing)}")
    return found


def corner_figures(text):
    figures = read_figures(text, ("setup_slack", "hold_slack", "cells", "registers",
                                  "antenna_violations"))
    # OpenSTA gives a huge slack where no path is constrained
    for name in ("setup_slack", "hold_slack"):
        if abs(figures[name]) > 1e3:
            raise FlowError(f"{name} of {figures[name]:g} ns: no constrained path")
    return figures


def route_violations(report, log):
    """Violations in the detailed router's DRC report, which it leaves empty when clean.

    An empty report counts only where the router's log ends on the same number.
    """
    report, log = Path(report), Path(log)
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"no detailed-route file {path}")
    text = report.read_text()
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if text.strip() and not count:
        raise FlowError(f"{report} lists no violation but is not empty")
    logged = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not logged or int(logged[-1]) != count:
        raise FlowError(f"{report} lists {count} violations, the router's log "
                        f"{logged[-1] if logged else 'none'}")
    return count


def worst_slack(corners, name):
    return min(figures[name] for figures in corners.values())


# Flow

def flow_variable(name, environment):
    result = subprocess.run(
        ["make", "-s", "-f", f"{environment['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={CONFIG}", f"print-{name}"],
        env=environment, capture_output=True, text=True, cwd=environment["TMPDIR"])
    match = re.search(rf"^{name}: (\S+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode or not match:
        raise FlowError(f"the flow does not give {name}: {result.stderr.strip()}")
    return match.group(1)


def run_logged(command, log, environment, cwd):
    """Run a command into its log; give the wall and CPU seconds of it and its children."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=cwd)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} failed, see {log}:\n" + "\n".join(tail))
    return wall, cpu


def run_columns(columns, work, environment, libraries):
    variant = f"columns{columns}"
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / "sky130hd" / "tyrlux_control" / variant, ignore_errors=True)

    make = ["make", "-f", f"{environment['FLOW_HOME']}/Makefile",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={variant}",
            f"COLUMNS={columns}", f"NUM_CORES={environment['NUM_CORES']}"]
    wall, cpu = run_logged(make, work / f"{variant}.log", environment, work)

    results = work / "results" / "sky130hd" / "tyrlux_control" / variant
    reports = work / "reports" / "sky130hd" / "tyrlux_control" / variant
    logs = work / "logs" / "sky130hd" / "tyrlux_control" / variant
    corners = {}
    for corner in CORNERS:
        timing_environment = dict(environment, TYRLUX_RESULTS=str(results),
                                  TYRLUX_LIBERTY=libraries[corner],
                                  TYRLUX_SDC=str(FLOW / "tyrlux_control.sdc"),
                                  TYRLUX_COLUMNS=str(columns))
        log = work / f"{variant}_{corner}.log"
        run_logged(["openroad", "-no_init", "-exit", "-threads", environment["NUM_CORES"],
                    str(FLOW / "timing.tcl")], log, timing_environment, work)
        corners[corner] = corner_figures(log.read_text())

    first = corners[CORNERS[0]]
    return {
        "cells": int(first["cells"]),
        "registers": int(first["registers"]),
        "route_violations": route_violations(reports / "5_route_drc.rpt",
                                             logs / "5_2_route.log"),
        "antenna_violations": int(max(c["antenna_violations"] for c in corners.values())),
        "setup_slack_ns": worst_slack(corners, "setup_slack"),
        "hold_slack_ns": worst_slack(corners, "hold_slack"),
        "wall_s": wall,
        "cpu_s": cpu,
    }


def suffixed(name, columns):
    if name.endswith("_ns") or name.endswith("_s"):
        stem, unit = name.rsplit("_", 1)
        return f"{stem}_{columns}_{unit}"
    return f"{name}_{columns}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = (Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ
                    else ROOT / "build" / "flow")
    parser.add_argument("--work", type=Path, default=default_work,
                        help="folder for the flow's logs and results")
    parser.add_argument("--columns", type=int, nargs="+", default=[1, 16])
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args()

    work = options.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment["NUM_CORES"] = str(options.cores)
    # Yosys's abc can hang under a long TMPDIR. On shared cores, OpenMP's
    # spinning threads took a hundred times the CPU of the placement itself,
    # so idle threads sleep.
    environment["TMPDIR"] = "/tmp"
    # Under CI's empty environment the 16-column synthesis stalled in ABC with TERM
    # unset, so the flow gets a terminal type.
    environment.setdefault("TERM", "xterm")
    environment["OMP_WAIT_POLICY"] = "PASSIVE"

    try:
        libraries = {corner: flow_variable(f"{corner.upper()}_LIB_FILES", environment)
                     for corner in CORNERS}
        figures = {columns: run_columns(columns, work, environment, libraries)
                   for columns in options.columns}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for columns, values in figures.items():
        for name, value in values.items():
            text = f"{value:.3f}" if isinstance(value, float) else str(value)
            print(f"{suffixed(name, columns)} = {text}")

    print(f"route_violations = {max(v['route_violations'] for v in figures.values())}")
    print(f"antenna_violations = {max(v['antenna_violations'] for v in figures.values())}")
    print(f"setup_slack_ns = {min(v['setup_slack_ns'] for v in figures.values()):.3f}")
    print(f"hold_slack_ns = {min(v['hold_slack_ns'] for v in figures.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
