import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None


def metric_count(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


# the detailed router writes three lines for each violation, and nothing when clean
ROUTE_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs: .*"),
    re.compile(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+"),
)


def route_drc_count(path):
    count = 0
    expected = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if not ROUTE_LINES[expected].fullmatch(line):
            raise ReportError(f"{path}:{number}: unexpected line {line.strip()!r}")
        if expected == 0:
            count += 1
        expected = (expected + 1) % len(ROUTE_LINES)
    if expected:
        raise ReportError(f"{path}: last violation is cut short")
    return count


def antenna_count(path):
    return metric_count(read_metrics(path), "detailedroute__antenna__violating__nets", path)


def final_drv_count(path):
    metrics = read_metrics(path)
    return sum(metric_count(metrics, f"finish__timing__drv__{name}", path) for name in ("max_slew", "max_cap", "max_fanout"))


def klayout_drc_count(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: no items section")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise ReportError(f"{path}: multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


# register names of the mapped netlist, to catch a design optimised away
def registers(path, groups):
    names = set(re.findall(r"^\s*sky130_fd_sc_hd__df\w+\s+\\?([A-Za-z_]\w*)", read_text(path), re.MULTILINE))
    missing = [group for group in groups if group not in names]
    if missing:
        raise ReportError(f"{path}: no registers {', '.join(missing)}")
    return names


CORNER_KEYS = {
    "corner": str,
    "unannotated_drivers": int,
    "setup_issues": int,
    "slew_violations": int,
    "capacitance_violations": int,
    "fanout_violations": int,
    "setup_ns": float,
    "hold_ns": float,
}


def corner_figures(path, corner):
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in CORNER_KEYS:
            continue
        name, text = match.groups()
        if name in figures:
            raise ReportError(f"{path}: {name} printed twice")
        try:
            value = CORNER_KEYS[name](text)
        except ValueError:
            raise ReportError(f"{path}: {name} = {text!r} is not a number") from None
        if isinstance(value, float) and not math.isfinite(value):
            raise ReportError(f"{path}: {name} = {text}, so no path was timed")
        figures[name] = value
    missing = [name for name in CORNER_KEYS if name not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    if figures["corner"] != corner:
        raise ReportError(f"{path}: corner {figures['corner']}, not {corner}")
    if figures["unannotated_drivers"]:
        raise ReportError(f"{path}: {figures['unannotated_drivers']} drivers without parasitics")
    if figures["setup_issues"]:
        raise ReportError(f"{path}: check_setup reports {figures['setup_issues']} lines")
    return figures


def corner_drv_count(figures):
    return figures["slew_violations"] + figures["capacitance_violations"] + figures["fanout_violations"]


def worst_slack(figures):
    return min(figures["setup_ns"], figures["hold_ns"])


def summary(arguments):
    registers(arguments.netlist, arguments.registers.split(","))
    slow = corner_figures(arguments.slow, "slow")
    fast = corner_figures(arguments.fast, "fast")
    violations = (
        route_drc_count(arguments.route_drc)
        + antenna_count(arguments.route_metrics)
        + klayout_drc_count(arguments.klayout_drc)
        + final_drv_count(arguments.final_metrics)
        + corner_drv_count(slow)
        + corner_drv_count(fast)
    )
    return [
        f"violations = {violations}",
        f"slack_slow_ns = {worst_slack(slow):.4f}",
        f"slack_fast_ns = {worst_slack(fast):.4f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--klayout-drc", required=True)
    parser.add_argument("--final-metrics", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--registers", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    arguments = parser.parse_args(argv)
    try:
        lines = summary(arguments)
    except ReportError as error:
        print(f"flow_reports: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
