"""Transistor codes of the whole converter against the model's at sixteen code-centre inputs, fine range.

One ngspice session runs two frames that give the model its unit delays and skews, calls this
script with --pick to choose the inputs, loads them and runs sixteen frames. The MUTEX offsets
are taken as zero, as a corner without mismatch has only the layout's own.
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
# the codes are read 3 ns after each capture edge, so sixteen frames end inside 0.8 us
SAMPLE_AFTER_NS = 3.0
# block frames: START in its slot of frame 0, STOP first 12 ns after ARM rises, as late in the
# window as a conversion's edges; the window closes 40 ns after ARM, and the frames end as
# the block runs do
EDGE_A = (frames.FIRST_EDGE + frames.START_SLOT["fine"]) * 1e-9
EDGE_B = (frames.FIRST_EDGE + 12.0) * 1e-9
BLOCK_END = blocks.LONG + blocks.TAIL
TIMEOUT_SECONDS = 3600


def placeholder_frames():
    return [("ordinary", 0.05, "level")] * INPUTS


def stop_pulses():
    """Release time of STOP in every frame, in ns; the picked inputs set each rise."""
    return [frames.edges("fine", index, 0.05, "level")[1][1] for index in range(INPUTS)]


def start_pulses():
    return [frames.edges("fine", index, 0.05, "level")[0] for index in range(INPUTS)]


def agree_deck(header, netlist):
    runs = frames.frame_edges({"fine": placeholder_frames()})
    out = frames.netlist("whole converter at the model's code centres, fine range", runs)
    title, rest = out[0], out[1:]
    nets = blocks.saved_nets(PREFIX, hooks=False)
    _, last_capture = frames.frame_times("fine", INPUTS - 1)
    starts = " ".join(f"{rise:.3f}n 0 {rise + frames.EDGE:.3f}n $&logic_supply {fall:.3f}n $&logic_supply "
                      f"{fall + frames.EDGE:.3f}n 0" for rise, fall in start_pulses())
    stops = []
    for index, fall in enumerate(stop_pulses()):
        stops.append(f"$&stop{index} 0 $&top{index} $&logic_supply {fall:.3f}n $&logic_supply "
                     f"{fall + frames.EDGE:.3f}n 0")

    control = [
        ".control",
        "let logic_supply = @vddd[dc]",
        "save " + " ".join(f"v({net})" for net in nets) + " " + " ".join(f"v({GRANT}{k})" for k in range(14))
        + " " + " ".join(f"v({pin})" for pin in frames.PINS),
        *blocks.delay_runs(nets, PREFIX, ("vsta_fine", "vsto_fine"), EDGE_A, EDGE_B, BLOCK_END, GRANT,
                           "logic_supply", lambda run: f"grants_{run}.txt", op=True),
        "* the model picks the inputs",
        f"shell {sys.executable} {Path(__file__).resolve()} --pick",
        "load picks.raw",
        *[f"let stop{k} = stop[{k}]" for k in range(INPUTS)],
        *[f"let top{k} = stop{k} + {frames.EDGE}n" for k in range(INPUTS)],
        *[f"let t{k} = t_in[{k}]" for k in range(INPUTS)],
        *[f"set t_in_{k} = \"$&t{k}\"" for k in range(INPUTS)],
        f"alter @vsta_fine[pwl] = [ 0 0 {starts} ]",
        f"alter @vsto_fine[pwl] = [ 0 0 {' '.join(stops)} ]",
        "* sixteen conversions",
        "op",
        f"tran 1n {last_capture + SAMPLE_AFTER_NS + 1.0:.1f}n",
        "let supply = v(vdd)[0]",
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
    units, skew_a, _, skew_b = blocks.delays(folder, figures.parse_records(text), PREFIX, hooks=False)
    converter = tdc.Converter(units, skew_a, skew_b, np.zeros(tdc.STAGES), origin={"offsets": "zero"})
    tdc.save(converter, folder / "converter.json")
    t_in, codes = tdc.code_centres(converter, INPUTS)
    # the deck takes inputs to the picosecond
    t_in = np.round(t_in * 1e12) * 1e-12
    starts = np.array([rise for rise, _ in start_pulses()]) * 1e-9
    write_raw(folder / "picks.raw", starts + t_in, t_in)
    return converter, t_in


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
        t_in, _ = tdc.code_centres(converter, INPUTS)
        t_in = np.round(t_in * 1e12) * 1e-12
        worst, rows = compare(t_in, tdc.convert(converter, t_in), log)
    except (FigureError, ValueError, OSError) as error:
        print(f"agree.py: {error}", file=sys.stderr)
        return 1

    with open(folder / "codes.csv", "w") as table:
        table.write("t_in_ps,model_code,transistor_code\n")
        for t_value, model_code, code in rows:
            table.write(f"{t_value * 1e12:.1f},{model_code},{'' if code is None else code}\n")
            print(f"input {t_value * 1e12:9.1f} ps: model {model_code:4d}, transistors "
                  f"{'invalid' if code is None else code}", file=sys.stderr)
    print(f"max_diff_lsb = {worst:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
