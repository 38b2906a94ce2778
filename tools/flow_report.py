#!/usr/bin/env python3
"""Figures of the routed control logic"""

import argparse
import pathlib
import re
import sys

FINISH_REPORT = "6_finish.rpt"
RESET_REPORT = "6_recovery_removal.rpt"
ROUTE_LOG = "5_2_route.log"
DRC_REPORT = "5_route_drc.rpt"
ANTENNA_REPORT = "drt_antennas.log"

CORNERS = {"slow", "fast"}

NUMBER = r"-?\d+(?:\.\d+)?"
WORST_SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
PATH_SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$")
CORNER = re.compile(r"^Corner: (\S+)$")
END_ROW = re.compile(rf"^\S+ \(\S+\)\s+{NUMBER}\s+{NUMBER}\s+({NUMBER}) \((?:MET|VIOLATED)\)$")
CHECK = re.compile(r"^Endpoint: \S+ \((\w+) check against .*\)$")
DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s+srcs:( \S+)+$")
DRC_BOX = re.compile(rf"^\s+bbox = \(({NUMBER}), ({NUMBER})\) - \(({NUMBER}), ({NUMBER})\) on Layer \S+$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")


class ReportError(ValueError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report is missing")
    return path.read_text(errors="replace").splitlines()


def sections(lines):
    found = {}
    title = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if (
            re.fullmatch(r"=+", line)
            and index + 2 < len(lines)
            and re.fullmatch(r"-+", lines[index + 2])
        ):
            title = lines[index + 1].strip()
            found[title] = []
            index += 3
            continue
        if title is not None:
            found[title].append(line)
        index += 1
    return found


def section(found, title, path):
    if title not in found:
        raise ReportError(f"{path}: section '{title}' is missing")
    return found[title]


def path_slacks(lines, title, path):
    slacks = []
    for line in lines:
        if "No paths found" in line:
            raise ReportError(f"{path}: '{title}' found no path")
        match = CORNER.match(line)
        if match and match.group(1) not in CORNERS:
            raise ReportError(f"{path}: '{title}' was timed at corner {match.group(1)}, not slow or fast")
        if "slack" in line:
            match = PATH_SLACK.match(line)
            if not match:
                raise ReportError(f"{path}: unparsed line in '{title}': {line.strip()}")
            slacks.append(float(match.group(1)))
    if not slacks:
        raise ReportError(f"{path}: '{title}' holds no slack")
    return slacks


def slacks(path):
    found = sections(read(path))

    # Worst setup slack over every path group
    worst = {}
    for line in section(found, "finish report_worst_slack", path):
        if not line.strip():
            continue
        match = WORST_SLACK.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unparsed line in 'finish report_worst_slack': {line.strip()}")
        worst[match.group(1)] = float(match.group(2))
    if "max" not in worst:
        raise ReportError(f"{path}: 'finish report_worst_slack' gives no worst max slack")

    # Worst path of each group, setup and hold
    title = "finish report_checks -path_delay max"
    setup = path_slacks(section(found, title, path), title, path)
    title = "finish report_checks -path_delay min"
    hold = path_slacks(section(found, title, path), title, path)

    return min([worst["max"]] + setup), min(hold + ([worst["min"]] if "min" in worst else []))


def reset_slacks(path):
    """Worst recovery and removal slack at the registers that the reset synchroniser releases."""
    found = sections(read(path))
    worst = {}
    for check in ("recovery", "removal"):
        for corner in sorted(CORNERS):
            title = f"finish {check} {corner}"
            lines = section(found, title, path)

            # Every endpoint, then the worst path in full
            endpoints = []
            for line in lines:
                match = END_ROW.match(line.strip())
                if match:
                    endpoints.append(float(match.group(1)))
                match = CORNER.match(line)
                if match and match.group(1) != corner:
                    raise ReportError(f"{path}: '{title}' was timed at corner {match.group(1)}")
                match = CHECK.match(line)
                if match and match.group(1) != check:
                    raise ReportError(f"{path}: '{title}' holds a {match.group(1)} check")
            if not endpoints:
                raise ReportError(f"{path}: '{title}' lists no {check} check")
            worst_path = min(path_slacks(lines, title, path))
            if abs(worst_path - min(endpoints)) > 0.005:
                raise ReportError(f"{path}: '{title}' gives {worst_path} on its worst path "
                                  f"and {min(endpoints)} on its endpoints")
            worst[check] = min(worst.get(check, worst_path), worst_path)
    return worst["recovery"], worst["removal"]


def last_count(lines, pattern, marker, path):
    count = None
    for line in lines:
        if marker not in line:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unparsed line: {line.strip()}")
        count = int(match.group(1))
    if count is None:
        raise ReportError(f"{path}: no line with '{marker}'")
    return count


def routing_violations(drc_path, log_path):
    entries = 0
    for line in read(drc_path):
        if not line.strip():
            continue
        if DRC_TYPE.match(line):
            entries += 1
        elif not (DRC_SOURCES.match(line) or DRC_BOX.match(line)):
            raise ReportError(f"{drc_path}: unparsed line: {line.strip()}")

    # The router's last count must agree with its report
    counted = last_count(read(log_path), ROUTE_COUNT, "Number of violations", log_path)
    if counted != entries:
        raise ReportError(f"{drc_path} lists {entries} violations, {log_path} counts {counted}")
    return entries


def antenna_violations(report_path, log_path):
    report = [line for line in read(report_path) if line.strip()]
    counted = last_count(read(log_path), ANTENNA_COUNT, "net violations", log_path)
    if counted == 0 and report:
        raise ReportError(f"{log_path} counts no antenna violation, but {report_path} lists some")
    if counted > 0 and not report:
        raise ReportError(f"{log_path} counts {counted} antenna violations, but {report_path} is empty")
    return counted


def figures(reports, logs):
    reports = pathlib.Path(reports)
    logs = pathlib.Path(logs)
    setup, hold = slacks(reports / FINISH_REPORT)
    recovery, removal = reset_slacks(reports / RESET_REPORT)
    routing = routing_violations(reports / DRC_REPORT, logs / ROUTE_LOG)
    antennas = antenna_violations(reports / ANTENNA_REPORT, logs / ROUTE_LOG)
    # The rows read recovery with setup and removal with hold
    return {
        "setup_slack_ns": min(setup, recovery),
        "hold_slack_ns": min(hold, removal),
        "recovery_slack_ns": recovery,
        "removal_slack_ns": removal,
        "violations": routing + antennas,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="ORFS reports folder of the design")
    parser.add_argument("--logs", required=True, help="ORFS logs folder of the design")
    args = parser.parse_args()

    try:
        values = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {values['setup_slack_ns']:.2f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.2f}")
    print(f"recovery_slack_ns = {values['recovery_slack_ns']:.2f}")
    print(f"removal_slack_ns = {values['removal_slack_ns']:.2f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
