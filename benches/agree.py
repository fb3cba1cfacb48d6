"""Transistor codes of the whole converter against the model's at sixteen code-centre inputs, fine range.

One ngspice session runs three conversions and two block frames that give the model its unit
delays and skews, calls this script with --pick to place the inputs at the model's code centres,
loads them and runs sixteen frames. The MUTEX offsets are taken as zero, as a corner without
mismatch has only the layout's own.
"""

import sys
from pathlib import Path

import numpy as np

import blocks
import figures
from blocks import FigureError, tdc
from offset import run_ngspice

sys.path.insert(0, str(blocks.ROOT / "scripts"))
import make_frame_decks as frames  # noqa: E402

INPUTS = 16
PREFIX = "xtdc.xa."
GRANT = "xtdc.g"
VBN = PREFIX + "vbn"
# the codes are read 3 ns after each capture edge, so sixteen frames end inside 0.8 us
SAMPLE_AFTER_NS = 3.0
TIMEOUT_SECONDS = 3600

# RST's edges step VBN in every frame, so the frames just after the operating point see a lower
# VBN than a running converter; at ss_cold it comes within 0.3 mV of its running level by the
# fourth frame. The block frames therefore follow three conversions in their own transient.
WARM_UP_NS = (-2.35, 1.15, -0.45)
BLOCK_A = len(WARM_UP_NS)
BLOCK_B = BLOCK_A + 1
# START first in its slot with STOP LONG after it, then STOP 12 ns after ARM with START where
# every stage grants B; each ends BLOCK_END_NS after its earlier edge, before the capture edge
B_STOP_NS = 12.0
BLOCK_END_NS = (blocks.LONG + blocks.TAIL) * 1e9


def stage_inputs():
    """The A and B input nets of stages 6 to 0 in the converter, as (k, a, b)."""
    return [(k, found["a"], found["b"]) for k in range(tdc.STAGES - 1, -1, -1)
            for found in [blocks.stage_nets(k, PREFIX, hooks=False)]]


def line_ends():
    """Input and output nets of lines 32 to 1 in the converter, as (k, ds, dl)."""
    return [(k, f"{PREFIX}x{k}.ds", f"{PREFIX}x{k}.dl") for k in range(tdc.STAGES - 1, 0, -1)]


def input_nets():
    return ["vdd", *[net for _, a, b in stage_inputs() for net in (a, b)],
            *[net for _, ds, dl in line_ends() for net in (ds, dl)], VBN]


def block_frames():
    """(expect, t_in in ns, shape) of the frames of the block transient; frame B's edges are set in the run."""
    return [("ordinary", t_in, "level") for t_in in WARM_UP_NS] + [("ordinary", blocks.LONG * 1e9, "level"),
                                                                    ("ordinary", -0.05, "level")]


def placeholder_frames():
    return [("ordinary", 0.05, "level")] * INPUTS


def arm_ns(index):
    return frames.frame_times("fine", index)[0]


def slot_ns(index):
    return arm_ns(index) + frames.START_SLOT["fine"]


def block_windows():
    """Start and end of each block frame, in seconds."""
    end_a = slot_ns(BLOCK_A) + BLOCK_END_NS
    end_b = arm_ns(BLOCK_B) + B_STOP_NS + BLOCK_END_NS
    return {"delay_a": (arm_ns(BLOCK_A) * 1e-9, end_a * 1e-9), "delay_b": (arm_ns(BLOCK_B) * 1e-9, end_b * 1e-9)}


def _pulse(rise, fall):
    """PWL points of one pulse; rise is a time in ns or the control-language words of its two corners."""
    if isinstance(rise, tuple):
        up = f"{rise[0]} 0 {rise[1]} $&logic_supply"
    else:
        up = f"{rise:.3f}n 0 {rise + frames.EDGE:.3f}n $&logic_supply"
    return f"{up} {fall:.3f}n $&logic_supply {fall + frames.EDGE:.3f}n 0"


def alter_edges(frame_list, starts=None, stops=None):
    """alter lines for the START and STOP pulses of frame_list; starts and stops map a frame to its rise."""
    lines = []
    for source, pin, named in (("vsta_fine", 0, starts or {}), ("vsto_fine", 1, stops or {})):
        pulses = []
        for index, (expect, t_in, shape) in enumerate(frame_list):
            rise, fall = frames.edges("fine", index, t_in, shape)[pin]
            pulses.append(_pulse(named.get(index, rise), fall))
        lines.append(f"alter @{source}[pwl] = [ 0 0 {' '.join(pulses)} ]")
    return lines


def agree_deck(header, netlist):
    runs = frames.frame_edges({"fine": placeholder_frames()})
    out = frames.netlist("whole converter at the model's code centres, fine range", runs)
    title, rest = out[0], out[1:]
    nets = blocks.saved_nets(PREFIX, hooks=False)
    windows = block_windows()
    _, last_capture = frames.frame_times("fine", INPUTS - 1)
    b_stop = arm_ns(BLOCK_B) + B_STOP_NS

    def block_record(run, edge_ns):
        return [f"meas tran probe_at FIND v({VBN}) AT={edge_ns:.3f}n",
                f"wrdata {run}.txt " + " ".join(f"v({net})" for net in nets),
                *blocks.grant_record(f"grants run={run} from={windows[run][0]:.6e} probe=$&probe_at", grant=GRANT,
                                     to=f"grants_{run}.txt")]

    save = ("save " + " ".join(f"v({net})" for net in nets) + " " + " ".join(f"v({GRANT}{k})" for k in range(14))
            + " " + " ".join(f"v({pin})" for pin in frames.PINS) + f" v({VBN})")
    control = [
        ".control",
        "let logic_supply = @vddd[dc]",
        save,
        "* three conversions, then START first beyond full scale",
        *alter_edges(block_frames()[:BLOCK_B]),
        "* an operating point that fails voids the run here, before tran can fall back to a transient one",
        "op",
        "* a stop set before the operating point is checked in it, where there is no time",
        f"stop when time > {windows['delay_a'][1]:.6e}",
        f"tran 1n {windows['delay_b'][1]:.6e}",
        *block_record("delay_a", slot_ns(BLOCK_A)),
        "* STOP first, with START where every stage grants B",
        *blocks.span_lines(PREFIX, windows["delay_a"][0]),
        f"let b_rise = {b_stop * 1e-9:.6e} + span",
        f"let b_top = b_rise + {frames.EDGE}n",
        *alter_edges(block_frames(), starts={BLOCK_B: ("$&b_rise", "$&b_top")}, stops={BLOCK_B: b_stop}),
        "* delete takes the save list with the stop, and a run without one keeps every node",
        "delete all",
        save,
        "resume",
        *block_record("delay_b", b_stop),
        "destroy all",
        "* the model picks the inputs",
        f"shell {sys.executable} {Path(__file__).resolve()} --pick",
        "load picks.raw",
        *[f"let stop{k} = stop[{k}]" for k in range(INPUTS)],
        *[f"let top{k} = stop{k} + {frames.EDGE}n" for k in range(INPUTS)],
        *[f"let t{k} = t_in[{k}]" for k in range(INPUTS)],
        *[f"set t_in_{k} = \"$&t{k}\"" for k in range(INPUTS)],
        *alter_edges(placeholder_frames(), stops={k: (f"$&stop{k}", f"$&top{k}") for k in range(INPUTS)}),
        "* sixteen conversions",
        "op",
        f"tran 1n {last_capture + SAMPLE_AFTER_NS + 1.0:.1f}n",
        "let supply = v(vdd)[0]",
        "wrdata stages.txt " + " ".join(f"v({net})" for net in input_nets()),
        *frames.frame_records("fine", placeholder_frames(), SAMPLE_AFTER_NS, lambda index: f"$t_in_{index}"),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join([title, f".include {header}", f".include {netlist}", *rest, *control])


# picking, inside the run

def write_raw(path, stops, t_in):
    """An ASCII rawfile of the STOP rise times and inputs, which ngspice's load reads."""
    lines = ["Title: agree inputs", "Date: none", "Plotname: picks", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(stops)}", "Variables:",
             "\t0\tindex\tnotype", "\t1\tstop\ttime", "\t2\tt_in\ttime", "Values:"]
    for index, (stop, value) in enumerate(zip(stops, t_in)):
        lines += [f" {index}\t{index}", f"\t{stop:.12e}", f"\t{value:.12e}"]
    Path(path).write_text("\n".join(lines) + "\n")


def pick(folder):
    """Converter from the two block frames, and the inputs at its code centres."""
    folder = Path(folder)
    (folder / "picks.raw").unlink(missing_ok=True)
    text = "\n".join((folder / f"grants_{run}.txt").read_text() for run in ("delay_a", "delay_b")
                     if (folder / f"grants_{run}.txt").is_file())
    found = figures.parse_records(text)
    units, skew_a, _, skew_b = blocks.delays(folder, found, PREFIX, hooks=False)
    origin = {"offsets": "zero", **{f"vbn_{record.value('run')}": record.number("probe") for record in found}}
    converter = tdc.Converter(units, skew_a, skew_b, np.zeros(tdc.STAGES), origin=origin)
    tdc.save(converter, folder / "converter.json")
    t_in = inputs(converter)
    starts = np.array([slot_ns(index) for index in range(INPUTS)]) * 1e-9
    write_raw(folder / "picks.raw", starts + t_in, t_in)
    return converter, t_in


def inputs(converter):
    """The code centres in the order they run, to the picosecond the deck takes.

    The smallest codes run first: in the first frames after the operating point VBN is still
    below its running level (4 mV at ss_cold in frame 0), and a code's error from a given gain
    difference grows with the code.
    """
    t_in, codes = tdc.code_centres(converter, INPUTS)
    order = np.lexsort((codes, np.abs(codes)))
    return np.round(t_in[order] * 1e12) * 1e-12


def compare(t_in, model_codes, log):
    """Largest distance in LSB between the model's codes and the transistor codes; an invalid frame counts 64."""
    readings = [figures.conversion(record) for record in figures.records(log, "frame")]
    if len(readings) != len(t_in):
        raise FigureError(f"the converter run read {len(readings)} frames, not {len(t_in)}")
    rows, worst = [], 0.0
    for reading, expected, model_code in zip(readings, t_in, model_codes):
        if abs(reading.t_in - expected) > 1e-15:
            raise FigureError(f"frame {reading.index} ran at {reading.t_in:.4e} s, not at {expected:.4e} s")
        difference = abs(reading.code - int(model_code)) if reading.valid else figures.GROSS_ERROR
        worst = max(worst, difference)
        rows.append((reading.t_in, int(model_code), reading.code if reading.valid else None))
    return worst, rows


# transistor against model, stage by stage

def frame_crossings(path, count=INPUTS):
    """Crossing of every stage input and line end in every frame, and VBN as START rises.

    Shapes (count, 26) and (count,): columns 0 to 13 are the A and B inputs of stages 6 to 0, and
    columns 14 to 25 the input and output of lines 32 to 1.
    """
    nets = input_nets()
    time, values = figures.read_wrdata(path)
    if len(values) != len(nets):
        raise FigureError(f"{path} holds {len(values)} signals, the deck wrote {len(nets)}")
    half = 0.5 * float(values[0][0])
    crossings = np.zeros((count, len(nets) - 2))
    vbn = np.zeros(count)
    for index in range(count):
        arm, capture = (t * 1e-9 for t in frames.frame_times("fine", index))
        for column, value in enumerate(values[1:-1]):
            found = blocks.crossing(time, value, half, arm)
            if found is None or found > capture:
                raise FigureError(f"{nets[column + 1]} does not rise in frame {index}, so its residuals are unknown")
            crossings[index, column] = found
        vbn[index] = np.interp(crossings[index, 0], time, values[-1])
    return crossings, vbn


def residual_table(crossings, converter, t_in):
    """Transistor minus model t_B - t_A at the inputs of stages 6 to 0, one row an input, in seconds."""
    inputs = crossings[:, :2 * tdc.STAGES]
    transistor = inputs[:, 1::2] - inputs[:, 0::2]
    model_residual = tdc.residuals(converter, t_in)[:, ::-1]
    if transistor.shape != model_residual.shape:
        raise FigureError(f"{transistor.shape[0]} frames against {model_residual.shape[0]} inputs")
    return transistor - model_residual


def line_table(crossings, converter):
    """Transistor minus model delay of lines 32 to 1 in every frame, in seconds."""
    ends = crossings[:, 2 * tdc.STAGES:]
    if ends.shape[1] != 2 * (tdc.STAGES - 1):
        raise FigureError(f"{ends.shape[1]} line ends, not {2 * (tdc.STAGES - 1)}")
    return (ends[:, 1::2] - ends[:, 0::2]) - converter.lines[:0:-1]


def write_residuals(folder, t_in, difference, lines, vbn, block_vbn=None):
    """residuals.csv and the same table on stderr, with VBN at the block frames' edges if known."""
    head = ["t_in_ps", *[f"stage{k}_ps" for k in range(tdc.STAGES - 1, -1, -1)],
            *[f"line{tdc.WIDTHS[k]}_ps" for k in range(tdc.STAGES - 1, 0, -1)], "vbn_mv"]
    rows = [[f"{value * 1e12:.1f}", *[f"{x * 1e12:.2f}" for x in row], *[f"{x * 1e12:.2f}" for x in line],
             f"{level * 1e3:.3f}"] for value, row, line, level in zip(t_in, difference, lines, vbn)]
    (Path(folder) / "residuals.csv").write_text("\n".join(",".join(row) for row in [head, *rows]) + "\n")
    print("transistor minus model, ps: t_B - t_A at the inputs of stages 6 to 0, then lines 32 to 1; "
          "VBN at START", file=sys.stderr)
    for row in rows:
        print(f"{row[0]:>9} ps:" + "".join(f"{x:>8}" for x in row[1:-1]) + f"  {row[-1]} mV", file=sys.stderr)
    if block_vbn:
        print("VBN at the block frames' earlier edge: " + ", ".join(f"{run} {level * 1e3:.3f} mV"
              for run, level in block_vbn.items()), file=sys.stderr)


def main(argv):
    try:
        if argv == ["--pick"]:
            pick(Path.cwd())
            return 0
        settings = blocks.signoff_settings()
        folder = Path(settings["dir"])
        deck = folder / "agree.sp"
        deck.write_text(agree_deck(settings["header"], settings["netlist"]))
        log = run_ngspice(deck, folder / "agree.log", TIMEOUT_SECONDS)
        converter = tdc.load(folder / "converter.json")
        t_in = inputs(converter)
        worst, rows = compare(t_in, tdc.convert(converter, t_in), log)
        crossings, vbn = frame_crossings(folder / "stages.txt")
        difference = residual_table(crossings, converter, t_in)
        lines = line_table(crossings, converter)
    except (FigureError, ValueError, OSError) as error:
        print(f"agree.py: {error}", file=sys.stderr)
        return 1

    with open(folder / "codes.csv", "w") as table:
        table.write("t_in_ps,model_code,transistor_code\n")
        for t_value, model_code, code in rows:
            table.write(f"{t_value * 1e12:.1f},{model_code},{'' if code is None else code}\n")
            print(f"input {t_value * 1e12:9.1f} ps: model {model_code:4d}, transistors "
                  f"{'invalid' if code is None else code}", file=sys.stderr)
    write_residuals(folder, t_in, difference, lines, vbn,
                    {run: level for run, level in converter.origin.items() if run.startswith("vbn_")})
    print(f"max_diff_lsb = {worst:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
