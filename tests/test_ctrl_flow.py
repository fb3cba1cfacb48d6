import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARSER = ROOT / "scripts" / "flow_slack.py"
FLOW = ROOT / "scripts" / "ctrl_flow.sh"
CASES = ROOT / "tests" / "cases" / "ctrl_flow"


def parse(slow, fast, route="route.log"):
    return subprocess.run(
        [sys.executable, str(PARSER), str(CASES / slow), str(CASES / fast), str(CASES / route)],
        capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["setup_slack_ns", "hold_slack_ns", "violations"]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_clean_run():
    # setup binds at slow and hold at fast, as in the flow's own run
    assert figures(parse("slow.log", "fast.log")) == {
        "setup_slack_ns": 0.8228, "hold_slack_ns": 0.155, "violations": 0}


def test_worse_corner_in_either_order():
    # here setup binds at fast and hold at slow, both negative
    assert figures(parse("slow_hold_worse.log", "fast_setup_worse.log")) == {
        "setup_slack_ns": -0.25, "hold_slack_ns": -0.125, "violations": 0}


def test_violations_add_up():
    # DRC 2, antenna 1, unrouted 1, slew 8 (slow), capacitance 16 (fast), fanout 32 (slow)
    result = figures(parse("slow_electrical.log", "fast_electrical.log", "route_dirty.log"))
    assert result["violations"] == 60
    assert "DRC 2, antenna 1, unrouted 1" in parse("slow_electrical.log", "fast_electrical.log",
                                                   "route_dirty.log").stderr


@pytest.mark.parametrize("slow, fast, route, message", [
    ("no_such.log", "fast.log", "route.log", "cannot read"),
    ("truncated.log", "fast.log", "route.log", "stopped before its end"),
    ("garbled.log", "fast.log", "route.log", "setup_slack_ns is '0.82x8', not a number"),
    ("twice.log", "fast.log", "route.log", "hold_slack_ns is given twice"),
    ("missing_figure.log", "fast.log", "route.log", "no max_fanout_violations"),
    ("unbounded.log", "fast.log", "route.log", "so no path was timed"),
    ("unconstrained.log", "fast.log", "route.log", "unclocked or unconstrained paths at slow"),
    ("wrong_corner.log", "fast.log", "route.log", "timed at corner fast, expected slow"),
    ("slow.log", "slow.log", "route.log", "timed at corner slow, expected fast"),
    ("slow.log", "fast.log", "route_garbled_drc.log", "cannot read 'Number of violations = 1'"),
    ("slow.log", "fast.log", "route_missing_drc.log", "cannot read the DRC report"),
    ("slow.log", "fast.log", "fast.log", "unknown figure corner"),
])
def test_refuses(slow, fast, route, message):
    result = parse(slow, fast, route)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_flow_needs_a_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["bash", str(FLOW)], capture_output=True, text=True, env=env)
    assert result.returncode == 2
    assert "usage" in result.stderr


def test_flow_failure_fails(tmp_path):
    # a flow folder without a Makefile stops make at once
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "no_flow"), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run(["bash", str(FLOW), str(tmp_path / "work")], capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "the flow failed" in result.stderr
    assert " = " not in result.stdout
