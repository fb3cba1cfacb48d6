import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("make_frame_decks", ROOT / "scripts" / "make_frame_decks.py")
decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decks)


def frames(name):
    """(expect, t_in, shape, START edge, STOP edge, ARM rise, capture edge) of every convert frame of a range."""
    found = []
    for index, (expect, t_in, shape) in enumerate(decks.CONVERT[name]):
        arm, capture = decks.frame_times(name, index)
        start, stop = decks.edges(name, index, t_in, shape)
        found.append((expect, t_in, shape, start, stop, arm, capture))
    return found


def simulated_ns(text):
    return sum(float(stop) for stop in re.findall(r"^tran \S+ (\S+)n$", text, re.M))


# Frame timing

@pytest.mark.parametrize("name, slot", [("fine", 16.0), ("coarse", 28.5)])
def test_start_at_its_slot(name, slot):
    for expect, t_in, shape, start, stop, arm, capture in frames(name):
        if start:
            assert start[0] == pytest.approx(arm + slot + (0.5 if shape == "late" else 0.0))


def test_frame_times():
    assert decks.frame_times("fine", 0) == (5.0, 45.0)
    assert decks.frame_times("fine", 2) == (105.0, 145.0)
    assert decks.frame_times("coarse", 1) == (105.0, 195.0)


@pytest.mark.parametrize("name, lead", [("fine", -12.8), ("coarse", -25.4)])
def test_full_scale_lead_reads_minus_64(name, lead):
    found = [frame for frame in frames(name) if frame[0] == "neg_sat"]
    assert [frame[1] for frame in found] == [lead]
    expect, t_in, shape, start, stop, arm, capture = found[0]
    assert stop[0] == pytest.approx(start[0] + lead)
    assert stop[0] >= arm + 3.0


@pytest.mark.parametrize("name", ["fine", "coarse"])
def test_missing_stop_reads_plus_63(name):
    found = [frame for frame in frames(name) if frame[2] == "start_only"]
    assert len(found) == 1
    expect, t_in, shape, start, stop, arm, capture = found[0]
    assert expect == "pos_sat" and start and stop is None


def test_coarse_stop_before_window_reads_plus_63():
    (found,) = [frame for frame in frames("coarse") if frame[1] == -30.0]
    expect, t_in, shape, start, stop, arm, capture = found
    assert expect == "pos_sat"
    assert stop[0] < arm < start[0]


def test_kept_cases():
    fine = frames("fine")
    assert [frame[2] for frame in fine if frame[2] in ("pulse", "stop_early", "none")] == ["pulse", "stop_early", "none"]
    assert {frame[0] for frame in fine if frame[2] == "stop_early"} == {"pos_sat"}
    for name, reach in (("fine", 3.0), ("coarse", 12.0)):
        ordinary = [frame[1] for frame in frames(name) if frame[0] == "ordinary"]
        assert len(ordinary) >= 4
        assert min(ordinary) < 0 < max(ordinary)
        assert all(abs(t_in) <= reach for t_in in ordinary)


@pytest.mark.parametrize("name", ["fine", "coarse"])
def test_edges_inside_the_window(name):
    for expect, t_in, shape, start, stop, arm, capture in frames(name):
        for edge in (start, stop):
            if edge and not (shape == "stop_early" or t_in == -30.0):
                assert arm + 3.0 <= edge[0] < edge[1] <= capture - 2.0 + 1e-9


def test_pulse_is_1_ns():
    (found,) = [frame for frame in frames("fine") if frame[2] == "pulse"]
    expect, t_in, shape, start, stop, arm, capture = found
    assert start[1] - start[0] == pytest.approx(1.0)
    assert stop[1] - stop[0] == pytest.approx(1.0)


# Generated decks

def test_bench_lengths():
    assert simulated_ns(decks.deck("convert", decks.CONVERT, False)) <= 1200
    assert simulated_ns(decks.deck("supply", decks.SUPPLY, True)) <= 800
    assert simulated_ns(decks.deck("sweep", decks.SWEEP, False)) <= 800


def test_convert_deck_records_every_frame():
    text = decks.deck("convert", decks.CONVERT, False)
    for name, cases in decks.CONVERT.items():
        records = re.findall(rf"rec frame range={name} index=(\d+) t_in=(\S+) expect=(\w+)", text)
        assert [int(index) for index, _, _ in records] == list(range(len(cases)))
        assert [expect for _, _, expect in records] == [expect for expect, _, _ in cases]


def test_start_source_holds_the_slot():
    text = decks.deck("convert", decks.CONVERT, False)
    source = re.search(r"^VSTA_coarse STA_coarse 0 PWL\($(.*?)^\+ \)", text, re.M | re.S)[1]
    rises = re.findall(r"^\+ (\S+)n 0\n\+ \S+n \{vddd\}", source, re.M)
    assert float(rises[0]) == pytest.approx(5.0 + 28.5)
    assert float(rises[1]) == pytest.approx(105.0 + 28.5)


def test_edges_out_of_order_fail():
    with pytest.raises(ValueError, match="overlap or run backwards"):
        decks.pwl("VSTO", "STO", [(20.0, 30.0), (25.0, 40.0)])
    with pytest.raises(ValueError, match="overlap or run backwards"):
        decks.pwl("VSTO", "STO", [(20.0, 20.05)])


def test_committed_decks_are_current():
    assert decks.main(["--check"]) == 0
