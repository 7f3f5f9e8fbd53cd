#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
STAGES = ("logs", "objects", "reports", "results")


def fail(message):
    sys.exit(f"flow: {message}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def flow_make(work, targets, log):
    command = ["make", "-C", str(work), "-f", str(Path(environment("FLOW_HOME")) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    with open(log, "w") as output:
        return subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode


def flow_variables(work, names):
    log = work / "variables.log"
    if flow_make(work, [f"print-{name}" for name in names], log) != 0:
        fail(f"the flow's variables could not be read, see {log}")
    found = dict(re.findall(r"^(\w+): (.*)$", log.read_text(), re.M))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        fail(f"the flow does not set {' '.join(missing)}")
    return {name: found[name].split() for name in names}


def metric(path, key):
    if not path.is_file():
        fail(f"no metrics in {path}")
    values = json.loads(path.read_text())
    if key not in values:
        fail(f"{path} has no {key}")
    return values[key]


def time_corner(work, corner, liberty, results):
    report = work / "timing" / corner
    report.parent.mkdir(exist_ok=True)
    log = report.with_suffix(".log")
    variables = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBERTY=liberty,
                     FLOW_RESULTS=results, FLOW_REPORT=str(report))
    with open(log, "w") as output:
        code = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                              env=variables, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if code != 0 or re.search(r"^(\[ERROR|Error:)", text, re.M):
        fail(f"timing at {corner} failed, see {log}")

    names = ("registers", "clocked_registers", "unannotated_drivers", "setup_slack", "hold_slack")
    found = dict(re.findall(rf"^({'|'.join(names)}) (\S+)$", text, re.M))
    if len(found) != len(names):
        fail(f"timing at {corner} printed no slacks, see {log}")
    if int(found["registers"]) == 0 or found["registers"] != found["clocked_registers"]:
        fail(f"{found['registers']} registers at {corner}, {found['clocked_registers']} of them clocked")

    # A slack is unbounded when no path was timed.
    slacks = []
    for name in ("setup_slack", "hold_slack"):
        try:
            slack = float(found[name])
        except ValueError:
            fail(f"{name} at {corner} reads {found[name]}")
        if abs(slack) > 1e6:
            fail(f"no path timed for {name} at {corner}")
        slacks.append(slack)

    for suffix in ("check_setup", "setup", "hold"):
        if not Path(f"{report}.{suffix}").is_file():
            fail(f"timing at {corner} wrote no {report}.{suffix}")
    checks = Path(f"{report}.check_setup").read_text()
    if re.search(r"unconstrained|no clock", checks, re.I):
        fail(f"paths left untimed at {corner}, see {report}.check_setup")
    if checks.strip():
        print(f"flow: check_setup at {corner}:\n{checks}", file=sys.stderr)
    if found["unannotated_drivers"] != "0":
        fail(f"nets without parasitics at {corner}, see {report}.parasitics")
    return slacks


def main():
    root = FLOW.parent
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)

    # FLOW
    start = time.monotonic()
    log = work / "flow.log"
    if flow_make(work, ["finish"], log) != 0:
        fail(f"the flow failed, see {log}")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {wall / 60:.1f} min wall, {(usage.ru_utime + usage.ru_stime) / 60:.1f} min CPU",
          file=sys.stderr)

    variables = flow_variables(work, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "LOG_DIR"])
    results = Path(variables["RESULTS_DIR"][0])
    logs = Path(variables["LOG_DIR"][0])
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")

    # ROUTING
    # The detailed router's count, and the nets that check_antennas flags after it.
    drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antennas = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    cells = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    core = metric(logs / "6_report.json", "finish__design__core__area")
    print(f"flow: {cells} cells besides fillers, core {core:.0f} um2, "
          f"{drc} routing and {antennas} antenna violations", file=sys.stderr)

    # TIMING
    # One corner at a time, with its own Liberty only.
    if sorted(variables["CORNERS"]) != ["fast", "slow"]:
        fail(f"corners {' '.join(variables['CORNERS'])}, not slow and fast")
    setup = []
    hold = []
    for corner in variables["CORNERS"]:
        libraries = variables[f"{corner.upper()}_LIB_FILES"]
        if len(libraries) != 1:
            fail(f"corner {corner} needs exactly one Liberty file")
        corner_setup, corner_hold = time_corner(work, corner, libraries[0], str(results))
        print(f"flow: {corner} setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns", file=sys.stderr)
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"route_violations = {int(drc) + int(antennas)}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    main()
