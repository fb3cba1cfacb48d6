#!/usr/bin/env python3
"""Slack and violations of the routed tdc_ctrl, from the readouts of scripts/ctrl_flow/figures.tcl."""

import argparse
import math
import sys
from pathlib import Path

TIMING_KEYS = {
    "corner": str,
    "check_setup_lines": int,
    "setup_slack_ns": float,
    "hold_slack_ns": float,
    "max_slew_violations": int,
    "max_capacitance_violations": int,
    "max_fanout_violations": int,
}
ROUTE_KEYS = {"drc_report": str, "antenna_violations": int, "routed": int}
ELECTRICAL = ["max_slew_violations", "max_capacitance_violations", "max_fanout_violations"]


class ReadoutError(Exception):
    pass


def read_readout(path, keys):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReadoutError(f"cannot read {path}: {error.strerror}") from None

    found = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "ctrl_flow":
            continue
        if len(words) != 3:
            raise ReadoutError(f"{path}:{number}: cannot read '{line.strip()}'")
        key, value = words[1], words[2]
        if key == "end":
            ended = True
            continue
        if key not in keys:
            raise ReadoutError(f"{path}:{number}: unknown figure {key}")
        if key in found:
            raise ReadoutError(f"{path}:{number}: {key} is given twice")
        try:
            found[key] = keys[key](value)
        except ValueError:
            raise ReadoutError(f"{path}:{number}: {key} is '{value}', not a number") from None
        # OpenSTA gives an infinite slack, as inf or 1e30 s, when no path is timed
        if keys[key] is float and not (math.isfinite(found[key]) and abs(found[key]) < 1e6):
            raise ReadoutError(f"{path}:{number}: {key} is {value}, so no path was timed")
        if keys[key] is int and found[key] < 0:
            raise ReadoutError(f"{path}:{number}: {key} is negative")

    if not ended:
        raise ReadoutError(f"{path}: the readout stopped before its end")
    missing = [key for key in keys if key not in found]
    if missing:
        raise ReadoutError(f"{path}: no {', '.join(missing)}")
    return found


def count_drc(path):
    """Violations in a TritonRoute DRC report; an empty report is a clean layout."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReadoutError(f"cannot read the DRC report {path}: {error.strerror}") from None
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise ReadoutError(f"{path}:{number}: cannot read '{line.strip()}'")
    return count


def figures(slow_log, fast_log, route_log):
    corners = {}
    for name, log in (("slow", slow_log), ("fast", fast_log)):
        readout = read_readout(log, TIMING_KEYS)
        if readout["corner"] != name:
            raise ReadoutError(f"{log}: timed at corner {readout['corner']}, expected {name}")
        if readout["check_setup_lines"]:
            raise ReadoutError(f"{log}: check_setup finds unclocked or unconstrained paths at {name}")
        corners[name] = readout

    route = read_readout(route_log, ROUTE_KEYS)
    drc = count_drc(Path(route_log).parent / route["drc_report"])
    unrouted = 0 if route["routed"] else 1
    electrical = {key: [corners[name][key] for name in corners] for key in ELECTRICAL}

    # The specification asks for no negative slack at either corner, so each figure is
    # the worse of the two, normally setup at slow and hold at fast.
    setup = min(corners, key=lambda name: corners[name]["setup_slack_ns"])
    hold = min(corners, key=lambda name: corners[name]["hold_slack_ns"])
    notes = [
        "setup slack " + ", ".join(f"{name} {corners[name]['setup_slack_ns']:.4f} ns" for name in corners),
        "hold slack " + ", ".join(f"{name} {corners[name]['hold_slack_ns']:.4f} ns" for name in corners),
        f"violations: DRC {drc}, antenna {route['antenna_violations']}, unrouted {unrouted}, "
        + ", ".join(f"{key.replace('_violations', '').replace('_', ' ')} {'/'.join(map(str, counts))}"
                    for key, counts in electrical.items()) + " (slow/fast)",
    ]
    result = {
        "setup_slack_ns": corners[setup]["setup_slack_ns"],
        "hold_slack_ns": corners[hold]["hold_slack_ns"],
        "violations": drc + route["antenna_violations"] + unrouted
        + sum(sum(counts) for counts in electrical.values()),
    }
    return result, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("slow_log")
    parser.add_argument("fast_log")
    parser.add_argument("route_log")
    args = parser.parse_args(argv)
    try:
        result, notes = figures(args.slow_log, args.fast_log, args.route_log)
    except ReadoutError as error:
        print(f"flow_slack: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"flow_slack: {note}", file=sys.stderr)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
