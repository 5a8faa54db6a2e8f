import argparse
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
VIOLATION = re.compile(r"^violation type: (.+)$")
BOUNDS = re.compile(r"^\s+bbox = \(.+\) - \(.+\) on Layer \S+$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def worst_slack(path, kind):
    values = []
    for line in read_text(path).splitlines():
        match = SLACK.match(line.strip())
        if match is None:
            if line.strip():
                raise ReportError(f"{path}: unexpected line {line.strip()!r}")
            continue
        if match.group(1) != kind:
            raise ReportError(f"{path}: worst slack {match.group(1)} where {kind} was asked for")
        values.append(match.group(2))
    if len(values) != 1:
        raise ReportError(f"{path}: {len(values)} worst slack lines, expected exactly one")
    try:
        slack = float(values[0])
    except ValueError:
        raise ReportError(f"{path}: slack {values[0]!r} is not a number") from None
    # an unconstrained design reports INF
    if not math.isfinite(slack):
        raise ReportError(f"{path}: slack {values[0]} has no constrained path behind it")
    return values[0]


def router_violations(report_path, log_path):
    lines = read_text(report_path).splitlines()
    count = 0
    for number, line in enumerate(lines):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
            continue
        if line.startswith((" ", "\t")):
            continue
        raise ReportError(f"{report_path}:{number + 1}: unexpected line {line.strip()!r}")
    located = sum(1 for line in lines if BOUNDS.match(line))
    if located != count:
        raise ReportError(f"{report_path}: {count} violations but {located} boxes")

    # the router writes an empty report when clean, so its log must agree
    counts = ROUTER_COUNT.findall(read_text(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the detailed router")
    if int(counts[-1]) != count:
        raise ReportError(
            f"{report_path} lists {count} violations but {log_path} ends with {counts[-1]}")
    return count


def antenna_violations(log_path):
    text = read_text(log_path)
    nets = ANTENNA_NETS.findall(text)
    pins = ANTENNA_PINS.findall(text)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"{log_path}: expected one net and one pin count from check_antennas")
    if int(nets[0]) > int(pins[0]):
        raise ReportError(f"{log_path}: {nets[0]} violating nets but only {pins[0]} pins")
    return int(nets[0])


def figures(reports, results_log):
    reports = Path(reports)
    return {
        "setup_slack_ns": worst_slack(reports / "setup_slack.rpt", "max"),
        "hold_slack_ns": worst_slack(reports / "hold_slack.rpt", "min"),
        "drc_violations": router_violations(*results_log),
        "antenna_violations": antenna_violations(reports / "antenna.log"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("reports", help="folder of report.tcl's output")
    parser.add_argument("router_report", help="the detailed router's DRC report")
    parser.add_argument("router_log", help="the detailed router's log")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.reports, (arguments.router_report, arguments.router_log))
    except ReportError as error:
        print(f"read_reports: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
