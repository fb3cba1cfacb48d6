"""Zero-input offset of the fine range: the sign threshold of the front, over the LSB of a line8 run with the same seed."""

import os
import re
import subprocess
import sys
from pathlib import Path

import figures
from figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
FRONT = ROOT / "benches" / "offset_front.sp"
LINE = ROOT / "benches" / "offset_line8.sp"
TIMEOUT_SECONDS = 300

# bisection on the front, in seconds
# The first bracket is off centre because at a corner without mismatch both tracks are exactly
# alike, and an input of exactly zero then leaves the MUTEX balanced for the whole run.
BRACKET = (-19.7e-12, 20.3e-12)
WIDEST = 1e-9
RESOLUTION = 0.1e-12
MAX_RUNS = 30

_SPICE_ERROR = re.compile(
    r"^\s*(?:error\b(?!\s*=)|fatal\b)|^\s*\.?meas\w*\s.*\bfailed!|simulation\(s\) aborted|timestep too small|"
    r"no such (?:vector|variable|command)|^\s*undefined parameter|unable to open|is not a valid .* line|"
    r"too (?:few|many) parameters",
    re.I | re.M)


def spice_errors(text):
    """The lines of an ngspice log that void its results, failed measures included."""
    return [match.group(0).strip() for match in re.finditer(r"^.*$", text, re.M) if _SPICE_ERROR.search(match.group(0))]


def fill_template(template, header, netlist, root, t_in=None):
    """The deck for one run. Only the single-word placeholders are replaced, so SPICE expressions in braces stay."""
    needed = ["{header}", "{netlist}"] + ([] if t_in is None else ["{t_in}"])
    for placeholder in needed:
        if placeholder not in template:
            raise FigureError(f"the offset deck template has no {placeholder}")
    values = {"{header}": str(header), "{netlist}": str(netlist), "{root}": str(root)}
    if t_in is not None:
        values["{t_in}"] = f"{t_in:.12e}"
    for placeholder, value in values.items():
        template = template.replace(placeholder, value)
    return template


def run_ngspice(deck, log, timeout=TIMEOUT_SECONDS):
    """Run one deck in batch mode in its own folder and return what it printed on stdout.

    stdout and stderr are kept apart, because ngspice writes them unbuffered and buffered and a
    message could otherwise land in the middle of a record.
    """
    deck, log = Path(deck), Path(log)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                              text=True, errors="replace", timeout=timeout,
                              env={**os.environ, "ROOT": str(ROOT)})
    except FileNotFoundError:
        raise FigureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FigureError(f"ngspice ran past {timeout} s on {deck}") from None

    log.write_text(done.stdout + "\n--- stderr ---\n" + done.stderr)
    if done.returncode != 0:
        raise FigureError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    found = spice_errors(done.stdout + "\n" + done.stderr)
    if found:
        raise FigureError(f"ngspice printed {found[0]!r} on {deck}; see {log}")
    return done.stdout


def same_draw(record, first):
    """Fail unless the record's bias voltage equals the first run's, which shows that both runs drew the same mismatch."""
    if record.number("vbn") != first.number("vbn"):
        raise FigureError(f"VBN reads {record.value('vbn')} V on {record.where()} and {first.value('vbn')} V in the "
                          f"first front run, so the runs of this sample did not draw the same mismatch")


def measure_offset(simulate_front, simulate_line, note=lambda line: None):
    """zero_ps (signed), zero_lsb (unsigned, over the line8 LSB) and lsb_ps.

    The line8 deck draws its reference and bias in its own netlist order, so its LSB is that of
    a sample of the same statistics, not exactly this sample's.

    simulate_line() runs line8 and returns its log, and simulate_front(t_in) runs the front at one input.
    """
    found = figures.one_per_range(figures.records(simulate_line(), "line"), "line", ranges=("fine",))
    lsb = figures.unit_delay(found["fine"])
    note(f"line8 run: LSB {lsb * 1e12:.4f} ps")
    first = {}

    def decide(t_in):
        sign = figures.records(simulate_front(t_in), "sign")
        decision = figures.sign_decision(sign, t_in)
        same_draw(sign[0], first.setdefault("run", sign[0]))
        note(f"front run at t_in {t_in:.6e} s: {'START' if decision else 'STOP'} first, VBN {sign[0].value('vbn')} V")
        return decision

    threshold = figures.find_threshold(decide, *BRACKET, limit=WIDEST, resolution=RESOLUTION, max_runs=MAX_RUNS)
    return {"zero_ps": threshold * 1e12, "zero_lsb": abs(threshold) / lsb, "lsb_ps": lsb * 1e12}


class DeckRunner:
    """Fills one template and runs ngspice on it, one numbered deck a run."""

    def __init__(self, name, template, header, netlist, folder, timeout=TIMEOUT_SECONDS):
        self.name = name
        self.template = template
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.timeout = timeout
        self.count = 0

    def __call__(self, t_in=None):
        self.count += 1
        deck = self.folder / f"{self.name}_{self.count:02d}.sp"
        deck.write_text(fill_template(self.template, self.header, self.netlist, ROOT, t_in))
        return run_ngspice(deck, deck.with_suffix(".log"), self.timeout)


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) not in (0, 2):
        print("offset.py: give both templates (front and line8) or neither", file=sys.stderr)
        return 2
    front_path, line_path = (Path(arg) for arg in args) if args else (FRONT, LINE)
    try:
        settings = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist")}
        missing = [f"SIGNOFF_{name.upper()}" for name, value in settings.items() if not value]
        if missing:
            raise FigureError(f"{', '.join(missing)} not set")
        for path in (front_path, line_path, Path(settings["header"]), Path(settings["netlist"])):
            if not path.is_file():
                raise FigureError(f"{path} is missing")

        runners = [DeckRunner(name, path.read_text(), settings["header"], settings["netlist"], settings["dir"])
                   for name, path in (("front", front_path), ("line", line_path))]
        found = measure_offset(*runners, note=lambda line: print(line, file=sys.stderr, flush=True))
    except FigureError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
