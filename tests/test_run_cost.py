import io
import os
import signal
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "run_cost"
sys.path.insert(0, str(ROOT / "scripts"))

import run_cost  # noqa: E402
from run_cost import CostError  # noqa: E402


# MOSFET count

def test_count_flattens_the_hierarchy():
    assert run_cost.count_mosfets(CASES / "folder" / "run.sp", kit_root="/opt/pdk") == 17


def test_count_of_one_leaf_line():
    deck = CASES / "leaf.spice"
    # a file of definitions alone instantiates nothing
    assert run_cost.count_mosfets(deck, kit_root="/opt/pdk") == 0


def test_undefined_subcircuit_fails():
    with pytest.raises(CostError, match="nowhere"):
        run_cost.count_mosfets(CASES / "undefined.sp", kit_root="/opt/pdk")


def test_missing_include_fails():
    with pytest.raises(CostError, match="no_such_file"):
        run_cost.count_mosfets(CASES / "missing_include.sp", kit_root="/opt/pdk")


def test_missing_deck_fails():
    with pytest.raises(CostError, match="missing"):
        run_cost.count_mosfets(CASES / "no_deck.sp", kit_root="/opt/pdk")


# /proc records

def test_stat_gives_start_and_cpu():
    started, cpu = run_cost.parse_stat((CASES / "stat.txt").read_text())
    assert started == 987654
    assert cpu == pytest.approx((6000 + 1200) / run_cost.TICKS)


def test_stat_with_a_name_holding_spaces():
    text = (CASES / "stat.txt").read_text().replace("(ngspice)", "(ng spice) (x)")
    assert run_cost.parse_stat(text)[0] == 987654


@pytest.mark.parametrize("text", ["4242 ngspice R 1 2 3", "4242 (ngspice) R 1 2", ""])
def test_garbled_stat_fails(text):
    with pytest.raises(CostError):
        run_cost.parse_stat(text)


def test_stat_with_a_word_for_a_number_fails():
    fields = (CASES / "stat.txt").read_text().split()
    fields[13] = "many"
    with pytest.raises(CostError, match="garbled"):
        run_cost.parse_stat(" ".join(fields))


def test_peak_is_the_high_water_mark():
    assert run_cost.parse_peak((CASES / "status.txt").read_text()) == 2650000


def test_status_without_peak_fails():
    with pytest.raises(CostError):
        run_cost.parse_peak("Name:\tngspice\nVmRSS:\t 100 kB\n")


# the table

def rows(tmp_path):
    text = (CASES / "runs.csv").read_text().replace("ROOT", str(tmp_path))
    path = tmp_path / "runs.csv"
    path.write_text(text)
    return run_cost.read_rows(path)


def test_bench_of_spec_and_fault_folders(tmp_path):
    assert run_cost.bench_of(tmp_path / "tdc/spec/lsb/tt", tmp_path) == "lsb"
    assert run_cost.bench_of(tmp_path / "tdc/faults/line16/spec/model/tt/1", tmp_path) == "model (fault line16)"
    assert run_cost.bench_of("/elsewhere/spec/lsb/tt", tmp_path) is None


def test_summary_groups_and_picks_the_largest(tmp_path):
    table = run_cost.summarise(rows(tmp_path), tmp_path)
    by_bench = {(row["config"], row["bench"]): row for row in table}
    assert set(by_bench) == {("tdc", "convert"), ("tdc", "lsb"), ("tdc", "model (fault line16_narrow_unit)"),
                             ("core", "stage8")}
    convert = by_bench[("tdc", "convert")]
    assert convert["runs"] == 2
    assert convert["cpu_min"] == pytest.approx((25.0, 27.0, 52.0))
    assert convert["peak_mb"] == pytest.approx(2600000 / 1024)


def test_summary_is_the_same_in_either_order(tmp_path):
    found = rows(tmp_path)
    forward = run_cost.summarise(found, tmp_path)
    backward = run_cost.summarise(found[::-1], tmp_path)
    assert [(row["bench"], row["cpu_min"], row["peak_mb"]) for row in forward] == \
           [(row["bench"], row["cpu_min"], row["peak_mb"]) for row in backward]


def test_printed_table_names_the_largest_run(tmp_path):
    out = io.StringIO()
    run_cost.print_table(run_cost.summarise(rows(tmp_path), tmp_path), out)
    text = out.getvalue()
    assert "| tdc | convert | 2 | not counted | 25.0 to 27.0 | 52.0 | 2539 |" in text
    assert "longest run: 27.0 min (convert)" in text
    assert "largest run: 2539 MB (convert)" in text
    assert "ngspice CPU in all: 67.5 min" in text


def test_no_run_under_the_root_fails(tmp_path):
    with pytest.raises(CostError, match="no ngspice run"):
        run_cost.summarise(rows(tmp_path), tmp_path / "other")


def test_missing_and_short_csv_fail(tmp_path):
    with pytest.raises(CostError, match="missing"):
        run_cost.read_rows(tmp_path / "none.csv")
    short = tmp_path / "short.csv"
    short.write_text("pid,started,folder,deck,cpu_s,peak_kb,first_seen,last_seen\n1,2,/x,run.sp,,5,6,7\n")
    with pytest.raises(CostError, match="cpu_s"):
        run_cost.read_rows(short)


def fake_process(proc, pid, status):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "comm").write_text("ngspice\n")
    (folder / "stat").write_text((CASES / "stat.txt").read_text())
    (folder / "status").write_text(status)
    (folder / "cmdline").write_bytes(b"ngspice\0-b\0run.sp\0")
    (folder / "cwd").symlink_to(proc)


def test_running_process_is_read(tmp_path):
    fake_process(tmp_path, 4242, (CASES / "status.txt").read_text())
    found = run_cost.read_process(4242, tmp_path)
    assert (found["deck"], found["peak_kb"], found["folder"]) == ("run.sp", 2650000, str(tmp_path))


def test_exited_and_exiting_processes_are_skipped_and_a_live_one_without_peak_fails(tmp_path):
    fake_process(tmp_path, 1, "Name:\tngspice\nState:\tZ (zombie)\n")
    assert run_cost.read_process(1, tmp_path) is None
    # an exiting process has dropped every memory line while its state still reads R
    fake_process(tmp_path, 2, "Name:\tngspice\nState:\tR (running)\nThreads:\t1\n")
    assert run_cost.read_process(2, tmp_path) is None
    fake_process(tmp_path, 3, "Name:\tngspice\nState:\tR (running)\nVmPeak:\t 2800000 kB\nVmRSS:\t 2600000 kB\n")
    with pytest.raises(CostError, match="VmHWM"):
        run_cost.read_process(3, tmp_path)


def test_watch_outlives_an_exiting_process(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, 7, (CASES / "status.txt").read_text())
    fake_process(proc, 8, "Name:\tngspice\nState:\tR (running)\n")
    out = tmp_path / "runs.csv"
    # .ci/run stops the watcher with SIGTERM, so the test sends one to its own process
    before = signal.getsignal(signal.SIGTERM), signal.getsignal(signal.SIGINT)
    threading.Timer(0.3, lambda: os.kill(os.getpid(), signal.SIGTERM)).start()
    try:
        run_cost.watch(out, 0.05, proc)
    finally:
        signal.signal(signal.SIGTERM, before[0])
        signal.signal(signal.SIGINT, before[1])
    rows = run_cost.read_rows(out)
    assert [row["pid"] for row in rows] == ["7"]


def test_include_from_the_project_root():
    assert run_cost.count_mosfets(CASES / "rooted.sp", kit_root="/opt/pdk") == 2
