import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
import offset  # noqa: E402
from figures import FigureError  # noqa: E402

# Stands in for ngspice on the stand-in templates: it reads the input, the threshold, the unit delay
# and the bias voltage from the deck's control lines and prints what the deck would.
FAKE_NGSPICE = '''#!/usr/bin/env python3
import os, re, sys, time
mode = os.environ.get("FAKE_MODE", "")
if mode == "sleep":
    time.sleep(30)
deck = open(sys.argv[-1]).read()
def let(name):
    return float(re.search(rf"let {name} = (\\S+)", deck)[1])
print("Circuit: stand-in")
if mode == "error":
    print("Error: no such vector v(lout)")
if "let t_in" in deck:
    t_in = let("t_in")
    start = t_in > let("threshold")
    qa, qb = (0, 0) if mode == "undecided" else (1.8 * start, 1.8 * (not start))
    vbn = let("vbn") + (1e-3 * (t_in > 0) if mode == "drift" else 0)
    print(f"rec sign t_in={t_in:G} qa6={qa:G} qb6={qb:G} vdd=1.8 vbn={vbn:G}")
else:
    unit = let("unit")
    print(f"rec line range=fine units=8 t_enter=4E-09 t_leave={4e-9 + 8 * unit:G} vdd=1.8 vbn={let('vbn'):G}")
sys.exit(3 if mode == "exit" else 0)
'''


def sign_line(t_in, first_a, first_b=None, vdd=1.8, vbn=0.9):
    first_b = (not first_a) if first_b is None else first_b
    return f"rec sign t_in={t_in:G} qa6={vdd * first_a:G} qb6={vdd * first_b:G} vdd={vdd:G} vbn={vbn:G}"


def line_line(unit, units=8, vbn=0.9):
    return f"rec line range=fine units={units} t_enter=4E-09 t_leave={4e-9 + units * unit:G} vdd=1.8 vbn={vbn:G}"


def converter(threshold, lsb=100e-12, vbn=0.9, front_vbn=None):
    """simulate_front() and simulate_line() of a sign stage with a known threshold and a line of known delay.

    front_vbn(count) gives the bias voltage that the count-th front run prints. The front records the inputs it was asked for.
    """
    asked = []

    def simulate_front(t_in):
        asked.append(t_in)
        printed = vbn if front_vbn is None else front_vbn(len(asked))
        return "\n".join(["Circuit: stand-in", sign_line(t_in, t_in > threshold, vbn=printed)]) + "\n"

    def simulate_line():
        return "Circuit: stand-in\n" + line_line(lsb, vbn=vbn) + "\n"

    simulate_front.asked = asked
    return simulate_front, simulate_line


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return script


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    return folder


# Bisection

def bisection_runs(width, resolution):
    return 2 + math.ceil(math.log2(width / resolution))


@pytest.mark.parametrize("threshold", [0.3e-12, -0.3e-12, 7.77e-12, -13.1e-12])
def test_bisection_finds_known_threshold(threshold):
    runs = []
    found = figures.find_threshold(lambda t_in: runs.append(t_in) or t_in > threshold)
    assert found == pytest.approx(threshold, abs=0.05e-12)
    assert runs[:2] == [-20e-12, 20e-12]
    assert len(runs) == bisection_runs(40e-12, 0.1e-12)


def test_bisection_both_signs_mirror():
    above = figures.find_threshold(lambda t_in: t_in > 0.3e-12)
    below = figures.find_threshold(lambda t_in: t_in > -0.3e-12)
    assert above > 0 > below
    assert abs(above) == pytest.approx(abs(below), abs=1e-18)


@pytest.mark.parametrize("threshold", [150e-12, -150e-12, 0.7e-9, -0.7e-9, 0.999e-9])
def test_bisection_widens_towards_threshold(threshold):
    runs = []
    found = figures.find_threshold(lambda t_in: runs.append(t_in) or t_in > threshold)
    assert found == pytest.approx(threshold, abs=0.05e-12)
    assert all(abs(t_in) <= 1e-9 for t_in in runs)
    # the ends move outward on the threshold's side only
    ends = runs[2:]
    assert all((t_in > 20e-12) if threshold > 0 else (t_in < -20e-12) for t_in in ends[:1])
    assert len(runs) <= 30


def test_bisection_widening_steps():
    runs = []
    figures.find_threshold(lambda t_in: runs.append(t_in) or t_in > 600e-12)
    assert runs[:6] == [-20e-12, 20e-12, pytest.approx(140e-12), pytest.approx(500e-12), pytest.approx(1e-9),
                        pytest.approx(750e-12)]


def test_bisection_final_bracket_within_resolution():
    calls = []
    found = figures.find_threshold(lambda t_in: calls.append(t_in) or t_in > 3.21e-12, resolution=0.05e-12)
    below = max(t_in for t_in in calls if t_in <= 3.21e-12)
    above = min(t_in for t_in in calls if t_in > 3.21e-12)
    assert above - below <= 0.05e-12
    assert below <= found <= above


@pytest.mark.parametrize("threshold, side", [(-2e-9, "START"), (2e-9, "STOP")])
def test_bisection_threshold_beyond_limit_fails(threshold, side):
    runs = []
    with pytest.raises(FigureError, match=f"read {side} first, so no threshold lies within"):
        figures.find_threshold(lambda t_in: runs.append(t_in) or t_in > threshold)
    assert max(abs(t_in) for t_in in runs) == pytest.approx(1e-9)


def test_bisection_inverted_sign_fails():
    with pytest.raises(FigureError, match="inverted"):
        figures.find_threshold(lambda t_in: t_in < 0.3e-12)
    # outside the first bracket an inverted sign sends the search the wrong way, to the limit
    with pytest.raises(FigureError, match="no threshold lies within"):
        figures.find_threshold(lambda t_in: t_in < 300e-12)


def test_bisection_run_limit():
    runs = []
    with pytest.raises(FigureError, match="wider than"):
        figures.find_threshold(lambda t_in: runs.append(t_in) or t_in > 0.3e-12, max_runs=6)
    assert len(runs) == 6


@pytest.mark.parametrize("arguments", [
    {"low": 20e-12, "high": -20e-12},
    {"low": -2e-9, "high": 20e-12},
    {"resolution": 0},
    {"growth": 0.5},
])
def test_bisection_bad_arguments_fail(arguments):
    with pytest.raises(FigureError, match="no search"):
        figures.find_threshold(lambda t_in: t_in > 0, **arguments)


# Sign records

def test_sign_decision_reads_grants():
    assert figures.sign_decision(figures.records(sign_line(1e-12, True), "sign"), 1e-12) is True
    assert figures.sign_decision(figures.records(sign_line(-1e-12, False), "sign"), -1e-12) is False


@pytest.mark.parametrize("line, message", [
    (sign_line(1e-12, True, True), "both granted"),
    (sign_line(1e-12, False, False), "undecided"),
    ("rec sign t_in=1E-12 qa6=0.8 qb6=0 vdd=1.8", "neither low nor high"),
    (sign_line(2e-12, True), "reports 2.000000e-12"),
    ("rec sign t_in=1E-12 qa6=1.8 vdd=1.8", "has no qb6"),
    ("", "0 sign records"),
    (sign_line(1e-12, True) + "\n" + sign_line(1e-12, True), "2 sign records"),
])
def test_sign_decision_bad_record_fails(line, message):
    with pytest.raises(FigureError, match=message):
        figures.sign_decision(figures.records(line, "sign"), 1e-12)


# Offset from a simulated front and line8

@pytest.mark.parametrize("threshold", [0.3e-12, -0.3e-12])
def test_offset_of_known_threshold(threshold):
    front, line = converter(threshold)
    found = offset.measure_offset(front, line)
    assert found["zero_ps"] == pytest.approx(threshold * 1e12, abs=offset.RESOLUTION * 1e12 / 2)
    assert found["zero_lsb"] == pytest.approx(0.003, abs=offset.RESOLUTION / 2 / 100e-12)
    assert found["lsb_ps"] == pytest.approx(100, rel=1e-5)
    assert front.asked[:2] == list(offset.BRACKET)
    assert len(front.asked) <= 12


def test_offset_uses_that_sample_lsb():
    found = offset.measure_offset(*converter(-6e-12, lsb=80e-12))
    assert found["lsb_ps"] == pytest.approx(80, rel=1e-5)
    assert found["zero_ps"] == pytest.approx(-6, abs=offset.RESOLUTION * 1e12 / 2)
    assert found["zero_lsb"] == pytest.approx(0.075, abs=0.001)


def test_offset_far_threshold_widens():
    found = offset.measure_offset(*converter(-45e-12, lsb=200e-12))
    assert found["zero_ps"] == pytest.approx(-45, abs=offset.RESOLUTION * 1e12 / 2)
    assert found["zero_lsb"] == pytest.approx(0.225, abs=0.001)


def test_offset_line_without_record_fails():
    front, _ = converter(0.3e-12)
    with pytest.raises(FigureError, match="no line record for the fine range"):
        offset.measure_offset(front, lambda: "Circuit: stand-in\n")


@pytest.mark.parametrize("line, message", [
    ("rec line range=fine units=8 t_enter=5E-09 t_leave=4E-09 vdd=1.8 vbn=0.9", "leaves the line"),
    ("rec line range=fine units=0 t_enter=4E-09 t_leave=5E-09 vdd=1.8 vbn=0.9", "units=0"),
    ("rec line range=fine units=8 t_enter=4E-09 vdd=1.8 vbn=0.9", "has no t_leave"),
    ("rec line range=coarse units=8 t_enter=4E-09 t_leave=5E-09 vdd=1.8 vbn=0.9", "does not measure"),
    (line_line(100e-12) + "\n" + line_line(100e-12), "two line records"),
])
def test_offset_bad_line_record_fails(line, message):
    front, _ = converter(0.3e-12)
    with pytest.raises(FigureError, match=message):
        offset.measure_offset(front, lambda: line + "\n")


@pytest.mark.parametrize("changed_run", [2, 5])
def test_offset_other_draw_fails(changed_run):
    front, line = converter(0.3e-12, front_vbn=lambda count: 0.91 if count == changed_run else 0.9)
    with pytest.raises(FigureError, match="did not draw the same mismatch"):
        offset.measure_offset(front, line)
    assert len(front.asked) == changed_run


def test_offset_line_draw_is_its_own():
    found = offset.measure_offset(*converter(0.3e-12, vbn=0.87, front_vbn=lambda count: 0.9))
    assert found["zero_ps"] == pytest.approx(0.3, abs=offset.RESOLUTION * 1e12 / 2)


def test_offset_front_without_bias_voltage_fails():
    _, line = converter(0.3e-12)
    with pytest.raises(FigureError, match="has no vbn"):
        offset.measure_offset(lambda t_in: f"rec sign t_in={t_in:G} qa6=1.8 qb6=0 vdd=1.8\n", line)


# Templates and ngspice

def test_front_template_fills_placeholders_and_keeps_spice_braces():
    deck = offset.fill_template(offset.FRONT.read_text(), "/run/header.spice", "/run/cells.spice", "/project", -2.5e-10)
    assert ".include /run/header.spice" in deck
    assert ".include /run/cells.spice" in deck
    assert ".include /project/benches/offset_units.inc" in deck
    assert ".param tin=-2.500000000000e-10" in deck
    assert "let t_in = -2.500000000000e-10" in deck
    assert "{tstart+tin}" in deck and "{vdd}" in deck
    assert "{" not in deck.replace("{tstart+tin+0.1n}", "").replace("{tstart+tin}", "").replace(
        "{tstart+0.1n}", "").replace("{tstart}", "").replace("{vdd}", "")


def test_line_template_fills_placeholders():
    deck = offset.fill_template(offset.LINE.read_text(), "/run/header.spice", "/run/cells.spice", "/project")
    assert ".include /run/header.spice" in deck
    assert ".include /project/cells/tdc_line.sp" in deck
    assert "rec line range=fine units=8" in deck


def test_bias_lines_named_in_one_file():
    named = [path.name for path in (ROOT / "benches").iterdir()
             if path.suffix in (".sp", ".inc") and "VBP" in path.read_text().upper()]
    assert {name for name in named if name.startswith(("offset", "lsb", "path", "analog_top"))} <= {"offset_units.inc"}


def test_template_without_header_fails():
    with pytest.raises(FigureError, match="no {header}"):
        offset.fill_template("* deck\n.include {netlist}\n.param t={t_in}\n", "h", "n", "r", 0)


def test_front_template_without_input_fails():
    with pytest.raises(FigureError, match="no {t_in}"):
        offset.fill_template("* deck\n.include {header}\n.include {netlist}\n", "h", "n", "r", 1e-12)


def test_spice_errors():
    log = "\n".join([
        "Warning: Model issue on line 12",
        "Error: measure  tx  when(WHEN) : out of interval",
        " meas tran tx when v(vdd)=0.5 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
        "error = 1.5",
        "rec sign t_in=0 qa6=0 qb6=1.8 vdd=1.8",
    ])
    assert offset.spice_errors(log) == [
        "Error: measure  tx  when(WHEN) : out of interval",
        "meas tran tx when v(vdd)=0.5 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    ]


def test_run_ngspice_error_line_fails(fake_ngspice, run_folder, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "error")
    deck = run_folder / "deck.sp"
    deck.write_text("let unit = 1e-10\nlet vbn = 0.9\n")
    with pytest.raises(FigureError, match="no such vector"):
        offset.run_ngspice(deck, run_folder / "deck.log")
    assert "no such vector" in (run_folder / "deck.log").read_text()


def test_run_ngspice_exit_code_fails(fake_ngspice, run_folder, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "exit")
    deck = run_folder / "deck.sp"
    deck.write_text("let unit = 1e-10\nlet vbn = 0.9\n")
    with pytest.raises(FigureError, match="exited with 3"):
        offset.run_ngspice(deck, run_folder / "deck.log")


def test_run_ngspice_time_out_fails(fake_ngspice, run_folder, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "sleep")
    deck = run_folder / "deck.sp"
    deck.write_text("* nothing\n")
    with pytest.raises(FigureError, match="ran past"):
        offset.run_ngspice(deck, run_folder / "deck.log", timeout=0.5)


def run_offset(run_folder, front=CASES / "offset_front.sp", line=CASES / "offset_line8.sp", env_drop=(), args=None):
    env = {**os.environ, "SIGNOFF_DIR": str(run_folder), "SIGNOFF_HEADER": str(run_folder / "header.spice"),
           "SIGNOFF_NETLIST": str(run_folder / "cells.spice")}
    for name in env_drop:
        env.pop(name)
    args = [str(front), str(line)] if args is None else args
    return subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py"), *args], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=120)


def stand_in(tmp_path, name, old, new):
    path = tmp_path / name
    path.write_text((CASES / name).read_text().replace(old, new))
    return path


@pytest.mark.parametrize("threshold", ["0.3e-12", "-0.3e-12"])
def test_offset_command_on_stand_in_templates(fake_ngspice, run_folder, tmp_path, threshold):
    front = stand_in(tmp_path, "offset_front.sp", "let threshold = 0.3e-12", f"let threshold = {threshold}")
    done = run_offset(run_folder, front=front)
    assert done.returncode == 0, done.stderr

    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(found["zero_ps"]) == pytest.approx(float(threshold) * 1e12, abs=offset.RESOLUTION * 1e12 / 2)
    assert float(found["zero_lsb"]) == pytest.approx(0.003, abs=offset.RESOLUTION / 2 / 100e-12)
    assert float(found["lsb_ps"]) == pytest.approx(100, abs=1e-3)
    assert len(list(run_folder.glob("line_*.sp"))) == 1
    fronts = sorted(run_folder.glob("front_*.sp"))
    # both ends, then halvings of the 40 ps bracket down to the resolution
    assert len(fronts) == bisection_runs(offset.BRACKET[1] - offset.BRACKET[0], offset.RESOLUTION)
    assert f".include {run_folder / 'header.spice'}" in fronts[0].read_text()


def test_offset_command_lsb_of_line(fake_ngspice, run_folder, tmp_path):
    line = stand_in(tmp_path, "offset_line8.sp", "let unit = 100e-12", "let unit = 200e-12")
    front = stand_in(tmp_path, "offset_front.sp", "let threshold = 0.3e-12", "let threshold = 10e-12")
    done = run_offset(run_folder, front=front, line=line)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(found["lsb_ps"]) == pytest.approx(200, abs=1e-3)
    assert float(found["zero_lsb"]) == pytest.approx(0.05, abs=0.0005)


def test_offset_command_other_draw_fails(fake_ngspice, run_folder, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "drift")
    done = run_offset(run_folder)
    assert done.returncode == 1
    assert "did not draw the same mismatch" in done.stderr
    assert done.stdout == ""
    assert len(list(run_folder.glob("front_*.log"))) == 2


def test_offset_command_undecided_fails(fake_ngspice, run_folder, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "undecided")
    done = run_offset(run_folder)
    assert done.returncode == 1
    assert "undecided" in done.stderr
    assert done.stdout == ""


def test_offset_command_without_header_fails(fake_ngspice, run_folder):
    done = run_offset(run_folder, env_drop=["SIGNOFF_HEADER"])
    assert done.returncode == 1
    assert "SIGNOFF_HEADER not set" in done.stderr
    assert done.stdout == ""


def test_offset_command_missing_template_fails(fake_ngspice, run_folder, tmp_path):
    done = run_offset(run_folder, line=tmp_path / "nothing.sp")
    assert done.returncode == 1
    assert "nothing.sp is missing" in done.stderr


def test_offset_command_one_template_fails(fake_ngspice, run_folder):
    done = run_offset(run_folder, args=[str(CASES / "offset_front.sp")])
    assert done.returncode == 2
    assert done.stdout == ""


def test_offset_command_ngspice_error_prints_no_figure(fake_ngspice, run_folder, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "error")
    done = run_offset(run_folder)
    assert done.returncode == 1
    assert "no such vector" in done.stderr
    assert done.stdout == ""
