#!/usr/bin/env python3
"""Runs mode_logic through the stock ORFS flow and prints its routing and slack figures."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir))
FLOW_DIR = os.path.join(ROOT, "logic", "flow")
CONFIG = os.path.join(FLOW_DIR, "config.mk")
SDC = os.path.join(FLOW_DIR, "constraint.sdc")
TIMING = os.path.join(FLOW_DIR, "timing.tcl")
NETLIST = os.path.join(ROOT, "build", "logic", "mode_logic.synth.v")
DESIGN = os.path.join("sky130hd", "mode_logic", "base")
CORES = "2"


class FlowError(Exception):
    pass


def environment():
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if not os.path.isfile(os.path.join(os.environ["FLOW_HOME"], "Makefile")):
        raise FlowError(f"FLOW_HOME ({os.environ['FLOW_HOME']}) holds no Makefile of the OpenROAD flow")
    for tool in ("make", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not os.path.isfile(NETLIST):
        raise FlowError(f"{NETLIST} is missing, run make logic first")

    # An outer make would otherwise hand its own variables down to the flow's.
    return {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def flow_command(env, orfs, *targets):
    return ["make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={orfs}", f"NUM_CORES={CORES}", *targets]


def corner_libraries(env, orfs):
    """Liberty files of each corner, as the flow's configuration sets them."""
    result = subprocess.run(flow_command(env, orfs, "-s", "print-CORNERS"), cwd=orfs, env=env,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    corners = re.findall(r"^CORNERS: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or len(corners) != 1 or corners[0].split() != ["slow", "fast"]:
        raise FlowError(f"the flow's configuration does not set CORNERS to slow fast: {result.stderr.strip()}")

    libraries = {}
    for corner in corners[0].split():
        name = f"{corner.upper()}_LIB_FILES"
        result = subprocess.run(flow_command(env, orfs, "-s", f"print-{name}"), cwd=orfs, env=env,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        files = re.findall(rf"^{name}: (.*)$", result.stdout, re.M)
        if result.returncode != 0 or len(files) != 1 or len(files[0].split()) != 1:
            raise FlowError(f"{name} is not one Liberty file: {result.stdout.strip()} {result.stderr.strip()}")
        if not os.path.isfile(files[0].strip()):
            raise FlowError(f"{name}: {files[0].strip()} is missing")
        libraries[corner] = files[0].strip()
    return libraries


def run_flow(work, env):
    orfs = os.path.join(work, "orfs")
    if os.path.exists(orfs):
        shutil.rmtree(orfs)
    os.makedirs(orfs)
    libraries = corner_libraries(env, orfs)

    command = flow_command(env, orfs, "finish")
    log = os.path.join(work, "flow.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=orfs, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        with open(log) as handle:
            sys.stderr.write("".join(handle.readlines()[-30:]))
        raise FlowError(f"the flow failed with exit code {result.returncode}, see {log}")

    results = os.path.join(orfs, "results", DESIGN)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow ended without {name}")
    return orfs, libraries


def route_violations(orfs):
    metrics = os.path.join(orfs, "logs", DESIGN, "5_2_route.json")
    report = os.path.join(orfs, "reports", DESIGN, "5_route_drc.rpt")
    try:
        with open(metrics) as handle:
            count = json.load(handle)["detailedroute__route__drc_errors"]
        with open(report) as handle:
            listed = sum(1 for line in handle if line.strip().startswith("violation type"))
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"cannot read the detailed router's violations: {error}") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{metrics}: violation count {count!r} is not a count")

    # The router lists its last iteration's violations in the report.
    if (count == 0) != (listed == 0):
        raise FlowError(f"the router counts {count} violations but its report lists {listed}")
    return count


def corner_slack(orfs, corner, liberty, env, work):
    results = os.path.join(orfs, "results", DESIGN)
    corner_env = dict(env, TIMING_LIB=liberty, TIMING_SDC=SDC,
                      TIMING_ODB=os.path.join(results, "6_final.odb"),
                      TIMING_SPEF=os.path.join(results, "6_final.spef"))
    log = os.path.join(work, f"timing_{corner}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", CORES, TIMING],
                                cwd=work, env=corner_env, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        sys.stderr.write(text[-2000:])
        raise FlowError(f"{corner}: OpenROAD failed with exit code {result.returncode}, see {log}")

    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^timing: worst {check} slack (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{corner}: no worst {check} slack in {log}")
        try:
            slack = float(found[0])
        except ValueError:
            raise FlowError(f"{corner}: worst {check} slack {found[0]!r} is not a number") from None

        # OpenSTA reports an unconstrained path with a slack of about 1e30.
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"{corner}: worst {check} slack {found[0]} is not finite")
        slacks[check] = slack
    return slacks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="folder for the flow and its logs (default: $SIGNOFF_DIR, "
                        "else build/logic/flow)")
    arguments = parser.parse_args()

    work = arguments.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "flow")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    try:
        env = environment()
        orfs, libraries = run_flow(work, env)
        figures = {"route_violations": route_violations(orfs)}
        for corner, liberty in libraries.items():
            slacks = corner_slack(orfs, corner, liberty, env, work)
            figures[f"slack_{corner}_ns"] = slacks["setup"]
            print(f"run.py: {corner} hold slack {slacks['hold']:.3f} ns", file=sys.stderr)
    except (FlowError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
