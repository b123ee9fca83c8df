import argparse
import json
import math
import re
import sys
from pathlib import Path

from .waves import MeasureError

ROUTE_METRICS = Path("logs/ihp-sg13g2/kispdh_sequencer/base/5_2_route.json")
ROUTE = [("route_violations", "detailedroute__route__drc_errors"),
         ("route_antenna_nets", "detailedroute__antenna__violating__nets")]
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")

# printed name, corner, name in that corner's log
CORNER_FIGURES = [
    ("setup_slack_ns", "slow", "setup_slack_slow_ns"),
    ("hold_slack_ns", "fast", "hold_slack_fast_ns"),
    ("setup_slack_fast_ns", "fast", "setup_slack_fast_ns"),
    ("hold_slack_slow_ns", "slow", "hold_slack_slow_ns"),
    ("logic_power_uw", "typ", "logic_power_typ_uw"),
    ("logic_power_slow_uw", "slow", "logic_power_slow_uw"),
    ("logic_power_fast_uw", "fast", "logic_power_fast_uw"),
    ("cell_count", "typ", "cell_count"),
    ("cell_area_um2", "typ", "cell_area_um2"),
    ("die_area_um2", "typ", "die_area_um2"),
]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {text!r}")
    return value


def route(path):
    """Violations left by detailed routing, from the flow's own metrics."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None
    found = {}
    for name, key in ROUTE:
        if key not in metrics:
            raise MeasureError(f"{path} has no {key}")
        value = number(str(metrics[key]), key)
        if value != int(value) or value < 0:
            raise MeasureError(f"{key} is not a count: {metrics[key]!r}")
        found[name] = int(value)
    return found


def corner(path):
    """The 'name = number' lines of one corner's openroad session."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = number(match[2], f"{match[1]} in {path}")
    return found


def figures(work):
    work = Path(work)
    found = route(work / ROUTE_METRICS)
    logs = {}
    for name, where, key in CORNER_FIGURES:
        if where not in logs:
            logs[where] = corner(work / f"report_{where}.log")
        if key not in logs[where]:
            raise MeasureError(f"no {key} in {work / f'report_{where}.log'}")
        found[name] = logs[where][key]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kispdh.flow", description="Figures of the sequencer's flow.")
    parser.add_argument("work", type=Path, help="the flow's work folder (build/flow)")
    options = parser.parse_args(argv)
    try:
        found = figures(options.work)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
