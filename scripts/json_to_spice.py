#!/usr/bin/env python3
"""Turn a Yosys JSON netlist (write_json) of kit standard cells into a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}

# Physical-only cells carry no logic and are left out, with a count in the output.
PHYSICAL_CELL = re.compile(r"__(fill|decap|tap|tapvgnd|tapvgnd2|tapvpwrvgnd)_\d+$")

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


# SPICE cells

def read_spice_cells(path):
    cells = {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{path}: .subckt without a name")
        cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# Yosys JSON

def field(owner, key, kind, where):
    if not isinstance(owner, dict) or key not in owner:
        raise NetlistError(f"{where}: no '{key}'")
    if not isinstance(owner[key], kind):
        raise NetlistError(f"{where}: '{key}' is not a {kind.__name__}")
    return owner[key]


def flag(attributes, name):
    """A Yosys attribute as a bool; it is written as a binary string or a number."""
    value = attributes.get(name, 0) if isinstance(attributes, dict) else 0
    if isinstance(value, str):
        return bool(value.strip("0"))
    return bool(value)


def read_json(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not valid JSON ({error.msg} at line {error.lineno} "
                           f"column {error.colno})") from None
    modules = field(data, "modules", dict, str(path))
    if not modules:
        raise NetlistError(f"{path}: no modules")
    return modules


def bit_names(name, info, where):
    """(bit, node text) for each bit of a port or net, leftmost first as Verilog lists them."""
    bits = field(info, "bits", list, where)
    offset = info.get("offset", 0)
    upto = flag(info, "upto")
    width = len(bits)
    found = []
    for position in reversed(range(width)):
        index = offset + (width - 1 - position if upto else position)
        text = name if width == 1 and offset == 0 else f"{name}[{index}]"
        found.append((bits[position], text))
    return found


def node_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text.replace("[", "_").replace("]", ""))


def is_constant(bit):
    return isinstance(bit, str)


def check_bit(bit, where):
    if isinstance(bit, bool) or not isinstance(bit, (int, str)):
        raise NetlistError(f"{where}: bit {bit!r} is neither a net number nor a constant")
    if isinstance(bit, str) and bit not in ("0", "1", "x", "z"):
        raise NetlistError(f"{where}: bit '{bit}' is neither a net number nor a constant")


# conversion

def pick_top(modules, top, path):
    if top is not None:
        if top not in modules:
            raise NetlistError(f"{path}: no module {top}")
        return top
    designs = [name for name, module in modules.items()
               if not flag(module.get("attributes"), "blackbox")]
    marked = [name for name in designs if flag(modules[name].get("attributes"), "top")]
    if len(marked) == 1:
        return marked[0]
    if len(designs) != 1:
        raise NetlistError(f"{path}: {len(designs)} modules that are not blackboxes, name the top one")
    return designs[0]


def convert(netlist_path, cells_path, top=None, power="VDDD", ground="VSS"):
    modules = read_json(netlist_path)
    top = pick_top(modules, top, netlist_path)
    module = modules[top]
    where = f"module {top}"
    ports = field(module, "ports", dict, where)
    cells = field(module, "cells", dict, where)
    netnames = field(module, "netnames", dict, where)
    spice_cells = read_spice_cells(cells_path)

    # Each net takes a port's name, else a visible net name, else a hidden one; among
    # equals the shortest name outside a flattened instance wins.
    port_bits = []
    owner = {}
    candidates = {}
    for port, info in ports.items():
        for bit, text in bit_names(port, info, f"port {port}"):
            check_bit(bit, f"port {port}")
            if is_constant(bit):
                raise NetlistError(f"port {text} is tied to constant {bit}; map constants to tie cells in synthesis")
            if bit in owner:
                raise NetlistError(f"ports {node_name(owner[bit])} and {node_name(text)} are one net, which "
                                   "a SPICE subcircuit cannot merge; insert a buffer in synthesis")
            owner[bit] = text
            port_bits.append(bit)
            candidates[bit] = (0, 0, 0, text)
    for net, info in netnames.items():
        hidden = flag(info, "hide_name")
        for bit, text in bit_names(net, info, f"net {net}"):
            check_bit(bit, f"net {net}")
            if is_constant(bit):
                continue
            rank = (1 + hidden, "." in text, len(text), text)
            if bit not in candidates or rank < candidates[bit]:
                candidates[bit] = rank

    nodes = {}
    for reserved in (power, ground, "0", "gnd"):
        nodes[reserved.lower()] = ("supply", reserved)

    def node(bit, where):
        if bit not in candidates:
            raise NetlistError(f"{where}: net {bit} has no name in the netlist")
        text = candidates[bit][3]
        name = node_name(text)
        claimed = nodes.setdefault(name.lower(), ("net", bit, text))
        if claimed[0] == "supply":
            raise NetlistError(f"net {text} clashes with supply node {claimed[1]}")
        if claimed[1] != bit:
            raise NetlistError(f"nets {claimed[2]} and {text} both become node {name}")
        return name

    header = [node(bit, f"port {owner[bit]}") for bit in port_bits] + [power, ground]

    lines = []
    instance_names = set()
    skipped = 0
    for name, cell in cells.items():
        where = f"instance {name}"
        kind = field(cell, "type", str, where)
        connections = field(cell, "connections", dict, where)
        where = f"instance {name} of {kind}"
        if PHYSICAL_CELL.search(kind) and not connections:
            skipped += 1
            continue
        if cell.get("parameters"):
            raise NetlistError(f"{where}: has parameters, which a kit cell never has")
        if kind not in spice_cells:
            raise NetlistError(f"{where}: cell {kind} is not in {cells_path}")

        # The cell's own port_directions lists its connected pins only, so the blackbox
        # module that Yosys read from Liberty gives the full list.
        if not isinstance(modules.get(kind), dict):
            raise NetlistError(f"{where}: the netlist has no module {kind} with its pins")
        library_ports = field(modules[kind], "ports", dict, f"module {kind}")
        directions = {pin: port.get("direction") if isinstance(port, dict) else None
                      for pin, port in library_ports.items()}
        spice_pins = spice_cells[kind]
        signal_pins = [pin for pin in spice_pins if pin not in POWER_PINS]
        for pin in connections:
            if pin in POWER_PINS:
                raise NetlistError(f"{where}: power pin {pin} in the netlist; write it without power pins")
            if pin not in signal_pins:
                raise NetlistError(f"{where}: pin {pin} is not in the cell's SPICE subcircuit")
        if set(signal_pins) != set(directions):
            raise NetlistError(f"cell {kind}: SPICE pins {sorted(signal_pins)} differ from "
                               f"netlist pins {sorted(directions)}")

        instance = "X" + node_name(name)
        if instance.lower() in instance_names:
            raise NetlistError(f"two instances become {instance}")
        instance_names.add(instance.lower())

        terminals = []
        for pin in spice_pins:
            if pin in POWER_PINS:
                terminals.append(power if POWER_PINS[pin] == "power" else ground)
                continue
            bits = connections.get(pin, [])
            if not isinstance(bits, list):
                raise NetlistError(f"{where}: pin {pin} has no bit list")
            if len(bits) > 1:
                raise NetlistError(f"{where}: pin {pin} is given {len(bits)} bits")
            if bits:
                check_bit(bits[0], f"{where}, pin {pin}")
                if is_constant(bits[0]):
                    raise NetlistError(f"{where}: pin {pin} is tied to constant {bits[0]}; "
                                       "map constants to tie cells in synthesis")
                terminals.append(node(bits[0], f"{where}, pin {pin}"))
            elif directions[pin] == "output":
                terminals.append(node_name(f"{name}__{pin}_open"))
            else:
                raise NetlistError(f"{where}: input pin {pin} is not connected")
        lines.append(wrap(f"{instance} {' '.join(terminals)} {kind}"))

    summary = []
    for port, info in ports.items():
        names = [node_name(text) for _, text in bit_names(port, info, f"port {port}")]
        summary.append(names[0] if len(names) == 1 else f"{names[0]}..{names[-1]}")

    source = str(netlist_path) if os.path.isabs(str(netlist_path)) else os.path.relpath(netlist_path)
    out = [
        f"* generated by scripts/json_to_spice.py from {source}",
        f"* {len(lines)} cell instances" + (f", physical-only cells left out: {skipped}" if skipped else ""),
        "",
        wrap(f".subckt {top} {' '.join(header)}"),
        f"* pins: {' '.join(summary)} {power} {ground}",
        *lines,
        f".ends {top}",
        "",
    ]
    return "\n".join(out)


def wrap(line, width=100):
    words = line.split()
    rows = [words[0]]
    for word in words[1:]:
        if len(rows[-1]) + 1 + len(word) > width:
            rows.append("+ " + word)
        else:
            rows[-1] += " " + word
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top")
    parser.add_argument("--cells", help="SPICE file of the cells (default: the kit's sky130_fd_sc_hd)")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if args.cells is None and not pdk_root:
        print("json_to_spice: PDK_ROOT is not set and --cells is missing", file=sys.stderr)
        return 2
    cells = args.cells or os.path.join(pdk_root, KIT_CELLS)

    try:
        text = convert(args.netlist, cells, args.top, args.power, args.ground)
    except (NetlistError, OSError) as error:
        print(f"json_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
