import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "json_to_spice.py"
CASES = Path("tests/cases/json_to_spice")
TEST_LIBRARY = ["--cells", str(CASES / "cells.spice")]


def run(netlist, output, *extra, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "-o", str(output), *extra],
        cwd=ROOT, capture_output=True, text=True, env=env)


def test_known_netlist(tmp_path):
    # ports win over net names, a visible name over a hidden one, and a bus declared
    # [4:5] names its bits from the left
    output = tmp_path / "good.spice"
    result = run(CASES / "good.json", output, *TEST_LIBRARY)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (ROOT / CASES / "good.spice").read_text()


def test_kit_pin_order(tmp_path):
    # The kit's Liberty lists Q first, its SPICE subcircuit last.
    output = tmp_path / "kit.spice"
    result = run(CASES / "kit_cells.json", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert "Xflop clk d rst_n VSS VSS VDDD VDDD q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xtie VSS VSS VDDD VDDD one tie__LO_open sky130_fd_sc_hd__conb_1" in lines
    assert lines[1] == "* 2 cell instances, physical-only cells left out: 1"


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.json", "cell lib__nand2_1 is not in"),
    ("garbled.json", "not valid JSON (Expecting ':' delimiter at line 194"),
    ("truncated.json", "not valid JSON"),
    ("not_a_netlist.json", "no 'modules'"),
    ("two_tops.json", "2 modules that are not blackboxes, name the top one"),
    ("open_input.json", "input pin D is not connected"),
    ("wrong_pin.json", "pin Z is not in the cell's SPICE subcircuit"),
    ("extra_supply_pin.json", "SPICE pins ['A', 'KAPWR', 'X'] differ"),
    ("missing_module.json", "no module lib__inv_1 with its pins"),
    ("port_assign.json", "ports clk and tied are one net"),
    ("constant.json", "pin A is tied to constant 0"),
    ("constant_port.json", "port tied is tied to constant 1"),
    ("multi_bit.json", "pin A is given 2 bits"),
    ("parameters.json", "has parameters"),
    ("collision.json", "nets d[1] and d_1 both become node d_1"),
    ("supply_clash.json", "net vss clashes with supply node VSS"),
    ("power_pin.json", "power pin VPWR in the netlist"),
    ("unnamed_net.json", "net 9 has no name"),
])
def test_refuses(tmp_path, case, message):
    output = tmp_path / "out.spice"
    result = run(CASES / case, output, *TEST_LIBRARY)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


def test_missing_input_file(tmp_path):
    output = tmp_path / "out.spice"
    result = run(CASES / "no_such_netlist.json", output, *TEST_LIBRARY)
    assert result.returncode == 1
    assert "no_such_netlist.json" in result.stderr
    assert not output.exists()


def test_needs_a_cell_library(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(CASES / "good.json", tmp_path / "out.spice", env=env)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr
