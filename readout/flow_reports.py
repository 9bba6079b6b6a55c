# Flow slack and violations

import argparse
import json
import re
import sys
from pathlib import Path

from readout import ReadoutError
from readout.runlog import NUMBER

# Counts of the flow's own metrics: file, key, what it counts
FLOW_METRICS = (
    ("5_2_route.json", "detailedroute__route__drc_errors", "routing DRC"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets", "antenna nets"),
    ("5_3_fillcell.json", "design__violations", "placement after fill"),
    ("6_report.json", "finish__timing__drv__max_slew", "flow max slew"),
    ("6_report.json", "finish__timing__drv__max_cap", "flow max capacitance"),
    ("6_report.json", "finish__timing__drv__max_fanout", "flow max fanout"),
    ("6_report.json", "finish__timing__drv__setup_violation_count", "flow setup"),
    ("6_report.json", "finish__timing__drv__hold_violation_count", "flow hold"),
)

_SLACK = re.compile(r"worst slack (max|min)\s+(\S+)\s*")
_SECTION = re.compile(r"(begin|end) (check_setup|limit violations)\s*")
_PROBLEM = re.compile(r"\s*(Warning|Error)\b", re.I)


def read_text(path):
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise ReadoutError(f"cannot read {path}: {error.strerror or error}") from None


def timing(text, source="timing log"):
    """Worst setup slack, worst hold slack (ns) and violation count of one OpenSTA session of flow/timing.tcl."""
    slacks = {}
    sections = {}
    section = None

    for number, line in enumerate(text.splitlines(), start=1):
        marker = _SECTION.fullmatch(line)
        if marker:
            action, name = marker.groups()
            if action == "begin":
                if section is not None or name in sections:
                    raise ReadoutError(f"{source}: line {number} opens {name} out of turn")
                section = name
                sections[name] = 0
            else:
                if section != name:
                    raise ReadoutError(f"{source}: line {number} closes {name}, which is not open")
                section = None
            continue

        # inside a section every warning or violated limit is a violation
        if section == "check_setup":
            if _PROBLEM.match(line):
                sections[section] += 1
            continue
        if section == "limit violations":
            if "(VIOLATED)" in line:
                sections[section] += 1
            continue

        if _PROBLEM.match(line):
            raise ReadoutError(f"{source}: line {number} reports {line.strip()!r}")

        found = _SLACK.fullmatch(line)
        if found:
            side, value = found.groups()
            if side in slacks:
                raise ReadoutError(f"{source}: worst slack {side} is reported twice")
            if not re.fullmatch(NUMBER, value):
                raise ReadoutError(f"{source}: worst slack {side} is {value!r}, not a number")
            slacks[side] = float(value)

    if section is not None:
        raise ReadoutError(f"{source}: {section} is never closed")
    for side in ("max", "min"):
        if side not in slacks:
            raise ReadoutError(f"{source}: no worst slack {side}")
    for name in ("check_setup", "limit violations"):
        if name not in sections:
            raise ReadoutError(f"{source}: no {name} section")

    return slacks["max"], slacks["min"], sum(sections.values())


def worst_slack(setup, hold):
    """The worse of the setup and hold slacks."""
    return min(setup, hold)


def design_size(logs):
    """Cell count and area (um2) of the finished design, fill cells left out as the flow counts them."""
    path = Path(logs) / "6_report.json"
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReadoutError(f"{path} is not JSON: {error}") from None

    count = metrics.get("finish__design__instance__count")
    area = metrics.get("finish__design__instance__area")
    if not isinstance(count, int) or isinstance(count, bool) or count <= 0:
        raise ReadoutError(f"{path}: finish__design__instance__count is {count!r}, not a cell count")
    if not isinstance(area, (int, float)) or isinstance(area, bool) or not area > 0:
        raise ReadoutError(f"{path}: finish__design__instance__area is {area!r}, not an area")
    return count, float(area)


def route_drc_entries(text):
    """Violations listed in the detailed router's DRC report."""
    return sum(1 for line in text.splitlines() if re.match(r"\s*violation type:", line))


def flow_violations(reports, logs):
    """Violation counts by kind from the flow's metrics, checked against its DRC report."""
    reports, logs = Path(reports), Path(logs)
    metrics = {}
    counts = {}

    for name, key, what in FLOW_METRICS:
        if name not in metrics:
            try:
                metrics[name] = json.loads(read_text(logs / name))
            except json.JSONDecodeError as error:
                raise ReadoutError(f"{logs / name} is not JSON: {error}") from None
        value = metrics[name].get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReadoutError(f"{logs / name}: {key} is {value!r}, not a count")
        counts[what] = value

    # the router's own report must agree with its metric
    listed = route_drc_entries(read_text(reports / "5_route_drc.rpt"))
    if listed != counts["routing DRC"]:
        raise ReadoutError(f"{reports / '5_route_drc.rpt'} lists {listed} violations "
                           f"but the route metrics give {counts['routing DRC']}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack, violations and size of the routed sequencer.")
    parser.add_argument("--slow", type=Path, required=True, help="OpenSTA log at the slow corner, 1 MHz")
    parser.add_argument("--fast", type=Path, required=True, help="OpenSTA log at the fast corner, 1 MHz")
    parser.add_argument("--slow-10ns", type=Path, required=True, help="OpenSTA log at the slow corner, 10 ns clock")
    parser.add_argument("--fast-10ns", type=Path, required=True, help="OpenSTA log at the fast corner, 10 ns clock")
    parser.add_argument("--reports", type=Path, required=True, help="the flow's reports folder")
    parser.add_argument("--logs", type=Path, required=True, help="the flow's logs folder")
    args = parser.parse_args(argv)

    try:
        figures = {}
        violations = 0

        # Judge setup and hold at 1 MHz
        for corner, path in (("slow", args.slow), ("fast", args.fast)):
            setup, hold, count = timing(read_text(path), str(path))
            print(f"{corner}, 1 MHz: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns, "
                  f"{count} limit or constraint violations")
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
            figures[f"slack_{corner}_ns"] = worst_slack(setup, hold)
            violations += count

        # Show the logic depth on a 10 ns clock
        for corner, path in (("slow", args.slow_10ns), ("fast", args.fast_10ns)):
            setup, hold, count = timing(read_text(path), str(path))
            print(f"{corner}, 10 ns clock: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns, "
                  f"{count} limit or constraint violations")
            figures[f"setup_slack_10ns_{corner}_ns"] = setup

        for what, count in flow_violations(args.reports, args.logs).items():
            print(f"{what}: {count}")
            violations += count

        cells, area = design_size(args.logs)
    except ReadoutError as error:
        print(f"flow reports failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
