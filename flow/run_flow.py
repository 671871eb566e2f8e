#!/usr/bin/env python3
"""eis_seq through OpenROAD"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
RULE = re.compile(r"^=+$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")


class ReportError(Exception):
    pass


def report_section(text, title):
    """Return the lines under one titled section of an ORFS metrics report."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title and index > 0 and RULE.match(lines[index - 1].strip()):
            body = []
            for following in lines[index + 2:]:
                if RULE.match(following.strip()):
                    break
                body.append(following)
            return body
    raise ReportError(f"no section '{title}'")


def path_slacks(lines, title):
    """Return (corner, slack) for every path that a report_checks section lists."""
    paths = []
    corner = None
    for line in lines:
        if line.startswith("Startpoint:"):
            if corner is not None:
                raise ReportError(f"a path in '{title}' has no slack")
            corner = ""
        elif line.startswith("Corner:"):
            if corner != "":
                raise ReportError(f"a corner in '{title}' stands outside a path")
            corner = line.split(":", 1)[1].strip()
            if corner not in CORNERS:
                raise ReportError(f"unknown corner '{corner}' in '{title}'")
        elif "slack (" in line:
            match = SLACK.match(line)
            if match is None:
                raise ReportError(f"unreadable slack in '{title}': {line.strip()}")
            if not corner:
                raise ReportError(f"a slack in '{title}' has no corner")
            slack = float(match.group(1))

            # Keep a violated path negative when the report rounds it to -0.00
            if match.group(2) == "VIOLATED" and slack >= 0:
                slack = -0.01
            paths.append((corner, slack))
            corner = None
    if corner is not None:
        raise ReportError(f"the last path in '{title}' has no slack")
    if not paths:
        raise ReportError(f"no paths in '{title}'")
    return paths


def worst_slacks(report):
    """Return the worst setup and hold slack over both corners, with each corner's worst."""
    text = report.read_text()
    result = {}
    for check, delay in (("setup", "max"), ("hold", "min")):
        title = f"finish report_checks -path_delay {delay}"
        paths = path_slacks(report_section(text, title), title)
        by_corner = {}
        for corner, slack in paths:
            by_corner[corner] = min(slack, by_corner.get(corner, slack))
        result[check] = (min(by_corner.values()), by_corner)

    # Cross-check the setup figure against the timer's own worst slack
    summary = report_section(text, "finish report_worst_slack")
    found = [re.fullmatch(r"worst slack max (-?\d+(?:\.\d+)?)", line.strip()) for line in summary]
    found = [float(match.group(1)) for match in found if match]
    if len(found) != 1:
        raise ReportError("no single 'worst slack max' line")
    if abs(found[0] - result["setup"][0]) > 0.011:
        raise ReportError(f"worst slack max {found[0]} disagrees with the paths' {result['setup'][0]}")
    return result


def route_violations(log, drc_report):
    """Return the violation count after detailed routing, checked against its DRC report."""
    counts = []
    for line in log.read_text().splitlines():
        match = VIOLATIONS.search(line)
        if match:
            if not match.group(1).isdigit():
                raise ReportError(f"unreadable violation count: {line.strip()}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"no violation count in {log.name}")
    listed = sum(1 for line in drc_report.read_text().splitlines() if line.startswith("violation type:"))
    if listed != counts[-1]:
        raise ReportError(f"{log.name} reports {counts[-1]} violations, {drc_report.name} lists {listed}")
    return counts[-1]


def run_flow(flow_home, work, cores, log_path):
    """Run the stock flow to its final report, printing each stage as it starts."""
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    print("running " + " ".join(command), flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                print(f"  stage {stage.group(2)}", flush=True)
        return process.wait()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "flow")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    results = work / "results" / "ihp-sg13g2" / "eis_seq" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "eis_seq" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "eis_seq" / "base"

    # Check tools and settings
    if not args.reports_only:
        flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        if not (flow_home / "Makefile").is_file():
            print(f"missing flow: no Makefile in {flow_home}")
            return 1
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                print(f"missing tool: {tool}")
                return 1
        if not os.environ.get("PDK_ROOT"):
            print("missing kit: PDK_ROOT is not set")
            return 1
        cores = os.environ.get("NUM_CORES", "2")
        if not cores.isdigit() or int(cores) < 1:
            print(f"NUM_CORES must be a whole number, not '{cores}'")
            return 1

        # Run the flow
        work.mkdir(parents=True, exist_ok=True)
        status = run_flow(flow_home, work, cores, work / "flow.log")
        if status != 0:
            print(f"the flow failed with status {status}, see {work / 'flow.log'}")
            return 1

    # Read the routed design's reports
    try:
        if not (results / "6_final.v").is_file():
            raise ReportError(f"no final netlist in {results}")
        slacks = worst_slacks(reports / "6_finish.rpt")
        violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    except (ReportError, OSError) as error:
        print(f"flow reports unreadable: {error}")
        return 1
    for check in ("setup", "hold"):
        corners = ", ".join(f"{corner} {value:.2f}" for corner, value in sorted(slacks[check][1].items()))
        print(f"worst {check} paths: {corners}")
    print(f"setup_slack_ns = {slacks['setup'][0]:.2f}")
    print(f"hold_slack_ns = {slacks['hold'][0]:.2f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
