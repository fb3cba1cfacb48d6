import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
CASES = Path("tests/cases/verilog_to_spice")
TEST_LIBRARY = ["--cells", str(CASES / "cells.spice"), "--pins", str(CASES / "cells.v")]


def run(netlist, output, *extra, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "-o", str(output), *extra],
        cwd=ROOT, capture_output=True, text=True, env=env)


def test_known_netlist(tmp_path):
    output = tmp_path / "good.spice"
    result = run(CASES / "good.v", output, *TEST_LIBRARY)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (ROOT / CASES / "good.spice").read_text()


def test_kit_pin_order(tmp_path):
    # The kit's Verilog view lists Q first, its SPICE subcircuit last.
    output = tmp_path / "kit.spice"
    result = run(CASES / "kit_cells.v", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert "Xflop clk d rst_n VSS VSS VDDD VDDD q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xtie VSS VSS VDDD VDDD one tie__LO_open sky130_fd_sc_hd__conb_1" in lines
    assert lines[1] == "* 2 cell instances, physical-only cells left out: 1"


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.v", "cell lib__nand2_1 is not in"),
    ("garbled.v", "cannot read '@;' near line 4"),
    ("truncated.v", "unexpected end of file"),
    ("open_input.v", "input pin D is not connected"),
    ("wrong_pin.v", "pin Z is not in the cell's SPICE subcircuit"),
    ("extra_supply_pin.v", "SPICE pins ['A', 'KAPWR', 'X'] differ"),
    ("port_assign.v", "assign joins ports z and a"),
    ("constant.v", "constant 1'b0 on a cell pin"),
    ("collision.v", "nets a[1] and a_1 both become node a_1"),
    ("supply_clash.v", "net vss clashes with supply node VSS"),
    ("power_pin.v", "power pin VPWR in the netlist"),
    ("undeclared.v", "'b' is not declared"),
])
def test_refuses(tmp_path, case, message):
    output = tmp_path / "out.spice"
    result = run(CASES / case, output, *TEST_LIBRARY)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


def test_missing_input_file(tmp_path):
    output = tmp_path / "out.spice"
    result = run(CASES / "no_such_netlist.v", output, *TEST_LIBRARY)
    assert result.returncode == 1
    assert "no_such_netlist.v" in result.stderr
    assert not output.exists()


def test_needs_a_cell_library(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(CASES / "good.v", tmp_path / "out.spice", env=env)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr
