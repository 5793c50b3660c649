#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "calibration"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)[ \t]*$", re.MULTILINE)
ROUTE_ERRORS = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# REPORT PARSING
def parse_worst_slacks(text, source="report"):
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise FlowError(f"{source}: more than one worst {kind} slack")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{source}: unreadable worst {kind} slack '{value}'") from None
        if not math.isfinite(slack):
            raise FlowError(f"{source}: worst {kind} slack is {value}, so no path was timed")
        found[kind] = slack

    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{source}: no worst {kind} slack")
    return found["max"], found["min"]


def parse_route_violations(text, source="report"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_ERRORS not in metrics:
        raise FlowError(f"{source}: no {ROUTE_ERRORS}")

    count = metrics[ROUTE_ERRORS]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{source}: {ROUTE_ERRORS} is {count!r}, not a count")
    return count


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    text = path.read_text()
    if not text.strip():
        raise FlowError(f"empty report {path}")
    return text


# FLOW
def flow_environment():
    # The inner make must not inherit the flags of a make that called this script.
    env = os.environ.copy()
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    return env


def make_command(flow_home, work, cores, *targets):
    return ["make", "-C", str(flow_home),
            f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}",
            f"PROJECT_ROOT={ROOT}",
            f"NUM_CORES={cores}",
            *targets]


def run_logged(command, log, env, **options):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, **options)
    if status.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with status {status.returncode}, see {log}:\n"
                        + "\n".join(tail))


def corner_liberty(flow_home, work, env):
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(flow_home, work, 1, "-s", *names),
                            capture_output=True, text=True, env=env)
    if result.returncode != 0:
        raise FlowError(f"could not read the Liberty lists from the flow:\n{result.stderr}")

    liberty = {}
    for line in result.stdout.splitlines():
        name, _, files = line.partition(":")
        for corner in CORNERS:
            if name.strip() == f"{corner.upper()}_LIB_FILES" and files.split():
                liberty[corner] = files.split()
    for corner in CORNERS:
        if corner not in liberty:
            raise FlowError(f"the flow gives no Liberty for the {corner} corner")
        for path in liberty[corner]:
            if not Path(path).is_file():
                raise FlowError(f"missing Liberty {path}")
    return liberty


def main():
    parser = argparse.ArgumentParser(description="Runs the calibration logic through the stock flow.")
    parser.add_argument("out", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    try:
        if not args.out:
            raise FlowError("give a run folder or set SIGNOFF_DIR")
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not point at the flow")
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the path")

        out = Path(args.out).resolve()
        work = out / "orfs"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        env = flow_environment()

        # PLACE AND ROUTE
        run_logged(make_command(flow_home, work, args.cores, "finish"), out / "flow.log", env)
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {results / name}")

        # TIMING PER CORNER
        # The final report merges both corners into one worst slack, so every corner is
        # timed again on its own, with the committed constraints and the routed parasitics.
        liberty = corner_liberty(flow_home, work, env)
        slacks = {}
        for corner in CORNERS:
            report = out / f"sta_{corner}.rpt"
            report.unlink(missing_ok=True)
            sta_env = dict(env, CORNER=corner, LIBERTY=" ".join(liberty[corner]),
                           RESULTS=str(results), SDC=str(ROOT / "flow" / "constraint.sdc"),
                           REPORT=str(report))
            run_logged(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                        str(ROOT / "flow" / "sta.tcl")], out / f"sta_{corner}.log", sta_env)
            slacks[corner] = parse_worst_slacks(read_report(report), str(report))

        violations_report = logs / "5_2_route.json"
        violations = parse_route_violations(read_report(violations_report), str(violations_report))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
