#!/usr/bin/env python3
import argparse
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "band_search"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)


class FlowError(RuntimeError):
    pass


# REPORT PARSERS

def route_drc(path):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    text = read(path)
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise FlowError(f"{path}:{number}: not a DRC report line: {line.strip()}")
    return count


def klayout_drc(path):
    """Marker count of a KLayout report database, which must name the design as its top cell."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from error
    if root.tag != "report-database":
        raise FlowError(f"{path}: not a KLayout report database")
    top = root.findtext("top-cell")
    if top != DESIGN:
        raise FlowError(f"{path}: top cell is {top}, not {DESIGN}")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{path}: no items section")
    return len(items.findall("item"))


def read_json(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error


def metrics(path, keys):
    """Named integer metrics from one of the flow's JSON logs."""
    data = read_json(path)
    found = {}
    for key in keys:
        value = data.get(key) if isinstance(data, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path}: {key} is missing or not a count ({value!r})")
        found[key] = value
    return found


def worst_slack(path):
    """Worst slack in ns over every path group of one report_checks -format json report."""
    data = read_json(path)
    checks = data.get("checks") if isinstance(data, dict) else None
    if not checks:
        raise FlowError(f"{path}: no timed path")
    slacks = []
    for check in checks:
        slack = check.get("slack") if isinstance(check, dict) else None
        if not isinstance(slack, (int, float)) or isinstance(slack, bool) or not math.isfinite(slack):
            raise FlowError(f"{path}: a path without a finite slack")
        slacks.append(slack * 1e9)
    return min(slacks)


def constraint_check(path):
    """check_setup writes nothing for a fully constrained design, so any line is a failure."""
    text = read(path).strip()
    if text:
        raise FlowError(f"{path}: {text.splitlines()[0]}")


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# FLOW

def step(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} ... exited {result.returncode}, see {log}")


def single_thread_runset(flow_home, work):
    """A run-time copy of the platform's DRC runset on one thread, because the machine is shared."""
    stock = pathlib.Path(flow_home) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text = read(stock)
    if text.count("threads(4)") != 1:
        raise FlowError(f"{stock}: no single threads(4) line to replace")
    copy = work / f"{PLATFORM}_one_thread.lydrc"
    copy.write_text(text.replace("threads(4)", "threads(1)"))
    return copy


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PROJECT_ROOT=str(ROOT))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            f"PROJECT_ROOT={ROOT}", f"NUM_CORES={cores}"]
    step(make + ["finish"], work / "finish.log", env)
    step(make + ["drc", f"KLAYOUT_DRC_FILE={single_thread_runset(flow_home, work)}"], work / "drc.log", env)
    step(make + ["run", f"RUN_SCRIPT={FLOW / 'report.tcl'}", "RUN_LOG_NAME_STEM=7_timing"], work / "timing.log", env)


def judge(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    counts = {
        "route_drc": route_drc(reports / "5_route_drc.rpt"),
        "klayout_drc": klayout_drc(reports / "6_drc.lyrdb"),
    }
    counts.update(metrics(logs / "5_2_route.json", ROUTE_METRICS))
    constraint_check(reports / "check_setup.rpt")
    slacks = {(corner, check): worst_slack(reports / f"timing_{corner}_{check}.json")
              for corner in CORNERS for check in CHECKS}
    return counts, slacks


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the band search through the stock OpenROAD flow on sky130hd and print its violations and worst slack.")
    parser.add_argument("--work", type=pathlib.Path, help="flow folder, emptied first (default $SIGNOFF_DIR/orfs or build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="judge the reports of an earlier run")
    args = parser.parse_args(argv)
    if args.work is None:
        base = os.environ.get("SIGNOFF_DIR")
        args.work = pathlib.Path(base) / "orfs" if base else ROOT / "build" / "flow"
    args.work = args.work.resolve()

    begin = time.monotonic()
    try:
        if not args.reports_only:
            if args.work.exists():
                shutil.rmtree(args.work)
            run_flow(args.work, args.cores)
        counts, slacks = judge(args.work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in counts.items():
        print(f"# {name} {value}")
    for (corner, check), value in slacks.items():
        print(f"# {check} slack at {corner}: {value:.4f} ns")
    print(f"# {time.monotonic() - begin:.0f} s in {args.work}")
    print(f"violations = {sum(counts.values())}")
    print(f"slack_ns = {min(slacks.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
