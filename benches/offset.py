"""Zero-input offset of the fine range: the sign stage's threshold found by bisection, over that run's LSB."""

import os
import re
import subprocess
import sys
from pathlib import Path

import figures
from figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "offset_deck.sp"
FINE = 0
LSB_INPUT = 12.6e-9
TIMEOUT_SECONDS = 300
RESOLUTION = 0.25e-12

_SPICE_ERROR = re.compile(
    r"^\s*(?:error\b(?!\s*=)|fatal\b)|^\s*\.?meas\w*\s.*\bfailed!|simulation\(s\) aborted|timestep too small|"
    r"no such (?:vector|variable|command)|^\s*undefined parameter|unable to open|is not a valid .* line|"
    r"too (?:few|many) parameters",
    re.I | re.M)


def spice_errors(text):
    """The lines of an ngspice log that void its results, failed measures included."""
    return [match.group(0).strip() for match in re.finditer(r"^.*$", text, re.M) if _SPICE_ERROR.search(match.group(0))]


def fill_template(template, header, netlist, root, t_in, range_select=FINE):
    """The deck for one run. Only the five placeholders are replaced, so SPICE expressions in braces stay."""
    for needed in ("{header}", "{netlist}", "{t_in}"):
        if needed not in template:
            raise FigureError(f"the offset deck template has no {needed}")
    values = {"{header}": str(header), "{netlist}": str(netlist), "{root}": str(root),
              "{t_in}": f"{t_in:.12e}", "{range}": str(range_select)}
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


def measure_offset(simulate, note=lambda line: None):
    """zero_ps (signed), zero_lsb (unsigned, in that run's LSB) and lsb_ps. simulate(t_in) runs the template at one input and returns its log."""
    log = simulate(LSB_INPUT)
    if not figures.sign_decision(figures.records(log, "sign"), LSB_INPUT):
        raise FigureError(f"the run at t_in {LSB_INPUT:g} s reads STOP first")
    by_range = figures.one_per_range(figures.records(log, "lsb"), "lsb", ranges=("fine",))
    lsb = figures.path_delay(by_range["fine"]) / figures.PATH_UNITS
    note(f"run at t_in {LSB_INPUT:.6e} s: LSB {lsb * 1e12:.4f} ps")

    def decide(t_in):
        first = figures.sign_decision(figures.records(simulate(t_in), "sign"), t_in)
        note(f"run at t_in {t_in:.6e} s: {'START' if first else 'STOP'} first")
        return first

    threshold = figures.find_threshold(decide, resolution=RESOLUTION)
    return {"zero_ps": threshold * 1e12, "zero_lsb": abs(threshold) / lsb, "lsb_ps": lsb * 1e12}


class DeckRunner:
    """simulate() for measure_offset: fills the template and runs ngspice, one numbered deck a run."""

    def __init__(self, template, header, netlist, folder, timeout=TIMEOUT_SECONDS):
        self.template = template
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.timeout = timeout
        self.count = 0

    def __call__(self, t_in):
        self.count += 1
        deck = self.folder / f"offset_{self.count:02d}.sp"
        deck.write_text(fill_template(self.template, self.header, self.netlist, ROOT, t_in))
        return run_ngspice(deck, deck.with_suffix(".log"), self.timeout)


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    template_path = Path(args[0]) if args else TEMPLATE
    try:
        settings = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist")}
        missing = [f"SIGNOFF_{name.upper()}" for name, value in settings.items() if not value]
        if missing:
            raise FigureError(f"{', '.join(missing)} not set")
        if not template_path.is_file():
            raise FigureError(f"{template_path} is missing")
        for name in ("header", "netlist"):
            if not Path(settings[name]).is_file():
                raise FigureError(f"{settings[name]} is missing")

        runner = DeckRunner(template_path.read_text(), settings["header"], settings["netlist"], settings["dir"])
        found = measure_offset(runner, note=lambda line: print(line, file=sys.stderr, flush=True))
    except FigureError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
