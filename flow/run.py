#!/usr/bin/env python3
"""Run conv_ctrl through the stock OpenROAD flow, then time the final database one corner at a time."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.flow_reports import ReportError, antenna_count, corner_figures, drc_count, read_report  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    """A step of the flow failed or left a file out."""


def flow_make(flow_home, work, *targets, log=None):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    return subprocess.run(command, cwd=work, stdout=log or subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def flow_variables(flow_home, work, *names):
    """Values of flow variables as the flow's own Makefile sets them."""
    result = flow_make(flow_home, work, "-s", *(f"print-{name}" for name in names))
    if result.returncode:
        raise FlowError(f"the flow's Makefile could not be read:\n{result.stdout}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def existing(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def time_corner(corner, liberty, results, out, antenna):
    log_path = out / f"timing_{corner}.log"
    environment = dict(
        os.environ,
        FLOW_LIBERTY=str(existing(Path(liberty))),
        FLOW_ODB=str(existing(results / "6_final.odb")),
        FLOW_SPEF=str(existing(results / "6_final.spef")),
        FLOW_SDC=str(existing(FLOW / "constraint.sdc")),
        FLOW_ANTENNA="1" if antenna else "0",
    )
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["openroad", "-no_init", "-threads", "2", "-exit", str(FLOW / "timing.tcl")],
            cwd=out, env=environment, stdout=log, stderr=subprocess.STDOUT,
        )
    if result.returncode:
        raise FlowError(f"timing at the {corner} corner failed, see {log_path}")
    return read_report(log_path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.out:
        raise FlowError("give --out or set SIGNOFF_DIR")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])

    # Flow
    out = Path(arguments.out).resolve()
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    started = time.monotonic()
    with open(out / "flow.log", "w") as log:
        result = flow_make(flow_home, work, "finish", log=log)
    wall_time = time.monotonic() - started
    if result.returncode:
        raise FlowError(f"the flow failed, see {out / 'flow.log'}")
    print(f"flow wall time: {wall_time:.0f} s")

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(flow_home, work, *names)
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])

    # Routing
    drc = drc_count(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"))
    print(f"routing DRC violations: {drc}")

    # Corners
    figures = {}
    electrical = 0
    antenna = None
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"the {corner} corner has {len(liberty)} Liberty files, expected one")
        text = time_corner(corner, liberty[0], results, out, antenna=antenna is None)
        if antenna is None:
            antenna = antenna_count(text)
            print(f"antenna violations: {antenna}")
            for line in text.splitlines():
                if line.startswith(("logic cells: ", "die: ")):
                    print(line)
        corner_result = corner_figures(text)
        print(f"{corner} slew, capacitance and fanout violations: {corner_result['electrical']}")
        electrical += corner_result["electrical"]
        figures[f"setup_slack_{corner}_ns"] = corner_result["setup"]
        figures[f"hold_slack_{corner}_ns"] = corner_result["hold"]

    print(f"violations = {drc + antenna + electrical}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
