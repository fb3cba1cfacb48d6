import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ctrl_bench"
FAULT = ROOT / "tests" / "faults" / "ctrl_xor_inverted.patch"
sys.path.insert(0, str(ROOT / "benches"))

import ctrl_bench  # noqa: E402
from ctrl_bench import RESET, FigureError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def frame(coarse, t_in):
    return ctrl_bench.converted(coarse, [t_in], "case")[0]


def need_icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH, and this test needs it"


def tree_copy(tmp_path):
    """The parts of the project that the bench reads, copied so that a patch can be applied."""
    copy = tmp_path / "tree"
    for folder in ("rtl", "benches", "model"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def run_main(tree, folder, **environment):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment)
    return subprocess.run([sys.executable, "benches/ctrl_bench.py", str(folder)], cwd=tree, env=env,
                          capture_output=True, text=True, timeout=120)


def printed(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


# log parser

def test_good_log():
    assert ctrl_bench.read_log(case("good.log"), 12) == {
        "frames": 12, "checks": 530, "failures": 0, "unknown_outputs": 0, "samples": 140, "resets": 2}


def test_failures_and_unknowns_counted_apart():
    figures = ctrl_bench.read_log(case("failures.log"), 12)
    assert (figures["failures"], figures["unknown_outputs"]) == (3, 1)


def test_missing_summary_names_the_stop():
    with pytest.raises(FigureError, match="no summary line.*line 7 of the vectors is garbled"):
        ctrl_bench.read_log(case("truncated.log"), 12)


def test_garbled_summary():
    with pytest.raises(FigureError, match="garbled"):
        ctrl_bench.read_log(case("garbled.log"), 12)


def test_two_summaries():
    with pytest.raises(FigureError, match="2 summary lines"):
        ctrl_bench.read_log(case("good.log") * 2, 12)


def test_summary_against_fail_lines():
    with pytest.raises(FigureError, match="failures=4 but the log reports 1"):
        ctrl_bench.read_log(case("disagree.log"), 12)


def test_frames_not_all_run():
    with pytest.raises(FigureError, match="ran 12 of the 13 frames"):
        ctrl_bench.read_log(case("good.log"), 13)


def test_too_few_checks():
    text = case("good.log").replace("checks=530", "checks=359")
    with pytest.raises(FigureError, match="only 359 checks"):
        ctrl_bench.read_log(text, 12)


def test_no_reset():
    with pytest.raises(FigureError, match="no reset"):
        ctrl_bench.read_log(case("good.log").replace("resets=2", "resets=0"), 12)


def test_empty_log():
    with pytest.raises(FigureError, match="no summary line"):
        ctrl_bench.read_log("", 12)


# vector writer

def test_plus_3_25_ns_fine_is_code_32():
    found = frame(0, 3.25e-9)
    # A wins stages 6, 5, 3, 2, 1 and 0, B stage 4
    assert found.grants == 0x086F
    assert found.code == 0x60
    assert found.vector() == "frame 0 086f 60 1 0 case"


def test_minus_3_25_ns_fine_is_code_minus_33():
    found = frame(0, -3.25e-9)
    assert found.grants == 0x282F
    assert found.code == 0x20
    assert found.valid


def test_coarse_range_takes_the_coarse_lsb():
    found = frame(1, 3.25e-9)
    assert found.code == 0x48
    assert found.vector().startswith("frame 1 1653 48 1 0")


def test_missing_edges():
    assert frame(0, np.inf).vector() == "frame 0 007f 7f 1 0 case"
    assert frame(0, -np.inf).vector() == "frame 0 203f 3f 1 0 case"
    assert frame(1, np.nan).vector() == "frame 1 0000 15 0 1 case"


def test_both_and_none_at_one_stage():
    plus = frame(0, 3.25e-9)
    assert ctrl_bench.altered(plus, [0], True, "both").vector() == "frame 0 08ef 60 0 1 both"
    assert ctrl_bench.altered(plus, [3], False, "none").vector() == "frame 0 0867 6f 0 1 none"


def test_thresholds_both_sides():
    lsb = ctrl_bench.LSB[0]
    for code in (-63, -1, 0, 1, 62, 63):
        below, above = ctrl_bench.converted(0, [(code - 0.3) * lsb, (code + 0.3) * lsb], "edge")
        assert ctrl_bench.tdc.code_number(below.code) == code - 1
        assert ctrl_bench.tdc.code_number(above.code) == code


def test_transfer_check_catches_a_wrong_model(monkeypatch):
    t_in = np.array([3.25e-9, -0.55e-9])
    frames = ctrl_bench.converted(0, t_in, "case")
    ctrl_bench.check_transfer(frames, t_in)

    # grants of the coarse LSB, checked as fine
    relabelled = [ctrl_bench.Frame(0, item.lead_a, item.lead_b, item.kind)
                  for item in ctrl_bench.converted(1, t_in, "case")]
    with pytest.raises(FigureError, match="converts 3.25 ns .fine. to code 8, not 32"):
        ctrl_bench.check_transfer(relabelled, t_in)

    decode = ctrl_bench.tdc.decode
    monkeypatch.setattr(ctrl_bench.tdc, "decode", lambda lead: decode(lead) ^ np.eye(7, dtype=bool)[0])
    with pytest.raises(FigureError, match="converts 3.25 ns .fine. to code 33, not 32"):
        ctrl_bench.check_transfer(ctrl_bench.converted(0, t_in, "case"), t_in)


def test_transfer_check_no_edge_must_be_invalid():
    found = frame(0, 1e-9)
    with pytest.raises(FigureError, match="no edge as valid"):
        ctrl_bench.check_transfer([found], [np.nan])


def test_frame_set():
    frames = ctrl_bench.frame_set()
    assert frames.count(RESET) == 1
    real = [item for item in frames if item != RESET]
    kinds = [item.kind for item in real]
    assert kinds.count("threshold") == 2 * 2 * 127
    assert kinds.count("random") == 2 * ctrl_bench.RANDOM_FRAMES
    for kind in ("missing_stop", "missing_start", "no_edge"):
        assert kinds.count(kind) == 2
    for stage in range(7):
        assert kinds.count(f"both_at_{stage}") == kinds.count(f"none_at_{stage}") == 2
    assert all(not item.valid for item in real if item.kind.startswith(("both", "none", "no_edge")))

    ranges = [item.coarse for item in real]
    changes = list(zip(ranges, ranges[1:]))
    assert changes.count((0, 1)) > 100 and changes.count((1, 0)) > 100

    randoms = [ctrl_bench.tdc.code_number(item.code) for item in real if item.kind == "random"]
    assert min(randoms) == -64 and max(randoms) == 63

    again = ctrl_bench.frame_set()
    assert [item if item == RESET else item.vector() for item in again] == \
           [item if item == RESET else item.vector() for item in frames]


def test_vector_file(tmp_path):
    path = tmp_path / "vectors.txt"
    frames = [frame(0, 3.25e-9), RESET, frame(1, np.nan)]
    ctrl_bench.write_vectors(path, frames)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by benches/ctrl_bench.py")
    assert lines[2:] == ["frame 0 086f 60 1 0 case", "reset", "frame 1 0000 15 0 1 case"]
    assert ctrl_bench.count_frames(path) == 2


def test_missing_vector_file(tmp_path):
    with pytest.raises(FigureError, match="cannot read the vector file"):
        ctrl_bench.count_frames(tmp_path / "none.txt")


# Icarus

def test_model_frames_pass(tmp_path):
    need_icarus()
    plus, minus = frame(0, 3.25e-9), frame(1, -7.1e-9)
    frames = [plus, frame(1, np.inf), RESET, minus, frame(0, np.nan),
              ctrl_bench.altered(plus, [6], True, "both_at_6"), frame(1, 0.04e-9)]
    vectors = tmp_path / "vectors.txt"
    ctrl_bench.write_vectors(vectors, frames)
    figures = ctrl_bench.run(tmp_path, vectors)
    assert figures["frames"] == 6
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    assert figures["resets"] == 2


def test_hand_written_frames_pass(tmp_path):
    need_icarus()
    figures = ctrl_bench.run(tmp_path, CASES / "frames.txt")
    assert (figures["frames"], figures["failures"], figures["unknown_outputs"]) == (8, 0, 0)


def test_a_wrong_expectation_fails(tmp_path):
    need_icarus()
    figures = ctrl_bench.run(tmp_path, CASES / "wrong_code.txt")
    # the capture check and the five held checks of the fine frame after it
    assert figures["failures"] == 6
    log = (tmp_path / "ctrl_bench.log").read_text()
    assert "FAIL frame 5 (minus_3.25ns, fine) capture, code of frame 5" in log


def test_garbled_vectors_fail(tmp_path):
    need_icarus()
    with pytest.raises(FigureError, match="line 7 of the vectors is garbled"):
        ctrl_bench.run(tmp_path, CASES / "garbled.txt")


def test_command_in_signoff_dir(tmp_path):
    need_icarus()
    done = run_main(ROOT, "unused", SIGNOFF_DIR=str(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["failures"] == "0" and figures["unknown_outputs"] == "0"
    assert int(figures["frames"]) > 900 and int(figures["checks"]) > 30 * 900
    assert (tmp_path / "vectors.txt").exists() and (tmp_path / "ctrl_bench.log").exists()


def test_command_without_icarus(tmp_path):
    done = run_main(ROOT, tmp_path, PATH=str(tmp_path))
    assert done.returncode == 1
    assert "iverilog is not on PATH" in done.stderr
    assert "failures" not in done.stdout


def test_command_without_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "benches/ctrl_bench.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "give a folder" in done.stderr


def test_planted_fault_fails(tmp_path):
    need_icarus()
    tree = tree_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    done = run_main(tree, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert int(printed(done.stdout)["failures"]) > 0
