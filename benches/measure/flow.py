"""Figures of the tester logic's routed flow run."""
import argparse
import json
import math
import os
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Counted violations: the detailed router's DRC report (checked against its own metric), the nets
# that break the antenna rule after the router's last repair, and the final report's electrical
# violators. Setup and hold violators are left out, because the two slack figures judge them.
ROUTE_DRC = "detailedroute__route__drc_errors"
ANTENNA = "detailedroute__antenna__violating__nets"
ELECTRICAL = {
    "max slew": "finish__timing__drv__max_slew",
    "max capacitance": "finish__timing__drv__max_cap",
    "max fanout": "finish__timing__drv__max_fanout",
}

# OpenSTA gives 1e30 for a check with no path
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def read_slacks(path):
    """{(corner, check): slack in ns} from the routed timing session's summary."""
    unit = None
    constrained = None
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "time_unit" and len(words) == 2:
            unit = words[1]
        elif words[0] == "check_setup" and len(words) == 2:
            constrained = words[1]
        elif words[0] == "slack" and len(words) == 4 and words[1] in CORNERS and words[2] in CHECKS:
            key = (words[1], words[2])
            if key in slacks:
                raise FlowError(f"{path}:{number}: {words[1]} {words[2]} slack given twice")
            try:
                value = float(words[3])
            except ValueError:
                raise FlowError(f"{path}:{number}: slack {words[3]!r} is not a number") from None
            if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
                raise FlowError(f"{path}:{number}: no {words[2]} path was timed at {words[1]}")
            slacks[key] = value
        else:
            raise FlowError(f"{path}:{number}: unexpected line {line.strip()!r}")

    if unit != "ns":
        raise FlowError(f"{path}: time unit {unit or 'missing'}, expected ns")
    if constrained != "clean":
        raise FlowError(f"{path}: check_setup found an unconstrained or unclocked path, see the timing log")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """(slack, corner) of the corner with the least slack for that check."""
    return min((slacks[(corner, check)], corner) for corner in CORNERS)


def count_route_drc(path):
    """Entries of the detailed router's DRC report, which is empty when routing is clean."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise FlowError(f"{path}:{number}: unexpected line {line.strip()!r}")
    return count


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def count_metric(metrics, key, path):
    value = metrics.get(key)
    if value is None:
        raise FlowError(f"{path}: no metric {key}")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: metric {key} is {value!r}, not a count")
    return value


def count_violations(reports, logs):
    """(total, {kind: count}) over the routed result."""
    drc_report = os.path.join(reports, "5_route_drc.rpt")
    route_json = os.path.join(logs, "5_2_route.json")
    final_json = os.path.join(logs, "6_report.json")

    # Route DRC, checked against the router's own count
    found = {"route DRC": count_route_drc(drc_report)}
    route = read_metrics(route_json)
    claimed = count_metric(route, ROUTE_DRC, route_json)
    if claimed != found["route DRC"]:
        raise FlowError(f"{drc_report} lists {found['route DRC']} violations, but {route_json} says {claimed}")

    # Antenna nets after the last repair
    found["antenna"] = count_metric(route, ANTENNA, route_json)

    # Electrical violators of the final report
    final = read_metrics(final_json)
    for kind, key in ELECTRICAL.items():
        found[kind] = count_metric(final, key, final_json)
    return sum(found.values()), found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder, with its metrics")
    parser.add_argument("--slack", help="the routed timing summary (default: 7_routed_slack.txt in --reports)")
    args = parser.parse_args(argv)
    slack_path = args.slack or os.path.join(args.reports, "7_routed_slack.txt")
    try:
        slacks = read_slacks(slack_path)
        setup, setup_corner = worst(slacks, "setup")
        hold, hold_corner = worst(slacks, "hold")
        total, found = count_violations(args.reports, args.logs)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {total}")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
    print("flow: violations " + ", ".join(f"{count} {kind}" for kind, count in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
