"""Figures of a finished flow run, read from its own reports.

Sources:
- violations: detailedroute__route__drc_errors in the route stage's metrics (logs/.../5_2_route.json),
  the count left after the last detailed-routing iteration
- setup_slack_ns: the slow corner's report from corner_sta.tcl (reports/.../6_corner_slow.rpt),
  worst slack over every max_delay/setup group (recovery included)
- hold_slack_ns: the fast corner's report (reports/.../6_corner_fast.rpt), worst slack over every
  min_delay/hold group (removal included)
- cpu_s: the lines of user and system seconds that run.sh appends for make and for each corner session
"""

import json
import math
import re
import sys
from pathlib import Path

DRC_KEY = "detailedroute__route__drc_errors"

SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
HEADER_LINES = {"Required Actual", "Endpoint Delay Delay Slack"}
RULE = re.compile(r"^-+$")
NUMBER = r"(-?\d+\.\d+)"
ROW = re.compile(rf"^(\S+) \((\S+)\) +{NUMBER} +{NUMBER} +{NUMBER} \((MET|VIOLATED)\)$")
CPU_LINE = re.compile(r"^([a-z_]+) (\d+\.\d+) (\d+\.\d+)$")

# Four digits in the report, so the difference of two rounded figures may be off by one in the last
ROUNDING_NS = 2.5e-4


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text()


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or DRC_KEY not in metrics:
        raise ReportError(f"{path}: no {DRC_KEY}")
    count = metrics[DRC_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: {DRC_KEY} is {count!r}, not a count")
    return count


def corner_slacks(path, corner):
    """Worst setup and hold slack of one corner's report, each None when it has no such group."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise ReportError(f"{path}: does not begin with 'corner {corner}'")

    worst = {"max_delay/setup": None, "min_delay/hold": None}
    kind = None
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        where = f"{path}:{number}"
        if not text or RULE.match(text) or " ".join(text.split()) in HEADER_LINES:
            continue
        section = SECTION.match(text)
        if section:
            kind = section.group(1)
            continue
        row = ROW.match(text)
        if not row or kind is None:
            raise ReportError(f"{where}: unreadable line: {text}")
        required, actual, slack = (float(value) for value in row.group(3, 4, 5))
        expected = required - actual if kind == "max_delay/setup" else actual - required
        met = row.group(6) == "MET"
        if abs(expected - slack) > ROUNDING_NS or (abs(slack) > ROUNDING_NS and met != (slack > 0)):
            raise ReportError(f"{where}: slack {slack} does not follow from its delays")
        if worst[kind] is None or slack < worst[kind]:
            worst[kind] = slack
    return worst["max_delay/setup"], worst["min_delay/hold"]


def cpu_seconds(path):
    total = 0.0
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise ReportError(f"{path}: no CPU times")
    for number, line in enumerate(lines, start=1):
        match = CPU_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line: {line.strip()}")
        total += float(match.group(2)) + float(match.group(3))
    if not math.isfinite(total):
        raise ReportError(f"{path}: CPU time is not finite")
    return total


def figures(route_metrics, slow_report, fast_report, cpu_times):
    violations = route_violations(route_metrics)
    setup, _ = corner_slacks(slow_report, "slow")
    _, hold = corner_slacks(fast_report, "fast")
    if setup is None:
        raise ReportError(f"{slow_report}: no max_delay/setup group")
    if hold is None:
        raise ReportError(f"{fast_report}: no min_delay/hold group")
    return {
        "violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "cpu_s": cpu_seconds(cpu_times),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: report.py ROUTE_METRICS SLOW_REPORT FAST_REPORT CPU_TIMES", file=sys.stderr)
        return 2
    try:
        result = figures(*argv)
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
