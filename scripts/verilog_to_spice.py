#!/usr/bin/env python3
"""Turn a gate-level Verilog netlist of kit standard cells into a SPICE subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}

# Physical-only cells carry no logic and are left out, with a count in the output.
PHYSICAL_CELL = re.compile(r"__(fill|decap|tap|tapvgnd|tapvgnd2|tapvpwrvgnd)_\d+$")

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_PINS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v"


class NetlistError(Exception):
    pass


# tokens

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};:,.=\#])
    """,
    re.VERBOSE,
)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"^\s*`[^\n]*", " ", text, flags=re.M)


def tokenize(text, source):
    text = strip_comments(text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{source}: cannot read '{text[position:position + 20].split()[0]}' near line {line}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Reader:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def peek(self, end_ok=False):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        if end_ok:
            return None
        raise NetlistError(f"{self.source}: unexpected end of file")

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"{self.source}: unexpected end of file")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"{self.source}: expected '{expected}', found '{value}'")
        self.index += 1
        return value

    def take_name(self):
        self.peek()
        kind, value = self.tokens[self.index]
        if kind != "name":
            raise NetlistError(f"{self.source}: expected a name, found '{value}'")
        self.index += 1
        return value

    def take_int(self):
        value = self.take()
        if not value.isdigit():
            raise NetlistError(f"{self.source}: expected a number, found '{value}'")
        return int(value)

    def skip_statement(self):
        while self.take() != ";":
            pass


# Verilog

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.assigns = []

    def bits(self, name):
        if name not in self.ranges:
            raise NetlistError(f"module {self.name}: '{name}' is not declared")
        span = self.ranges[name]
        if span is None:
            return [(name, None)]
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]


def read_range(reader):
    if reader.peek() != "[":
        return None
    reader.take("[")
    msb = reader.take_int()
    reader.take(":")
    lsb = reader.take_int()
    reader.take("]")
    return msb, lsb


def read_declaration(reader, module, kind):
    while reader.peek() in ("wire", "reg", "logic", "signed"):
        reader.take()
    span = read_range(reader)
    while True:
        name = reader.take_name()
        if name in module.ranges and module.ranges[name] != span:
            raise NetlistError(f"module {module.name}: '{name}' is declared with two widths")
        module.ranges[name] = span
        if kind in ("input", "output", "inout"):
            module.directions[name] = kind
        if reader.peek() == ",":
            reader.take(",")
            continue
        reader.take(";")
        return


def read_expression(reader, module):
    """A connection: list of bits, or a ('constant', text) marker."""
    if reader.peek() == "{":
        reader.take("{")
        bits = []
        while True:
            bits += read_expression(reader, module)
            if reader.peek() == ",":
                reader.take(",")
                continue
            reader.take("}")
            return bits
    reader.peek()
    kind, value = reader.tokens[reader.index]
    if kind == "number":
        reader.take()
        return [("constant", value)]
    name = reader.take_name()
    if reader.peek() != "[":
        return module.bits(name)
    reader.take("[")
    first = reader.take_int()
    if reader.peek() == ":":
        reader.take(":")
        last = reader.take_int()
        reader.take("]")
        step = -1 if first >= last else 1
        selected = [(name, index) for index in range(first, last + step, step)]
    else:
        reader.take("]")
        selected = [(name, first)]
    declared = set(module.bits(name))
    for bit in selected:
        if bit not in declared:
            raise NetlistError(f"module {module.name}: {name}[{bit[1]}] is outside its declaration")
    return selected


def read_instance(reader, module, cell):
    if reader.peek() == "#":
        raise NetlistError(f"module {module.name}: instance of {cell} has parameters, which a kit cell never has")
    name = reader.take_name()
    reader.take("(")
    connections = {}
    while reader.peek() != ")":
        if reader.peek() != ".":
            raise NetlistError(f"instance {name} of {cell}: connections must be by pin name")
        reader.take(".")
        pin = reader.take_name()
        if pin in connections:
            raise NetlistError(f"instance {name} of {cell}: pin {pin} is connected twice")
        reader.take("(")
        connections[pin] = [] if reader.peek() == ")" else read_expression(reader, module)
        reader.take(")")
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    module.instances.append((cell, name, connections))


def read_module(reader):
    module = Module(reader.take_name())
    if reader.peek() == "(":
        reader.take("(")
        while reader.peek() != ")":
            if reader.peek() in ("input", "output", "inout"):
                raise NetlistError(f"module {module.name}: ANSI port declarations are not supported")
            module.ports.append(reader.take_name())
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
    reader.take(";")

    while True:
        word = reader.peek()
        if word == "endmodule":
            reader.take()
            break
        if word in ("input", "output", "inout", "wire", "reg", "logic"):
            reader.take()
            read_declaration(reader, module, word)
        elif word in ("supply0", "supply1", "timeunit", "timeprecision"):
            reader.skip_statement()
        elif word == "assign":
            reader.take()
            left = read_expression(reader, module)
            reader.take("=")
            right = read_expression(reader, module)
            reader.take(";")
            module.assigns.append((left, right))
        else:
            read_instance(reader, module, reader.take_name())

    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"module {module.name}: port {port} has no direction")
    return module


def read_verilog(path):
    reader = Reader(tokenize(Path(path).read_text(), path), path)
    modules = {}
    while reader.peek(end_ok=True) is not None:
        word = reader.take()
        if word not in ("module", "macromodule"):
            raise NetlistError(f"{path}: expected 'module', found '{word}'")
        module = read_module(reader)
        if module.name in modules:
            raise NetlistError(f"{path}: module {module.name} is defined twice")
        modules[module.name] = module
    return modules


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
        pins = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# conversion

def verilog_name(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def node_name(bit):
    name, index = bit
    text = name if index is None else f"{name}_{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def pin_summary(module):
    words = []
    for port in module.ports:
        bits = module.bits(port)
        if len(bits) == 1:
            words.append(node_name(bits[0]))
        else:
            words.append(f"{node_name(bits[0])}..{node_name(bits[-1])}")
    return " ".join(words)


def convert(netlist_path, cells_path, pins_path, top=None, power="VDDD", ground="VSS"):
    modules = read_verilog(netlist_path)
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{netlist_path}: {len(modules)} modules, name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"{netlist_path}: no module {top}")
    module = modules[top]
    spice_cells = read_spice_cells(cells_path)
    pin_directions = {name: cell.directions for name, cell in read_verilog(pins_path).items()}

    port_bits = [bit for port in module.ports for bit in module.bits(port)]
    is_port = set(port_bits)

    # wire merges from assigns
    parent = {}

    def find(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        if len(left) != len(right):
            raise NetlistError(f"assign of {len(right)} bits to {len(left)} bits")
        for target, source in zip(left, right):
            if target[0] == "constant" or source[0] == "constant":
                raise NetlistError(
                    f"assign ties {node_name(target)} to constant {source[1]}; "
                    "map constants to tie cells in synthesis")
            a, b = find(target), find(source)
            if a == b:
                continue
            if a in is_port and b in is_port:
                raise NetlistError(
                    f"assign joins ports {node_name(a)} and {node_name(b)}, which a SPICE "
                    "subcircuit cannot merge; insert a buffer in synthesis")
            if b in is_port:
                a, b = b, a
            parent[b] = a

    nodes = {}

    def node(bit):
        if bit[0] == "constant":
            raise NetlistError(f"constant {bit[1]} on a cell pin; map constants to tie cells in synthesis")
        text = node_name(find(bit))
        owner = nodes.setdefault(text.lower(), find(bit))
        if owner != find(bit) and owner[0] == "supply":
            raise NetlistError(f"net {verilog_name(find(bit))} clashes with supply node {owner[1]}")
        if owner != find(bit):
            raise NetlistError(f"nets {verilog_name(owner)} and {verilog_name(find(bit))} both become node {text}")
        return text

    for reserved in (power, ground, "0", "gnd"):
        nodes[reserved.lower()] = ("supply", reserved)
    header = [node(bit) for bit in port_bits] + [power, ground]

    lines = []
    instance_names = set()
    skipped = 0
    for cell, name, connections in module.instances:
        if PHYSICAL_CELL.search(cell) and not connections:
            skipped += 1
            continue
        if cell not in spice_cells:
            raise NetlistError(f"instance {name}: cell {cell} is not in {cells_path}")
        if cell not in pin_directions:
            raise NetlistError(f"instance {name}: cell {cell} is not in {pins_path}")
        spice_pins = spice_cells[cell]
        directions = pin_directions[cell]
        signal_pins = [pin for pin in spice_pins if pin not in POWER_PINS]
        for pin in connections:
            if pin in POWER_PINS:
                raise NetlistError(f"instance {name} of {cell}: power pin {pin} in the netlist; write it without power pins")
            if pin not in signal_pins:
                raise NetlistError(f"instance {name} of {cell}: pin {pin} is not in the cell's SPICE subcircuit")
        if set(signal_pins) != set(directions):
            raise NetlistError(f"cell {cell}: SPICE pins {sorted(signal_pins)} differ from Verilog pins {sorted(directions)}")

        instance = "X" + node_name((name, None))
        if instance.lower() in instance_names:
            raise NetlistError(f"two instances become {instance}")
        instance_names.add(instance.lower())

        terminals = []
        for pin in spice_pins:
            if pin in POWER_PINS:
                terminals.append(power if POWER_PINS[pin] == "power" else ground)
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"instance {name} of {cell}: pin {pin} is given {len(bits)} bits")
            if bits:
                terminals.append(node(bits[0]))
            elif directions[pin] == "output":
                terminals.append(node((f"{name}__{pin}_open", None)))
            else:
                raise NetlistError(f"instance {name} of {cell}: input pin {pin} is not connected")
        lines.append(wrap(f"{instance} {' '.join(terminals)} {cell}"))

    source = os.path.relpath(netlist_path) if not os.path.isabs(str(netlist_path)) else str(netlist_path)
    out = [
        f"* generated by scripts/verilog_to_spice.py from {source}",
        f"* {len(lines)} cell instances" + (f", physical-only cells left out: {skipped}" if skipped else ""),
        "",
        wrap(f".subckt {top} {' '.join(header)}"),
        f"* pins: {pin_summary(module)} {power} {ground}",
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
    parser.add_argument("--pins", help="Verilog blackboxes giving pin directions (default: the kit's)")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if (args.cells is None or args.pins is None) and not pdk_root:
        print("verilog_to_spice: PDK_ROOT is not set and --cells or --pins is missing", file=sys.stderr)
        return 2
    cells = args.cells or os.path.join(pdk_root, KIT_CELLS)
    pins = args.pins or os.path.join(pdk_root, KIT_PINS)

    try:
        text = convert(args.netlist, cells, pins, args.top, args.power, args.ground)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
