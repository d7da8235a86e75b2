"""Slack and violations of ticab_cal, routed by the OpenROAD flow."""

import json
import math
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "flow"
RUN = "sky130hd/ticab_cal/base"

HEADER = re.compile(r"^=+\n(\S.*)\n-+$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_MAX = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"Found (\d+) net violations\.")

# Power-down report at the hot fast corner, whose Liberty is characterised at 1.95 V
POWER_LIBRARY = "sky130_fd_sc_hd__ff_100C_1v95"
POWER_SUPPLY_V = 1.95
NUMBER = r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)"
POWER_HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total\s+" + r"\s+".join([NUMBER] * 4) + r"\s+100\.0%\s*$", re.MULTILINE)


def sections(report, stage="finish"):
    """Body of each section of a report_metrics report, by title without the stage."""
    found = {}
    headers = list(HEADER.finditer(report))
    for index, header in enumerate(headers):
        title = header.group(1).strip()
        if not title.startswith(stage + " "):
            raise ValueError(f"section '{title}' is not of stage {stage}")
        end = headers[index + 1].start() if index + 1 < len(headers) else len(report)
        found[title[len(stage) + 1:]] = report[header.end():end]
    return found


def path_slacks(body):
    """Slack of every path that a report_checks section lists."""
    slacks = []
    for line in body.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ValueError(f"unparsed slack line: {line.strip()}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ValueError(f"slack {value} is marked {match.group(2)}")
        slacks.append(value)
    return slacks


def worst_slack(report, metrics, kind):
    """Worst setup (max) or hold (min) slack in ns, from the finish report and the flow's metrics."""
    delay = {"setup": "max", "hold": "min"}[kind]
    found = sections(report)
    main = f"report_checks -path_delay {delay}"
    if main not in found:
        raise ValueError(f"no section '{main}' in the finish report")
    slacks = path_slacks(found[main])
    if not slacks:
        raise ValueError(f"section '{main}' lists no path")

    # Take the lowest of these paths, the register-to-register ones, the summary line and the metric
    slacks += path_slacks(found.get(f"{main} reg to reg", ""))
    if kind == "setup":
        summary = WORST_MAX.findall(found.get("report_worst_slack", ""))
        if len(summary) != 1:
            raise ValueError("no single 'worst slack max' line in the finish report")
        slacks.append(float(summary[0]))

    key = f"finish__timing__{kind}__ws"
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"metric {key} is missing or not a number")
    slacks.append(float(value))
    return min(slacks)


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its DRC report and its log."""
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise ValueError("the route log has no 'Number of violations' line")
    return max(listed, int(counts[-1]))


def antenna_violations(route_log):
    """Nets that break the antenna rule after routing."""
    counts = ANTENNA_COUNT.findall(route_log)
    if not counts:
        raise ValueError("the route log has no antenna check")
    return int(counts[-1])


def drc_violations(database, count):
    """Items of the platform's KLayout DRC, from its database and the flow's count of them."""
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise ValueError(f"DRC database is garbled: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise ValueError("DRC database has no categories or items")
    if not re.fullmatch(r"\s*\d+\s*", count):
        raise ValueError(f"DRC count is not a number: {count.strip()[:40]!r}")
    return max(len(items.findall("item")), int(count))


def power_down_current(report):
    """Current from dvdd in power-down, in uA: the whole and its leakage part, from the power report."""
    libraries = re.findall(r"^library (\S+)\s*$", report, re.MULTILINE)
    if libraries != [POWER_LIBRARY]:
        raise ValueError(f"the power report names {libraries or 'no library'}, not {POWER_LIBRARY}")
    if not POWER_HEADER.search(report):
        raise ValueError("the power report has no table header")
    totals = POWER_TOTAL.findall(report)
    if len(totals) != 1:
        raise ValueError(f"{len(totals)} Total lines in the power report, not 1")
    internal, switching, leakage, total = (float(value) for value in totals[0])
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise ValueError(f"negative or zero power in the report's Total line: {totals[0]}")

    # The report rounds each column to three digits
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise ValueError(f"the power report's columns do not add up to its total {total:g} W")
    return total / POWER_SUPPLY_V * 1e6, leakage / POWER_SUPPLY_V * 1e6


def read(path):
    """Text of one report, which must exist."""
    if not path.is_file():
        raise ValueError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} is missing")
    return path.read_text()


def figures(out):
    """Setup and hold slack, the violation counts and the power-down current of one finished run."""
    reports = out / "reports" / RUN
    logs = out / "logs" / RUN
    report = read(reports / "6_finish.rpt")
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise ValueError(f"6_report.json is garbled: {error}") from None
    route_log = read(logs / "5_2_route.log")
    counts = {
        "route": route_violations(read(reports / "5_route_drc.rpt"), route_log),
        "antenna": antenna_violations(route_log),
        "drc": drc_violations(read(reports / "6_drc.lyrdb"), read(reports / "6_drc_count.rpt")),
    }
    current = power_down_current(read(reports / "power_down.rpt"))
    return worst_slack(report, metrics, "setup"), worst_slack(report, metrics, "hold"), counts, current


def main(argv):
    # Parse the last run only, with --reports
    if argv not in ([], ["--reports"]):
        print("usage: python3 -m ticab.flow [--reports]", file=sys.stderr)
        return 2
    if not argv:
        print("flow: running flow/run.sh", flush=True)
        if subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT).returncode != 0:
            print("flow: the flow failed", file=sys.stderr)
            return 1
    try:
        setup, hold, counts, (current, leakage) = figures(OUT)
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("flow: violations " + ", ".join(f"{name} {value}" for name, value in counts.items()))
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {sum(counts.values())}")
    print(f"pd_current_ua = {current:.3f}")
    print(f"pd_leakage_ua = {leakage:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
