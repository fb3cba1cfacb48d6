"""Figures of the converter's benches, from the record lines that the decks echo into their logs."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RANGES = ("fine", "coarse")
NOMINAL_LSB = {"fine": 100e-12, "coarse": 400e-12}
FRAME = {"fine": 50e-9, "coarse": 100e-9}
PATH_UNITS = 63
LINE_UNITS = (32, 16, 8, 4, 2, 1)
GROSS_ERROR = 64.0

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_NAME = re.compile(r"[A-Za-z_]\w*")


class FigureError(Exception):
    """An input that gives no figure: missing, garbled, incomplete or impossible."""


# Records

class Record:
    """One line 'rec KIND key=value ...' of a log."""

    def __init__(self, kind, fields, line_number, text):
        self.kind = kind
        self.fields = fields
        self.line_number = line_number
        self.text = text

    def where(self):
        return f"line {self.line_number} ({self.text[:120]!r})"

    def value(self, key):
        if key not in self.fields:
            raise FigureError(f"the {self.kind} record on {self.where()} has no {key}")
        return self.fields[key]

    def number(self, key):
        text = self.value(key)
        if not _NUMBER.fullmatch(text):
            raise FigureError(f"{key}={text} is not a number, on {self.where()}")
        return float(text)

    def integer(self, key):
        value = self.number(key)
        if value != int(value):
            raise FigureError(f"{key}={self.value(key)} is not a whole number, on {self.where()}")
        return int(value)

    def word(self, key, choices):
        text = self.value(key)
        if text not in choices:
            raise FigureError(f"{key}={text} is none of {', '.join(choices)}, on {self.where()}")
        return text

    def supply_voltage(self):
        vdd = self.number("vdd")
        if vdd <= 0:
            raise FigureError(f"vdd={vdd:g} is not a supply, on {self.where()}")
        return vdd

    def level(self, key, vdd):
        """True for a high logic voltage, False for a low one."""
        volts = self.number(key)
        if volts >= 0.9 * vdd:
            return True
        if volts <= 0.1 * vdd:
            return False
        raise FigureError(f"{key}={volts:g} V is neither low nor high at vdd {vdd:g} V, on {self.where()}")


def parse_records(text):
    """Every record of a log, in order. Lines not starting with 'rec ' are ignored."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("rec "):
            continue
        tokens = line.split()
        if len(tokens) < 2 or not _NAME.fullmatch(tokens[1]):
            raise FigureError(f"line {number} starts a record but names no kind: {line[:120]!r}")
        fields = {}
        for token in tokens[2:]:
            key, equals, value = token.partition("=")
            if not equals or not _NAME.fullmatch(key) or not value or "=" in value:
                raise FigureError(f"{token!r} is not key=value, on line {number}: {line[:120]!r}")
            if key in fields:
                raise FigureError(f"{key} appears twice on line {number}: {line[:120]!r}")
            fields[key] = value
        found.append(Record(tokens[1], fields, number, line))
    return found


def records(text, kind):
    return [record for record in parse_records(text) if record.kind == kind]


def one_per_range(found, kind, ranges=RANGES):
    """{range: its one record}, failing on a range that is missing, repeated or unexpected."""
    by_range = {}
    for record in found:
        name = record.word("range", RANGES)
        if name not in ranges:
            raise FigureError(f"a {kind} record for the {name} range, which this bench does not measure, on {record.where()}")
        if name in by_range:
            raise FigureError(f"two {kind} records for the {name} range, on lines {by_range[name].line_number} and {record.line_number}")
        by_range[name] = record
    missing = [name for name in ranges if name not in by_range]
    if missing:
        raise FigureError(f"no {kind} record for the {' or '.join(missing)} range")
    return by_range


def read_log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    return path.read_text(errors="replace")


# Path delay and LSB

def path_delay(record):
    """(t_d - t_start) - (t_p - t_stop) of an lsb record in seconds, once every A grant shows that START took every D."""
    vdd = record.supply_voltage()
    low = [f"qa{k}" for k in range(6, -1, -1) if not record.level(f"qa{k}", vdd)]
    if low:
        raise FigureError(f"{', '.join(low)} low, so STOP took a D track and the path is not the full {PATH_UNITS} units, on {record.where()}")

    t_start, t_stop, t_d, t_p = (record.number(key) for key in ("t_start", "t_stop", "t_d", "t_p"))
    if t_stop <= t_start:
        raise FigureError(f"STOP ({t_stop:g} s) does not follow START ({t_start:g} s), on {record.where()}")
    if t_d <= t_start or t_p <= t_stop:
        raise FigureError(f"an output edge comes before its input edge (D {t_d:g} s after START {t_start:g} s, "
                          f"P {t_p:g} s after STOP {t_stop:g} s), on {record.where()}")
    delay = (t_d - t_start) - (t_p - t_stop)
    if delay <= 0:
        raise FigureError(f"the D path is {delay:g} s longer than the P path, which no working converter gives, on {record.where()}")
    return delay


def path_lines(found, name):
    """The line records of one range, longest line first, once every line's edge has arrived in the D track's order."""
    by_units = {}
    for record in found:
        if record.word("range", RANGES) != name:
            continue
        units = record.integer("units")
        if units not in LINE_UNITS:
            raise FigureError(f"units={units} is no line of the path, on {record.where()}")
        if units in by_units:
            raise FigureError(f"two records for line{units} in the {name} range, on lines "
                              f"{by_units[units].line_number} and {record.line_number}")
        by_units[units] = record
    missing = [f"line{units}" for units in LINE_UNITS if units not in by_units]
    if missing:
        raise FigureError(f"no record for {', '.join(missing)} in the {name} range")

    ordered = [by_units[units] for units in LINE_UNITS]
    for units, record in zip(LINE_UNITS, ordered):
        if not record.level("v_end", record.supply_voltage()):
            raise FigureError(f"the edge never left line{units} in the {name} range, on {record.where()}")
        unit_delay(record)
    for before, after in zip(ordered, ordered[1:]):
        if after.number("t_enter") <= before.number("t_leave"):
            raise FigureError(f"the edge enters line{after.value('units')} before it leaves line{before.value('units')} "
                              f"in the {name} range, on {after.where()}")
    return ordered


def lsb_figures(text):
    """fine_ps and coarse_ps: the six line delays of each range, each from its own input edge, summed over 63 units."""
    found = records(text, "line")
    figures = {}
    for name in RANGES:
        delay = sum(record.number("t_leave") - record.number("t_enter") for record in path_lines(found, name))
        figures[f"{name}_ps"] = delay / PATH_UNITS * 1e12
    return figures


def path63_figures(text):
    by_range = one_per_range(records(text, "lsb"), "lsb", ranges=("fine",))
    return {"delay_ps": path_delay(by_range["fine"]) * 1e12}


def unit_delay(record):
    """Mean unit delay in seconds of a line record, (t_leave - t_enter) / units."""
    units = record.integer("units")
    if units < 1:
        raise FigureError(f"units={units} on {record.where()}")
    t_enter, t_leave = record.number("t_enter"), record.number("t_leave")
    if t_leave <= t_enter:
        raise FigureError(f"the edge leaves the line ({t_leave:g} s) before it enters ({t_enter:g} s), on {record.where()}")
    return (t_leave - t_enter) / units


# Conversions

def read_code(sign, magnitude):
    """The number a code stands for: m when START came first, -m - 1 otherwise, so +0 and -0 stay apart."""
    return magnitude if sign else -magnitude - 1


@dataclass
class Conversion:
    range: str
    index: int
    t_in: float
    expect: str
    sign: bool
    magnitude: int
    valid_pin: bool
    err_pin: bool

    @property
    def code(self):
        return read_code(self.sign, self.magnitude)

    @property
    def valid(self):
        return self.valid_pin and not self.err_pin

    def reading(self):
        flags = "valid" if self.valid else f"valid {int(self.valid_pin)} err {int(self.err_pin)}"
        return (f"reading {self.range} {self.index}: t_in {self.t_in:.6e} s, expect {self.expect}, "
                f"code {self.code} (s {int(self.sign)}, m {self.magnitude}), {flags}")


def conversion(record):
    vdd = record.supply_voltage()
    bits = [record.level(f"code{k}", vdd) for k in range(6, -1, -1)]
    magnitude = sum(int(bit) << k for bit, k in zip(bits[1:], range(5, -1, -1)))
    return Conversion(
        range=record.word("range", RANGES),
        index=record.integer("index"),
        t_in=record.number("t_in"),
        expect=record.word("expect", ("ordinary", "pos_sat", "neg_sat", "none")),
        sign=bits[0],
        magnitude=magnitude,
        valid_pin=record.level("valid", vdd),
        err_pin=record.level("err", vdd),
    )


def fit_line(t_in, codes):
    """Least-squares line code = t_in / lsb + offset. Returns (lsb in seconds, offset in LSB)."""
    picoseconds = np.asarray(t_in, dtype=float) * 1e12
    codes = np.asarray(codes, dtype=float)
    if len(picoseconds) < 2 or np.ptp(picoseconds) == 0:
        raise FigureError("a line needs at least two different inputs")
    slope, offset = np.polyfit(picoseconds, codes, 1)
    if slope == 0:
        raise FigureError("the codes do not move with the input, so there is no LSB")
    return 1e-12 / slope, float(offset)


def line_distance(t_in, codes, lsb, offset):
    return np.abs(np.asarray(codes, dtype=float) - (np.asarray(t_in, dtype=float) / lsb + offset))


def score(item, lsb, offset):
    """Distance of one conversion from the range's line in LSB, or 64 for a gross error."""
    if item.expect == "ordinary":
        if not item.valid:
            return GROSS_ERROR
        far = abs(item.t_in) > 1.5 * NOMINAL_LSB[item.range]
        if far and (item.code >= 0) != (item.t_in > 0):
            return GROSS_ERROR
        return float(line_distance([item.t_in], [item.code], lsb, offset)[0])
    if item.expect == "pos_sat":
        return 0.0 if item.valid and item.code == 63 else GROSS_ERROR
    if item.expect == "neg_sat":
        return 0.0 if item.valid and item.code == -64 else GROSS_ERROR
    return 0.0 if not item.valid_pin else GROSS_ERROR


def convert_figures(text, note=lambda line: None):
    """err_lsb over both ranges, with each range's fitted LSB and zero-input offset. note() gets one reading per frame."""
    items = [conversion(record) for record in records(text, "frame")]
    seen = {}
    for item in items:
        key = (item.range, item.index)
        if key in seen:
            raise FigureError(f"frame {item.index} of the {item.range} range appears twice")
        seen[key] = item

    figures, worst = {}, []
    for name in RANGES:
        mine = [item for item in items if item.range == name]
        fitted = [item for item in mine if item.expect == "ordinary" and item.valid]
        if len(fitted) < 4:
            for item in mine:
                note(item.reading())
            raise FigureError(f"the {name} range has {len(fitted)} valid ordinary conversions of {len(mine)} frames, and a line needs 4")

        lsb, offset = fit_line([item.t_in for item in fitted], [item.code for item in fitted])
        scores = [score(item, lsb, offset) for item in mine]
        for item, value in zip(mine, scores):
            note(f"{item.reading()}, {value:.3f} LSB off")
        worst.append(max(scores))
        figures[f"{name}_lsb_ps"] = lsb * 1e12
        figures[f"{name}_offset_lsb"] = offset + 0.5

    return {"err_lsb": max(worst), **figures}


# Supply current

def read_wrdata(path):
    """Time and the value columns of a wrdata file, written with wr_singlescale unset.

    ngspice 45 then writes a scale column before every value column (time, I(VDD), time, I(VDDD)), and
    with wr_vecnames set a line of names first. With wr_singlescale set it writes one time column only
    (time, I(VDD), I(VDDD)), which this reader refuses for its odd column count.
    """
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not rows and number == 1 and not any(_NUMBER.fullmatch(word) for word in words):
            continue
        if len(words) % 2 or not all(_NUMBER.fullmatch(word) for word in words):
            raise FigureError(f"line {number} of {path} is not pairs of time and value: {line[:120]!r}")
        if rows and len(words) != len(rows[0]):
            raise FigureError(f"line {number} of {path} has {len(words)} columns, not {len(rows[0])}")
        rows.append([float(word) for word in words])
    if not rows:
        raise FigureError(f"{path} holds no data")

    table = np.array(rows)
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise FigureError(f"the time columns of {path} differ")
    if np.any(np.diff(time) < 0):
        raise FigureError(f"time runs backwards in {path}")
    return time, [table[:, column] for column in range(1, table.shape[1], 2)]


def window_average(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule, interpolating at both ends."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not stop > start:
        raise FigureError(f"the window [{start:g}, {stop:g}] s is empty")
    if time[0] > start or time[-1] < stop:
        raise FigureError(f"the data cover [{time[0]:g}, {time[-1]:g}] s, not the window [{start:g}, {stop:g}] s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise FigureError(f"the window [{start:g}, {stop:g}] s holds {np.count_nonzero(inside)} points")

    middle = (time > start) & (time < stop)
    times = np.concatenate(([start], time[middle], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[middle], [np.interp(stop, time, value)]))
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (stop - start))


def supply_current(record, folder):
    """Mean current drawn from VDD and VDDD together over the record's window, in amperes.

    ngspice reports a source's current as flowing into its + terminal, so a supply that delivers
    current reads negative, and the drawn current is -(I(VDD) + I(VDDD)).
    """
    name = record.word("range", RANGES)
    start, stop, frames = record.number("t0"), record.number("t1"), record.integer("frames")
    if frames < 1:
        raise FigureError(f"frames={frames} on {record.where()}")
    period = (stop - start) / frames
    if not math.isclose(period, FRAME[name], rel_tol=1e-3):
        raise FigureError(f"the window holds {frames} frames of {period:g} s, not of the {name} range's {FRAME[name]:g} s, on {record.where()}")

    path = Path(folder) / f"supply_{name}.txt"
    time, columns = read_wrdata(path)
    if len(columns) != 2:
        raise FigureError(f"{path} holds {len(columns)} currents, not I(VDD) and I(VDDD)")
    drawn = -(columns[0] + columns[1])
    mean = window_average(time, drawn, start, stop)
    if mean <= 0:
        raise FigureError(f"the supplies deliver {mean * 1e6:g} uA on average in the {name} range, so the sign of {path} is wrong")
    return mean


def supply_figures(folder):
    by_range = one_per_range(records(read_log(folder), "supply"), "supply")
    return {f"{name}_ua": supply_current(by_range[name], folder) * 1e6 for name in RANGES}


# Sign threshold

def sign_decision(found, t_in):
    """True when the one sign record of a run says START came first. found holds that run's sign records."""
    if len(found) != 1:
        raise FigureError(f"the run at t_in {t_in:.6e} s printed {len(found)} sign records, not one")
    record = found[0]
    printed = record.number("t_in")
    if abs(printed - t_in) > 1e-5 * abs(t_in) + 1e-18:
        raise FigureError(f"the run was asked for t_in {t_in:.6e} s and reports {printed:.6e} s, on {record.where()}")
    vdd = record.supply_voltage()
    first_a, first_b = record.level("qa6", vdd), record.level("qb6", vdd)
    if first_a == first_b:
        state = "both granted" if first_a else "undecided"
        raise FigureError(f"the sign stage is {state} at t_in {t_in:.6e} s, on {record.where()}")
    return first_a


def find_threshold(decide, low=-20e-12, high=20e-12, limit=1e-9, growth=3, resolution=0.1e-12, max_runs=30):
    """The input where decide(t_in) turns from False (STOP first) to True (START first), by bisection.

    Both ends are tried first. While they agree, the next bracket starts at the far end of the last one,
    on the threshold's side, and is growth times as wide, until it holds the threshold or reaches
    +/-limit. The search stops once the bracket is no wider than resolution, and fails if it would take
    more than max_runs runs.
    """
    if not -limit <= low < high <= limit or resolution <= 0 or growth < 1 or max_runs < 2:
        raise FigureError(f"no search from {low:g} to {high:g} s within {limit:g} s to {resolution:g} s in {max_runs} runs")
    runs = 0

    def ask(t_in):
        nonlocal runs
        if runs >= max_runs:
            raise FigureError(f"{runs} runs left a bracket of {(high - low) * 1e12:g} ps, wider than {resolution * 1e12:g} ps")
        runs += 1
        return bool(decide(t_in))

    at_low, at_high = ask(low), ask(high)
    while at_low == at_high:
        side = "START" if at_low else "STOP"
        if (low <= -limit) if at_low else (high >= limit):
            raise FigureError(f"both {low:g} s and {high:g} s read {side} first, so no threshold lies within {limit:g} s")
        width = high - low
        if at_low:
            high, at_high = low, at_low
            low = max(-limit, low - growth * width)
            at_low = ask(low)
        else:
            low, at_low = high, at_high
            high = min(limit, high + growth * width)
            at_high = ask(high)
    if at_low:
        raise FigureError(f"{low:g} s reads START first and {high:g} s STOP first, so the sign is inverted")

    while high - low > resolution:
        middle = (low + high) / 2
        if ask(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


# Post scripts

def run_post(compute, argv=None):
    """Main of a post script: compute(folder) gives the figures, printed as 'name = value'.

    The folder is the one argument, or else SIGNOFF_DIR. Returns the exit status.
    """
    script = Path(sys.argv[0]).name or "post"
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 1:
        print(f"{script}: give at most one run folder", file=sys.stderr)
        return 2
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        figures = compute(Path(folder))
    except FigureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0
