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

# Stands in for ngspice on the stand-in template: it reads the input and the threshold from the
# deck's control lines and prints what the deck would.
FAKE_NGSPICE = '''#!/usr/bin/env python3
import os, re, sys, time
mode = os.environ.get("FAKE_MODE", "")
if mode == "sleep":
    time.sleep(30)
deck = open(sys.argv[-1]).read()
t_in = float(re.search(r"let t_in = (\\S+)", deck)[1])
threshold = float(re.search(r"let threshold = (\\S+)", deck)[1])
start = t_in > threshold
print("Circuit: stand-in")
if mode == "error":
    print("Error: no such vector v(d0)")
print(f"rec sign t_in={t_in:G} qa6={1.8 * start:G} qb6={1.8 * (not start):G} vdd=1.8")
grants = " ".join(f"qa{k}=1.8" for k in range(7))
print(f"rec lsb range=fine t_start=5E-09 t_stop={5e-9 + t_in:G} t_d={5e-9 + 6.4e-9:G} t_p={5e-9 + t_in + 1e-10:G} vdd=1.8 {grants}")
sys.exit(3 if mode == "exit" else 0)
'''


def sign_line(t_in, first_a, first_b=None, vdd=1.8):
    first_b = (not first_a) if first_b is None else first_b
    return f"rec sign t_in={t_in:G} qa6={vdd * first_a:G} qb6={vdd * first_b:G} vdd={vdd:G}"


def lsb_line(lsb, grants=(1,) * 7):
    levels = " ".join(f"qa{6 - k}={1.8 * high:G}" for k, high in enumerate(grants))
    t_start, t_stop = 5e-9, 5e-9 + offset.LSB_INPUT
    return (f"rec lsb range=fine t_start={t_start:G} t_stop={t_stop:G} t_d={t_start + 64 * lsb:G} "
            f"t_p={t_stop + lsb:G} vdd=1.8 {levels}")


def converter(threshold, lsb=100e-12, grants=(1,) * 7):
    """simulate() of a sign stage with a known threshold. It records the inputs it was asked for."""
    asked = []

    def simulate(t_in):
        asked.append(t_in)
        lines = ["Circuit: stand-in", sign_line(t_in, t_in > threshold)]
        if t_in == offset.LSB_INPUT:
            lines.append(lsb_line(lsb, grants))
        return "\n".join(lines) + "\n"

    simulate.asked = asked
    return simulate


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

@pytest.mark.parametrize("threshold", [0.3e-12, -0.3e-12])
def test_bisection_finds_known_threshold(threshold):
    runs = []
    found = figures.find_threshold(lambda t_in: runs.append(t_in) or t_in > threshold)
    assert found == pytest.approx(threshold, abs=0.025e-12)
    assert len(runs) <= 30
    assert runs[:2] == [-1e-9, 1e-9]


def test_bisection_both_signs_mirror():
    above = figures.find_threshold(lambda t_in: t_in > 0.3e-12)
    below = figures.find_threshold(lambda t_in: t_in > -0.3e-12)
    assert above > 0 > below
    assert abs(above) == pytest.approx(abs(below), abs=1e-18)


def test_bisection_same_decision_at_both_ends_fails():
    with pytest.raises(FigureError, match="both .* read START first"):
        figures.find_threshold(lambda t_in: t_in > -2e-9)
    with pytest.raises(FigureError, match="both .* read STOP first"):
        figures.find_threshold(lambda t_in: t_in > 2e-9)


def test_bisection_inverted_sign_fails():
    with pytest.raises(FigureError, match="inverted"):
        figures.find_threshold(lambda t_in: t_in < 0.3e-12)


def test_bisection_run_limit():
    runs = []
    with pytest.raises(FigureError, match="wider than"):
        figures.find_threshold(lambda t_in: runs.append(t_in) or t_in > 0.3e-12, max_runs=10)
    assert len(runs) == 10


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


# Offset from a simulated sign stage

@pytest.mark.parametrize("threshold", [0.3e-12, -0.3e-12])
def test_offset_of_known_threshold(threshold):
    simulate = converter(threshold)
    found = offset.measure_offset(simulate)
    assert found["zero_ps"] == pytest.approx(threshold * 1e12, abs=offset.RESOLUTION * 1e12 / 2)
    assert found["zero_lsb"] == pytest.approx(0.003, abs=offset.RESOLUTION / 2 / 100e-12)
    assert found["lsb_ps"] == pytest.approx(100, rel=1e-5)
    assert len(simulate.asked) <= 31
    assert simulate.asked[0] == offset.LSB_INPUT


def test_offset_uses_that_run_lsb():
    found = offset.measure_offset(converter(-6e-12, lsb=80e-12))
    assert found["lsb_ps"] == pytest.approx(80, rel=1e-5)
    assert found["zero_ps"] == pytest.approx(-6, abs=offset.RESOLUTION * 1e12 / 2)
    assert found["zero_lsb"] == pytest.approx(0.075, abs=0.0005)


def test_offset_lsb_run_with_grant_low_fails():
    with pytest.raises(FigureError, match="qa2 low"):
        offset.measure_offset(converter(0.3e-12, grants=(1, 1, 1, 1, 0, 1, 1)))


def test_offset_lsb_run_without_lsb_record_fails():
    def simulate(t_in):
        return sign_line(t_in, t_in > 0) + "\n"

    with pytest.raises(FigureError, match="no lsb record for the fine range"):
        offset.measure_offset(simulate)


# Template and ngspice

def test_template_fills_placeholders_and_keeps_spice_braces():
    deck = offset.fill_template((CASES / "offset_deck.sp").read_text(), "/run/header.spice", "/run/cells.spice",
                                "/project", -2.5e-10)
    assert ".include /run/header.spice" in deck
    assert ".include /run/cells.spice" in deck
    assert "let t_in = -2.500000000000e-10" in deck
    assert ".param t_in=-2.500000000000e-10 range_select=0" in deck
    assert "root=/project" in deck
    assert "{t_start+t_in}" in deck and "{vdd}" in deck


def test_template_without_header_fails():
    with pytest.raises(FigureError, match="no {header}"):
        offset.fill_template("* deck\n.include {netlist}\n.param t={t_in}\n", "h", "n", "r", 0)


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
    deck.write_text("let t_in = 1e-12\nlet threshold = 0\n")
    with pytest.raises(FigureError, match="no such vector"):
        offset.run_ngspice(deck, run_folder / "deck.log")
    assert "no such vector" in (run_folder / "deck.log").read_text()


def test_run_ngspice_exit_code_fails(fake_ngspice, run_folder, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "exit")
    deck = run_folder / "deck.sp"
    deck.write_text("let t_in = 1e-12\nlet threshold = 0\n")
    with pytest.raises(FigureError, match="exited with 3"):
        offset.run_ngspice(deck, run_folder / "deck.log")


def test_run_ngspice_time_out_fails(fake_ngspice, run_folder, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "sleep")
    deck = run_folder / "deck.sp"
    deck.write_text("* nothing\n")
    with pytest.raises(FigureError, match="ran past"):
        offset.run_ngspice(deck, run_folder / "deck.log", timeout=0.5)


def run_offset(run_folder, template, env_drop=()):
    env = {**os.environ, "SIGNOFF_DIR": str(run_folder), "SIGNOFF_HEADER": str(run_folder / "header.spice"),
           "SIGNOFF_NETLIST": str(run_folder / "cells.spice")}
    for name in env_drop:
        env.pop(name)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py"), str(template)], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=120)


@pytest.mark.parametrize("threshold", ["0.3e-12", "-0.3e-12"])
def test_offset_command_on_stand_in_template(fake_ngspice, run_folder, tmp_path, threshold):
    template = tmp_path / "offset_deck.sp"
    template.write_text((CASES / "offset_deck.sp").read_text().replace("let threshold = 0.3e-12", f"let threshold = {threshold}"))
    done = run_offset(run_folder, template)
    assert done.returncode == 0, done.stderr

    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(found["zero_ps"]) == pytest.approx(float(threshold) * 1e12, abs=offset.RESOLUTION * 1e12 / 2)
    assert float(found["zero_lsb"]) == pytest.approx(0.003, abs=offset.RESOLUTION / 2 / 100e-12)
    assert float(found["lsb_ps"]) == pytest.approx(100, abs=1e-3)
    decks = sorted(run_folder.glob("offset_*.sp"))
    # the LSB run, both ends, then halvings of the 2 ns bracket down to the resolution
    assert len(decks) == 3 + math.ceil(math.log2(2e-9 / offset.RESOLUTION))
    assert f".include {run_folder / 'header.spice'}" in decks[0].read_text()


def test_offset_command_without_header_fails(fake_ngspice, run_folder):
    done = run_offset(run_folder, CASES / "offset_deck.sp", env_drop=["SIGNOFF_HEADER"])
    assert done.returncode == 1
    assert "SIGNOFF_HEADER not set" in done.stderr
    assert done.stdout == ""


def test_offset_command_ngspice_error_prints_no_figure(fake_ngspice, run_folder, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "error")
    done = run_offset(run_folder, CASES / "offset_deck.sp")
    assert done.returncode == 1
    assert "no such vector" in done.stderr
    assert done.stdout == ""
