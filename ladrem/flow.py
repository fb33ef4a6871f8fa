import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from ladrem.waveforms import MeasurementError, report

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
DESIGN = "ladrem_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("results", "logs", "reports", "objects")
SLACK_TOLERANCE = 0.0015  # ns, the reports print three digits


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what} reads {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} reads {text!r}")
    return value


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


# DETAILED ROUTE
def route_violations(log, drc_report):
    """DRC violations after the last iteration of the last detailed routing, as its final report lists them."""
    start = log.rfind("[INFO DRT-0194] Start detail routing.")
    end = log.find("[INFO DRT-0198] Complete detail routing.", max(start, 0))
    if start < 0 or end < 0:
        raise MeasurementError("the route log holds no complete detailed routing")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)\.$", log[start:end], re.M)
    if not counts:
        raise MeasurementError("the detailed routing reports no iteration")
    violations = number(counts[-1], "the violations after the last iteration")
    if violations < 0 or violations != int(violations):
        raise MeasurementError(f"the router counts {counts[-1]} violations")
    listed = len(re.findall(r"^violation type:", drc_report, re.M))
    if listed != violations:
        raise MeasurementError(f"the router counts {counts[-1]} violations and its DRC report lists {listed}")
    return int(violations)


# TIMING AT ONE CORNER
def timing(log, corner):
    """Worst slack of the setup-type and hold-type checks of one corner, after a clean check_setup.

    Each worst slack is held against the paths that report_checks printed for its side, with
    their MET or VIOLATED verdicts.
    """
    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log, re.M | re.S)
    if section is None:
        raise MeasurementError(f"{corner}: the timing log has no check_setup section")
    if section.group(1).strip():
        raise MeasurementError(f"{corner}: check_setup reports {section.group(1).strip().splitlines()[0]!r}")
    if "No paths found." in log:
        raise MeasurementError(f"{corner}: report_checks found no paths")

    paths = re.findall(r"^Path Type: (max|min)$.*?^\s*(\S+)\s+slack \((MET|VIOLATED)\)$", log, re.M | re.S)
    worst = {}
    for side in ("max", "min"):
        lines = re.findall(rf"^worst slack {side} (.*)$", log, re.M)
        if len(lines) != 1:
            raise MeasurementError(f"{corner}: expected one worst {side} slack, found {len(lines)}")
        worst[side] = number(lines[0], f"{corner}: the worst {side} slack")
        slacks = []
        for _, text, verdict in (path for path in paths if path[0] == side):
            slack = number(text, f"{corner}: a {side} path's slack")
            if (verdict == "VIOLATED") != (slack < 0):
                raise MeasurementError(f"{corner}: a {side} path reads {text} and {verdict}")
            slacks.append(slack)
        if not slacks:
            raise MeasurementError(f"{corner}: report_checks printed no {side} path")
        if abs(min(slacks) - worst[side]) > SLACK_TOLERANCE:
            raise MeasurementError(f"{corner}: the worst {side} slack {lines[0]} is not that of the worst path, {min(slacks)}")
    return {f"setup_slack_{corner}_ns": worst["max"], f"hold_slack_{corner}_ns": worst["min"]}


def design(log):
    """Name, cell count without fill and tap cells, their area and the die's size, from the timing run."""
    lines = re.findall(r"^design (\S+) cells (\d+) area_um2 (\S+) die_um (\S+) (\S+)$", log, re.M)
    if len(lines) != 1:
        raise MeasurementError(f"expected one design summary in the timing log, found {len(lines)}")
    name, cells, area, width, height = lines[0]
    return {"name": name, "cells": int(cells), "area_um2": number(area, "the cell area"),
            "width_um": number(width, "the die width"), "height_um": number(height, "the die height")}


def variables(text, names):
    """The one file that each of make's print-NAME lines names."""
    found = dict(re.findall(r"^(\w+): (.*)$", text, re.M))
    values = {}
    for name in names:
        files = found.get(name, "").split()
        if len(files) != 1:
            raise MeasurementError(f"{name} should name one file, and reads {found.get(name)!r}")
        values[name] = files[0]
    return values


# TOOLS
def run(command, log, what, **options):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True, **options)
    except OSError as error:
        raise MeasurementError(f"{what} could not start: {error}") from None
    if done.returncode:
        raise MeasurementError(f"{what} failed with exit status {done.returncode}, see {log}")
    return read(log)


def flow(work):
    """Runs the stock flow in work, times the routed design at each corner and returns the figures."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasurementError("FLOW_HOME is not set")
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    run(make + ["finish"], work / "flow.log", "the flow")

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    figures = {"route_violations": route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))}

    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = run(make + ["-s", "--no-print-directory"] + [f"print-{name}" for name in names],
                  work / "variables.log", "make's print of the Liberty files")
    libraries = variables(printed, names)
    for corner, name in zip(CORNERS, names):
        inputs = {"LADREM_LIBERTY": libraries[name], "LADREM_ODB": results / "6_final.odb",
                  "LADREM_SDC": SDC, "LADREM_SPEF": results / "6_final.spef"}
        for path in inputs.values():
            if not pathlib.Path(path).is_file():
                raise MeasurementError(f"{path} is missing")
        log = run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], work / f"timing_{corner}.log",
                  f"the {corner} timing run", env=os.environ | {key: str(value) for key, value in inputs.items()})
        figures |= timing(log, corner)
        summary = design(log)
    return summary, figures


def main(argv):
    if argv:
        work = pathlib.Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        raise MeasurementError("give a work folder or set SIGNOFF_DIR")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    summary, figures = flow(work)
    print(f"{summary['name']}: {summary['cells']} cells, {summary['area_um2']:.0f} um2 of cells, "
          f"die {summary['width_um']:.1f} by {summary['height_um']:.1f} um")
    report(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"flow: {error}")
