"""Slack and violation figures of the logic's OpenROAD flow, from its own reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

RULE = re.compile(r"^=+\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA prints an infinite slack as about 1e30 when no path is timed
UNTIMED_NS = 1e20

SLACKS = {
    "setup_slack_ns": "finish worst setup slack slow",
    "hold_slack_ns": "finish worst hold slack fast",
}

TIMING_COUNTS = {
    "max_slew_violations": ("finish max_slew_violation_count", "max slew violation count"),
    "max_fanout_violations": ("finish max_fanout_violation_count", "max fanout violation count"),
    "max_cap_violations": ("finish max_cap_violation_count", "max cap violation count"),
    "setup_violations": ("finish setup_violation_count", "setup violation count"),
    "hold_violations": ("finish hold_violation_count", "hold violation count"),
}

ROUTE_COUNTS = {
    "route_drc_errors": "detailedroute__route__drc_errors",
    "antenna_nets": "detailedroute__antenna__violating__nets",
    "antenna_pins": "detailedroute__antenna__violating__pins",
}


class FlowReportError(Exception):
    pass


def sections(text):
    """Map each section title of a flow report to its body.

    A section is a rule of '=', a title line, a rule of '-' and the body up to
    the next rule of '='.
    """
    found = {}
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if RULE.match(line)]
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(lines)
        block = lines[start + 1:end]
        if len(block) < 2 or not re.match(r"^-+\s*$", block[1]):
            continue
        title = block[0].strip()
        body = "\n".join(block[2:]).strip()
        if title in found and found[title] != body:
            raise FlowReportError(f"section '{title}' appears twice with different contents")
        found[title] = body
    return found


def read_text(path):
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def section(found, title, path):
    if title not in found:
        raise FlowReportError(f"no section '{title}' in {path}")
    return found[title]


def slack(found, title, path):
    body = section(found, title, path)
    first = body.splitlines()[0].strip() if body else ""
    if not re.fullmatch(NUMBER, first):
        raise FlowReportError(f"section '{title}' of {path} holds no slack: {first!r}")
    value = float(first)
    if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
        raise FlowReportError(f"section '{title}' of {path} times no path: {first}")
    return value


def count(found, title, label, path):
    body = section(found, title, path)
    match = re.search(rf"^{re.escape(label)}\s+(\d+)\s*$", body, re.M)
    if not match:
        raise FlowReportError(f"section '{title}' of {path} holds no count")
    return int(match.group(1))


def route_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"garbled metrics {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"garbled metrics {path}: not an object")
    counts = {}
    for name, key in ROUTE_COUNTS.items():
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowReportError(f"no count {key} in {path}")
        counts[name] = value
    return counts


def klayout_count(path):
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowReportError(f"garbled DRC count in {path}: {text[:40]!r}")
    return int(text)


def design_folder(work, kind):
    """The one design folder that the flow wrote under work/kind."""
    folders = sorted(path for path in (work / kind).glob("*/*/*") if path.is_dir())
    if len(folders) != 1:
        raise FlowReportError(f"expected one design under {work / kind}, found {len(folders)}")
    return folders[0]


def figures(work):
    work = Path(work)
    reports = design_folder(work, "reports")
    logs = design_folder(work, "logs")

    corners_path = reports / "6_corners.rpt"
    corners = sections(read_text(corners_path))
    result = {name: slack(corners, title, corners_path) for name, title in SLACKS.items()}

    finish_path = reports / "6_finish.rpt"
    finish = sections(read_text(finish_path))
    counts = {name: count(finish, title, label, finish_path)
              for name, (title, label) in TIMING_COUNTS.items()}
    counts.update(route_metrics(logs / "5_2_route.json"))
    counts["klayout_drc_errors"] = klayout_count(reports / "6_drc_count.rpt")

    result.update(counts)
    result["violations"] = sum(counts.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME, such as build/flow/orfs")
    args = parser.parse_args(argv)
    try:
        result = figures(args.work)
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
