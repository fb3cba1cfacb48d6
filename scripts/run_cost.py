#!/usr/bin/env python3
"""CPU time, peak memory and MOSFET count of every ngspice run of a sign-off, read from /proc."""

import argparse
import csv
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
PROJECT = Path(__file__).resolve().parents[1]
FIELDS = ("pid", "started", "folder", "deck", "cpu_s", "peak_kb", "first_seen", "last_seen")
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.IGNORECASE)
KIT_MOSFET = re.compile(r"sky130_fd_pr__(?:n|p|special_n|special_p)fet\w*", re.IGNORECASE)


class CostError(Exception):
    """A process record or deck that gives no figure."""


# one process

def parse_stat(text):
    """Start time (ticks since boot) and CPU seconds (user + system) of a /proc/PID/stat line."""
    # the command name may hold spaces and brackets, so split after its closing bracket
    close = text.rfind(")")
    if close < 0:
        raise CostError(f"no command name in stat line {text[:60]!r}")
    rest = text[close + 1:].split()
    if len(rest) < 20:
        raise CostError(f"stat line has {len(rest)} fields after the name, not at least 20")
    try:
        user, system, started = int(rest[11]), int(rest[12]), int(rest[19])
    except ValueError as error:
        raise CostError(f"stat line is garbled: {error}") from error
    return started, (user + system) / TICKS


def parse_peak(text):
    """VmHWM of a /proc/PID/status text, in kB."""
    found = re.search(r"^VmHWM:\s+(\d+)\s+kB", text, re.MULTILINE)
    if not found:
        raise CostError("status text has no VmHWM line")
    return int(found.group(1))


def read_process(pid, proc=Path("/proc")):
    """One ngspice process's record, or None if it is gone or is not ngspice."""
    base = proc / str(pid)
    try:
        if (base / "comm").read_text().strip() != "ngspice":
            return None
        started, cpu = parse_stat((base / "stat").read_text())
        status = (base / "status").read_text()
        # a process that has exited but is not yet reaped has no memory lines left, and one
        # that is exiting loses them, all at once, before its state turns to Z
        if re.search(r"^State:\s+[ZX]", status, re.MULTILINE) or not re.search(r"^Vm", status, re.MULTILINE):
            return None
        peak = parse_peak(status)
        folder = os.readlink(base / "cwd")
        arguments = (base / "cmdline").read_bytes().split(b"\0")
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    words = [word.decode(errors="replace") for word in arguments if word]
    return {"pid": pid, "started": started, "folder": folder, "deck": words[-1] if words else "",
            "cpu_s": cpu, "peak_kb": peak}


def watch(out, every, proc=Path("/proc")):
    """Poll every `every` seconds until SIGTERM or SIGINT, then write one row a run to out."""
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))
    while not stop:
        now = time.time()
        for entry in proc.iterdir():
            if not entry.name.isdigit():
                continue
            found = read_process(int(entry.name), proc)
            if found is None:
                continue
            key = (found["pid"], found["started"])
            if key not in seen:
                found["first_seen"] = now
                seen[key] = found
            record = seen[key]
            record.update(cpu_s=found["cpu_s"], peak_kb=max(record["peak_kb"], found["peak_kb"]), last_seen=now)
        time.sleep(every)
    write_rows(out, seen.values())


def write_rows(out, rows):
    with open(out, "w", newline="") as table:
        writer = csv.DictWriter(table, FIELDS)
        writer.writeheader()
        for row in sorted(rows, key=lambda row: row["first_seen"]):
            writer.writerow({name: row.get(name, "") for name in FIELDS})


# MOSFETs of a deck

def logical_lines(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        text = raw.split(" $ ")[0].split(";")[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_netlist(path, subckts, top, kit_root, depth=0):
    """Collect subcircuit bodies and top-level instances of path and what it includes."""
    if depth > 20:
        raise CostError(f"includes nest deeper than 20 at {path}")
    path = Path(path)
    current = None
    in_control = False
    for line in logical_lines(path):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            # the project's decks name their includes from $ROOT, as ngspice's environment does
            name = name.replace("$ROOT", os.environ.get("ROOT", str(PROJECT)))
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            if kit_root and str(target).startswith(str(kit_root)):
                continue
            if not target.is_file():
                raise CostError(f"{path} includes {target}, which is missing")
            read_netlist(target, subckts, top, kit_root, depth + 1)
        elif word == ".subckt":
            current = line.split()[1].lower()
            subckts[current] = []
        elif word == ".ends":
            current = None
        elif word[0] in "xm":
            (subckts[current] if current else top).append(line)


def instance_target(line):
    """The subcircuit or model name of an X or M line: its last word that is no parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise CostError(f"instance line names no subcircuit: {line[:80]!r}")
    return words[-1].lower()


def count_mosfets(deck, kit_root=os.environ.get("PDK_ROOT", "/opt/pdk")):
    """Kit MOSFET instances of a deck, with its hierarchy flattened."""
    subckts, top = {}, []
    if not Path(deck).is_file():
        raise CostError(f"deck {deck} is missing")
    read_netlist(deck, subckts, top, kit_root)
    memo = {}

    def weight(name, trail=()):
        if name in memo:
            return memo[name]
        if KIT_MOSFET.fullmatch(name):
            return 1
        if name in trail:
            raise CostError(f"subcircuit {name} instantiates itself")
        if name not in subckts:
            if KIT_DEVICE.fullmatch(name):
                return 0
            raise CostError(f"subcircuit {name} is used but not defined")
        memo[name] = sum(weight(instance_target(line), trail + (name,)) for line in subckts[name])
        return memo[name]

    total = 0
    for line in top:
        if line[0].lower() == "m":
            total += 1 if KIT_MOSFET.fullmatch(instance_target(line)) else 0
        else:
            total += weight(instance_target(line))
    return total


# the table

def bench_of(folder, root):
    """Bench name of a run folder under a sign-off folder: spec/BENCH/... or faults/FAULT/.../BENCH/..."""
    try:
        parts = Path(folder).resolve().relative_to(Path(root).resolve()).parts
    except ValueError:
        return None
    if len(parts) >= 3 and parts[1] == "spec":
        return parts[2]
    if len(parts) >= 3 and parts[1] == "faults":
        inner = parts[3:]
        bench = inner[inner.index("spec") + 1] if "spec" in inner[:-1] else (inner[0] if inner else "?")
        return f"{bench} (fault {parts[2]})"
    if len(parts) >= 2:
        return parts[1]
    return None


def summarise(rows, root):
    groups = defaultdict(list)
    for row in rows:
        bench = bench_of(row["folder"], root)
        if bench is None:
            continue
        config = Path(row["folder"]).resolve().relative_to(Path(root).resolve()).parts[0]
        groups[(config, bench)].append(row)
    if not groups:
        raise CostError(f"no ngspice run was seen under {root}")
    table = []
    for (config, bench), runs in sorted(groups.items()):
        cpu = [float(run["cpu_s"]) / 60 for run in runs]
        peak = [int(run["peak_kb"]) / 1024 for run in runs]
        devices = sorted({run.get("mosfets", "") for run in runs} - {""})
        table.append({"config": config, "bench": bench, "runs": len(runs), "mosfets": devices,
                      "cpu_min": (min(cpu), max(cpu), sum(cpu)), "peak_mb": max(peak)})
    return table


def print_table(table, out=sys.stdout):
    print("| configuration | bench | runs | MOSFETs a run | CPU-minutes a run | CPU-minutes in all | peak MB |", file=out)
    print("|---|---|---|---|---|---|---|", file=out)
    for row in table:
        low, high, total = row["cpu_min"]
        devices = ", ".join(str(value) for value in row["mosfets"]) or "not counted"
        print(f"| {row['config']} | {row['bench']} | {row['runs']} | {devices} | {low:.1f} to {high:.1f} "
              f"| {total:.1f} | {row['peak_mb']:.0f} |", file=out)
    every = [row["cpu_min"][2] for row in table]
    largest_cpu = max(table, key=lambda row: row["cpu_min"][1])
    largest_peak = max(table, key=lambda row: row["peak_mb"])
    print(f"ngspice CPU in all: {sum(every):.1f} min; longest run: {largest_cpu['cpu_min'][1]:.1f} min "
          f"({largest_cpu['bench']}); largest run: {largest_peak['peak_mb']:.0f} MB ({largest_peak['bench']})",
          file=out)


def read_rows(path):
    if not Path(path).is_file():
        raise CostError(f"{path} is missing")
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    for row in rows:
        missing = [name for name in FIELDS if row.get(name) in (None, "")]
        if missing:
            raise CostError(f"{path}: a row lacks {', '.join(missing)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch", help="poll ngspice processes until SIGTERM, then write a CSV")
    watching.add_argument("out")
    watching.add_argument("--every", type=float, default=2.0)
    counting = commands.add_parser("count", help="kit MOSFET instances of a deck")
    counting.add_argument("deck")
    tabling = commands.add_parser("table", help="one row a bench from a CSV of runs")
    tabling.add_argument("csv")
    tabling.add_argument("--root", default="build/signoff")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "watch":
            watch(arguments.out, arguments.every)
        elif arguments.command == "count":
            print(count_mosfets(arguments.deck))
        else:
            rows = read_rows(arguments.csv)
            for row in rows:
                deck = Path(row["folder"]) / Path(row["deck"]).name
                try:
                    row["mosfets"] = count_mosfets(deck if deck.is_file() else row["deck"])
                except CostError as error:
                    print(f"run_cost.py: {row['folder']}: {error}", file=sys.stderr)
            print_table(summarise(rows, arguments.root))
    except CostError as error:
        print(f"run_cost.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
