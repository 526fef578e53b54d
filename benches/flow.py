#!/usr/bin/env python3
"""pll_ctrl through the PDK's stock OpenROAD flow: routing violations and slack at the slow and fast corners."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
REPORTS = Path("reports") / "sky130hd" / "pll_ctrl" / "base"
LOGS = Path("logs") / "sky130hd" / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

VIOLATION = re.compile(r"^violation type: \S.*$")
ROUTER_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
SECTION = re.compile(r"^corner (\w+) (\w+)$")
GROUP = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")
HEADER = re.compile(r"^Group\s+Slack$|^-+$")


class FlowError(Exception):
    pass


def count_violations(report, log):
    """Violations in the detailed router's final DRC report, checked against the router's own total."""
    count = 0
    inside = False
    for line in report.splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
            inside = True
        elif line[0].isspace() and inside:
            continue
        else:
            raise FlowError(f"unexpected line in the DRC report: {line.strip()!r}")

    totals = ROUTER_TOTAL.findall(log)
    if not totals:
        raise FlowError("the routing log gives no final violation count")
    if int(totals[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations, the routing log's last count is {totals[-1]}")
    return count


def worst_slacks(report):
    """Worst slack in ns for each (corner, check), the least over the path groups of its table."""
    tables = {}
    current = None
    for line in report.splitlines():
        line = line.strip()
        if not line:
            continue
        section = SECTION.match(line)
        if section:
            corner, check = section.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise FlowError(f"unknown section {line!r}")
            if (corner, check) in tables:
                raise FlowError(f"section {line!r} appears twice")
            current = tables[(corner, check)] = {}
            continue
        if current is None:
            raise FlowError(f"line ahead of the first section: {line!r}")
        if HEADER.match(line):
            continue
        group = GROUP.match(line)
        if not group:
            raise FlowError(f"unexpected line in the slack report: {line!r}")
        current[group.group(1)] = float(group.group(2))

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            groups = tables.get((corner, check))
            if not groups:
                raise FlowError(f"no {check} slack at the {corner} corner")
            slacks[(corner, check)] = min(groups.values())
    return slacks


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow(workdir):
    log = workdir / "flow.log"
    with log.open("w") as output:
        done = subprocess.run(["bash", str(SCRIPT), str(workdir)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode} (log {log})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="run folder outside signoff (default build/flow)")
    parser.add_argument("--reuse", action="store_true", help="read the reports of an earlier run in the folder")
    args = parser.parse_args(argv)
    if args.workdir:
        workdir = Path(args.workdir)
    elif os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        workdir = ROOT / "build" / "flow"
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        if not args.reuse:
            run_flow(workdir)
        violations = count_violations(read_file(workdir / REPORTS / "5_route_drc.rpt"),
                                      read_file(workdir / LOGS / "5_2_route.log"))
        slacks = worst_slacks(read_file(workdir / REPORTS / "6_corners.rpt"))
    except FlowError as problem:
        print(f"flow bench could not run: {problem}", file=sys.stderr)
        return 1

    print(f"reports in {workdir / REPORTS}")
    print(f"violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
