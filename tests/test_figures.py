import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402


def spice(value):
    """A number as ngspice's echo prints it (six significant digits)."""
    return f"{value:G}"


def lsb_line(range_name, t_start, t_stop, t_d, t_p, grants=(1,) * 7, vdd=1.8):
    levels = " ".join(f"qa{6 - k}={spice(vdd * high)}" for k, high in enumerate(grants))
    return (f"rec lsb range={range_name} t_start={spice(t_start)} t_stop={spice(t_stop)} "
            f"t_d={spice(t_d)} t_p={spice(t_p)} vdd={spice(vdd)} {levels}")


def frame_line(range_name, index, t_in, expect, code, valid=True, err=False, vdd=1.8):
    sign = code >= 0
    magnitude = code if sign else -code - 1
    bits = [sign] + [bool((magnitude >> k) & 1) for k in range(5, -1, -1)]
    volts = lambda high: spice(vdd if high else 0.0)
    fields = [f"range={range_name}", f"index={index}", f"t_in={spice(t_in)}", f"expect={expect}"]
    fields += [f"code{6 - k}={volts(bit)}" for k, bit in enumerate(bits)]
    fields += [f"valid={volts(valid)}", f"err={volts(err)}", f"vdd={spice(vdd)}"]
    return "rec frame " + " ".join(fields)


def ideal_code(t_in, lsb, threshold=0.0):
    return max(-64, min(63, math.floor((t_in - threshold) / lsb)))


def ideal_frames(range_name, lsb, inputs, threshold=0.0, start=0):
    return [frame_line(range_name, start + k, t, "ordinary", ideal_code(t, lsb, threshold)) for k, t in enumerate(inputs)]


def centred(lsb, codes):
    return [(code + 0.5) * lsb for code in codes]


FINE_CENTRES = centred(100e-12, range(-29, 30, 2))
COARSE_CENTRES = centred(400e-12, range(-29, 30, 2))


def convert_log(fine, coarse):
    return "\n".join(["No. of Data Rows : 1000", *fine, *coarse, "Note: done"]) + "\n"


def run_script(name, *args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / name), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=60)


# Records

def test_record_values_as_ngspice_prints_them():
    text = "Warning: something\nrec lsb a=1.5E-09 b=1.800000e+00 c=-3.2e-12 d=5 e=fine extra=word\nrecord 3 ignored\n"
    (record,) = figures.records(text, "lsb")
    assert record.number("a") == 1.5e-9
    assert record.number("b") == 1.8
    assert record.number("c") == -3.2e-12
    assert record.integer("d") == 5
    assert record.word("e", ("fine", "coarse")) == "fine"


def test_record_other_kinds_are_left_out():
    text = "rec sign t_in=0 qa6=0 qb6=1.8 vdd=1.8\nrec lsb range=fine\n"
    assert [record.kind for record in figures.records(text, "lsb")] == ["lsb"]


@pytest.mark.parametrize("line", [
    "rec lsb range=fine t_start=",
    "rec lsb range=fine t_start 1e-9",
    "rec lsb range=fine range=coarse",
    "rec =x",
    "rec lsb range=fine t=1=2",
])
def test_record_unparsed_line_fails(line):
    with pytest.raises(FigureError):
        figures.parse_records(f"header\n{line}\n")


@pytest.mark.parametrize("text", ["1.5n", "nan", "inf", "1_0", "0x10", "--1"])
def test_record_value_not_a_number_fails(text):
    (record,) = figures.records(f"rec lsb t={text}\n", "lsb")
    with pytest.raises(FigureError, match="not a number"):
        record.number("t")


def test_record_missing_key_fails():
    (record,) = figures.records("rec lsb range=fine\n", "lsb")
    with pytest.raises(FigureError, match="has no t_d"):
        record.number("t_d")


def test_logic_level_thresholds():
    (record,) = figures.records("rec x low=0.17 high=1.63 middle=0.9 vdd=1.8\n", "x")
    assert record.level("low", 1.8) is False
    assert record.level("high", 1.8) is True
    with pytest.raises(FigureError, match="neither low nor high"):
        record.level("middle", 1.8)


# LSB from the lines

FINE_LINES = [3245.0e-12, 1618.2e-12, 811.0e-12, 404.1e-12, 202.9e-12, 100.7e-12]
COARSE_LINES = [12930e-12, 6460e-12, 3235e-12, 1614e-12, 808e-12, 405e-12]


def line_fields(range_name, delays, first=8.7083e-9, gap=0.7731e-9, vdd=1.8):
    """Fields of the six line records of one range, chained as the D track runs them."""
    found, t_enter = [], first
    for units, delay in zip(figures.LINE_UNITS, delays):
        found.append({"range": range_name, "units": str(units), "t_enter": spice(t_enter),
                      "t_leave": spice(t_enter + delay), "vdd": spice(vdd), "v_end": spice(vdd), "vbn": "1.0572"})
        t_enter += delay + gap
    return found


def line_log(*groups):
    return "".join("rec line " + " ".join(f"{key}={value}" for key, value in fields.items()) + "\n"
                   for group in groups for fields in group)


def both_ranges(fine=FINE_LINES, coarse=COARSE_LINES):
    return line_fields("fine", fine), line_fields("coarse", coarse)


def test_line_units_make_the_path():
    assert sum(figures.LINE_UNITS) == figures.PATH_UNITS


def test_lsb_from_known_lines():
    assert figures.lsb_figures((CASES / "lsb_good" / "run.log").read_text()) == {
        "fine_ps": pytest.approx(101.3, abs=1e-6), "coarse_ps": pytest.approx(404.0, abs=1e-6)}


def test_lsb_weighs_each_line_by_its_units():
    # line32 at 90 ps a unit and the other 31 units at 110 ps: (2880 + 3410) / 63, not the mean of the lines
    fine = [32 * 90e-12] + [units * 110e-12 for units in figures.LINE_UNITS[1:]]
    coarse = [32 * 410e-12] + [units * 390e-12 for units in figures.LINE_UNITS[1:]]
    found = figures.lsb_figures(line_log(*both_ranges(fine, coarse)))
    assert found == {"fine_ps": pytest.approx(6290 / 63, abs=1e-4), "coarse_ps": pytest.approx(25210 / 63, abs=1e-4)}


def test_lsb_leaves_out_the_time_between_lines():
    for gap in (0.5e-9, 3.1e-9):
        found = figures.lsb_figures(line_log(line_fields("fine", FINE_LINES, gap=gap), line_fields("coarse", COARSE_LINES)))
        assert found == {"fine_ps": pytest.approx(101.3, abs=1e-6), "coarse_ps": pytest.approx(404.0, abs=1e-6)}


def test_lsb_records_in_any_order():
    fine, coarse = both_ranges()
    assert figures.lsb_figures(line_log(coarse[::-1], fine[3:], fine[:3])) == {
        "fine_ps": pytest.approx(101.3, abs=1e-6), "coarse_ps": pytest.approx(404.0, abs=1e-6)}


@pytest.mark.parametrize("fine_unit, coarse_unit", [(250e-12, 1000e-12), (50e-12, 200e-12)])
def test_lsb_at_the_ends_of_the_bench(fine_unit, coarse_unit):
    fine = [units * fine_unit for units in figures.LINE_UNITS]
    coarse = [units * coarse_unit for units in figures.LINE_UNITS]
    assert figures.lsb_figures(line_log(*both_ranges(fine, coarse))) == {
        "fine_ps": pytest.approx(fine_unit * 1e12, rel=1e-5), "coarse_ps": pytest.approx(coarse_unit * 1e12, rel=1e-5)}


def test_lsb_swapped_edges_of_a_line_fail():
    with pytest.raises(FigureError, match="leaves the line .* before it enters"):
        figures.lsb_figures((CASES / "lsb_edges_swapped" / "run.log").read_text())


def test_lsb_line_entered_before_the_one_ahead_left_fails():
    fine, coarse = both_ranges()
    fine[1]["t_enter"], fine[1]["t_leave"] = spice(11.0e-9), spice(12.6e-9)
    with pytest.raises(FigureError, match="enters line16 before it leaves line32 in the fine range"):
        figures.lsb_figures(line_log(fine, coarse))


def test_lsb_missing_line_edge_fails():
    with pytest.raises(FigureError, match="'t_leave=' is not key=value"):
        figures.lsb_figures((CASES / "lsb_line_missing" / "run.log").read_text())


def test_lsb_stale_edge_of_a_line_that_never_fired_fails():
    # the edge time repeats the line before, as a failed meas would, and the output stays low
    fine, coarse = both_ranges()
    coarse[5].update(t_enter=coarse[4]["t_enter"], t_leave=coarse[4]["t_leave"], v_end="0.00132")
    with pytest.raises(FigureError, match="never left line1 in the coarse range"):
        figures.lsb_figures(line_log(fine, coarse))


def test_lsb_missing_line_record_fails():
    fine, coarse = both_ranges()
    del coarse[3]
    with pytest.raises(FigureError, match="no record for line4 in the coarse range"):
        figures.lsb_figures(line_log(fine, coarse))


def test_lsb_missing_range_fails():
    fine, _ = both_ranges()
    with pytest.raises(FigureError, match="no record for line32, line16, line8, line4, line2, line1 in the coarse range"):
        figures.lsb_figures(line_log(fine))


def test_lsb_repeated_line_fails():
    fine, coarse = both_ranges()
    with pytest.raises(FigureError, match="two records for line8 in the fine range"):
        figures.lsb_figures(line_log(fine, coarse, fine[2:3]))


def test_lsb_garbled_level_fails():
    with pytest.raises(FigureError, match="v_end=0.903 V is neither low nor high"):
        figures.lsb_figures((CASES / "lsb_line_garbled" / "run.log").read_text())


@pytest.mark.parametrize("field, value, message", [
    ("units", "5", "units=5 is no line of the path"),
    ("units", "2.5", "not a whole number"),
    ("t_enter", "1.27264E-08s", "not a number"),
    ("range", "medium", "none of fine, coarse"),
    ("vdd", "0", "not a supply"),
])
def test_lsb_garbled_field_fails(field, value, message):
    fine, coarse = both_ranges()
    fine[1][field] = value
    with pytest.raises(FigureError, match=message):
        figures.lsb_figures(line_log(fine, coarse))


def test_lsb_truncated_log_fails():
    with pytest.raises(FigureError, match="no record for line2, line1 in the coarse range"):
        figures.lsb_figures((CASES / "lsb_truncated" / "run.log").read_text())


# Path delay of path63

def test_path63_delay():
    assert figures.path63_figures((CASES / "path63_good" / "run.log").read_text()) == {
        "delay_ps": pytest.approx(6381.9, abs=1e-6)}


@pytest.mark.parametrize("range_name, t_stop, unit", [("fine", 22.6e-9, 90e-12), ("coarse", 60.4e-9, 410e-12)])
def test_path_delay_subtracts_each_edge_own_input_time(range_name, t_stop, unit):
    # D is 63 units plus 150 ps, P is 150 ps
    line = lsb_line(range_name, 10e-9, t_stop, 10e-9 + 63 * unit + 150e-12, t_stop + 150e-12)
    assert figures.path_delay(figures.records(line, "lsb")[0]) == pytest.approx(63 * unit, abs=1e-15)


@pytest.mark.parametrize("unit", [150e-12, 50e-12])
def test_path63_at_its_bench_input(unit):
    # START at 8 ns and a 16 ns input, with 9 ns of stage delays on both tracks
    line = lsb_line("fine", 8e-9, 24e-9, 8e-9 + 70 * unit + 9e-9, 24e-9 + 7 * unit + 9e-9)
    assert figures.path63_figures(line) == {"delay_ps": pytest.approx(63 * unit * 1e12, rel=1e-4)}


@pytest.mark.parametrize("edges", [
    (10e-9, 22.6e-9, 9e-9, 22.8e-9),
    (10e-9, 22.6e-9, 16.5e-9, 22.5e-9),
])
def test_path_delay_output_before_its_input_fails(edges):
    with pytest.raises(FigureError, match="comes before its input edge"):
        figures.path_delay(figures.records(lsb_line("fine", *edges), "lsb")[0])


def test_path_delay_d_path_shorter_than_p_fails():
    line = lsb_line("fine", 10e-9, 22.6e-9, 10e-9 + 100e-12, 22.6e-9 + 200e-12)
    with pytest.raises(FigureError, match="longer than the P path"):
        figures.path_delay(figures.records(line, "lsb")[0])


def test_path_delay_stop_first_fails():
    line = lsb_line("fine", 22.6e-9, 10e-9, 22.6e-9 + 63 * 90e-12, 10e-9 + 150e-12)
    with pytest.raises(FigureError, match="does not follow START"):
        figures.path_delay(figures.records(line, "lsb")[0])


def test_path63_coarse_record_fails():
    text = (CASES / "path63_good" / "run.log").read_text()
    coarse = lsb_line("coarse", 8e-9, 88e-9, 8e-9 + 70 * 400e-12 + 9e-9, 88e-9 + 7 * 400e-12 + 9e-9)
    with pytest.raises(FigureError, match="coarse range, which this bench does not measure"):
        figures.path63_figures(text + coarse + "\n")


def test_path63_without_its_record_fails():
    with pytest.raises(FigureError, match="no lsb record for the fine range"):
        figures.path63_figures((CASES / "lsb_good" / "run.log").read_text())


def test_path63_grant_low_fails():
    line = lsb_line("fine", 10e-9, 22.6e-9, 10e-9 + 63 * 90e-12, 22.6e-9, grants=(1, 1, 1, 1, 1, 1, 0))
    with pytest.raises(FigureError, match="qa0 low"):
        figures.path63_figures(line)


def test_path63_garbled_grant_fails():
    line = lsb_line("fine", 10e-9, 22.6e-9, 10e-9 + 63 * 90e-12, 22.6e-9, grants=(1, 1, 1, 0.5017, 1, 1, 1))
    with pytest.raises(FigureError, match="qa3=0.90306 V is neither low nor high"):
        figures.path63_figures(line)


def test_path63_truncated_record_fails():
    line = lsb_line("fine", 10e-9, 22.6e-9, 10e-9 + 63 * 90e-12, 22.6e-9 + 150e-12)
    with pytest.raises(FigureError, match="has no qa4"):
        figures.path63_figures(line[:line.index(" qa4=")])


# Unit delay of a line

def line_record(t_enter, t_leave, units=8):
    return figures.records(f"rec line range=fine units={units} t_enter={spice(t_enter)} t_leave={spice(t_leave)} "
                           f"vdd=1.8 vbn=0.9\n", "line")[0]


@pytest.mark.parametrize("unit", [100e-12, 250e-12, 37.5e-12])
def test_unit_delay_of_known_line(unit):
    assert figures.unit_delay(line_record(4.15e-9, 4.15e-9 + 8 * unit)) == pytest.approx(unit, rel=1e-5)


def test_unit_delay_divides_by_its_own_count():
    assert figures.unit_delay(line_record(4e-9, 5.6e-9, units=16)) == pytest.approx(100e-12, rel=1e-6)


@pytest.mark.parametrize("record, message", [
    (lambda: line_record(5e-9, 4.2e-9), "leaves the line"),
    (lambda: line_record(4e-9, 4e-9), "leaves the line"),
    (lambda: line_record(4e-9, 5e-9, units=0), "units=0"),
    (lambda: line_record(4e-9, 5e-9, units=2.5), "not a whole number"),
    (lambda: figures.records("rec line range=fine units=8 t_enter=4E-09\n", "line")[0], "has no t_leave"),
])
def test_unit_delay_bad_record_fails(record, message):
    with pytest.raises(FigureError, match=message):
        figures.unit_delay(record())


# Code reading and the fitted line

def test_read_code_keeps_plus_and_minus_zero_apart():
    assert figures.read_code(True, 0) == 0
    assert figures.read_code(False, 0) == -1
    assert figures.read_code(True, 63) == 63
    assert figures.read_code(False, 63) == -64
    assert figures.read_code(False, 5) == -6


def test_convert_exact_case():
    found = figures.convert_figures((CASES / "convert_small" / "run.log").read_text())
    assert found == {
        "err_lsb": pytest.approx(0, abs=1e-9),
        "fine_lsb_ps": pytest.approx(100, abs=1e-6), "fine_offset_lsb": pytest.approx(0, abs=1e-9),
        "coarse_lsb_ps": pytest.approx(400, abs=1e-6), "coarse_offset_lsb": pytest.approx(0, abs=1e-9)}


def test_convert_ideal_80ps_fine_lsb_passes():
    fine = ideal_frames("fine", 80e-12, np.linspace(-2.987e-9, 2.991e-9, 53))
    coarse = ideal_frames("coarse", 400e-12, np.linspace(-11.93e-9, 11.97e-9, 41))
    found = figures.convert_figures(convert_log(fine, coarse))
    assert found["err_lsb"] < 1
    assert found["fine_lsb_ps"] == pytest.approx(80, abs=0.5)
    assert found["coarse_lsb_ps"] == pytest.approx(400, abs=4)


def test_convert_offset_sign():
    inputs = np.linspace(-2.987e-9, 2.991e-9, 53)
    coarse = ideal_frames("coarse", 400e-12, np.linspace(-11.93e-9, 11.97e-9, 41))
    late = figures.convert_figures(convert_log(ideal_frames("fine", 100e-12, inputs, threshold=30e-12), coarse))
    early = figures.convert_figures(convert_log(ideal_frames("fine", 100e-12, inputs, threshold=-30e-12), coarse))
    assert late["fine_offset_lsb"] == pytest.approx(-0.3, abs=0.05)
    assert early["fine_offset_lsb"] == pytest.approx(0.3, abs=0.05)
    assert abs(late["coarse_offset_lsb"]) < 0.1


def test_convert_plus_minus_zero_reading():
    # One input just below zero among positive ones: read as floor(T_in / LSB) it lies 0.5 LSB under
    # the line, but read as 0 it lies about 1.1 LSB above it. With inputs spread evenly about zero the
    # fit absorbs more of that step, and the merged reading scores about 0.98.
    inputs = np.concatenate(([-0.097e-9], np.linspace(0.03e-9, 2.97e-9, 30)))
    coarse = ideal_frames("coarse", 400e-12, np.linspace(-11.93e-9, 11.97e-9, 41))
    fine = ideal_frames("fine", 100e-12, inputs)
    assert figures.convert_figures(convert_log(fine, coarse))["err_lsb"] < 1

    codes = [ideal_code(t, 100e-12) for t in inputs]
    both_zero = [code if code >= 0 else code + 1 for code in codes]
    lsb, offset = figures.fit_line(inputs, both_zero)
    assert figures.line_distance(inputs, both_zero, lsb, offset).max() >= 1


def test_convert_inverted_sign_counts_64():
    fine = [line.replace("code6=1.8", "code6=X").replace("code6=0", "code6=1.8").replace("code6=X", "code6=0")
            for line in ideal_frames("fine", 100e-12, FINE_CENTRES)]
    coarse = ideal_frames("coarse", 400e-12, COARSE_CENTRES)
    assert figures.convert_figures(convert_log(fine, coarse))["err_lsb"] == 64


def shifted(range_name, lsb, codes, index, step):
    lines = []
    for k, code in enumerate(codes):
        lines.append(frame_line(range_name, k, (code + 0.5) * lsb, "ordinary", code + (step if k == index else 0)))
    return lines


@pytest.mark.parametrize("fine_step, coarse_step", [(2, 3), (3, 2)])
def test_convert_worst_of_two_ranges(fine_step, coarse_step):
    codes = list(range(-29, 30, 2))
    fine = shifted("fine", 100e-12, codes, 7, fine_step)
    coarse = shifted("coarse", 400e-12, codes, 20, coarse_step)
    assert figures.convert_figures(convert_log(fine, coarse))["err_lsb"] == pytest.approx(3, abs=0.2)


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_convert_worst_record(first, second):
    codes = list(range(-29, 30, 2))
    fine = [frame_line("fine", k, (code + 0.5) * 100e-12, "ordinary", code + {4: first, 25: second}.get(k, 0))
            for k, code in enumerate(codes)]
    coarse = ideal_frames("coarse", 400e-12, COARSE_CENTRES)
    assert figures.convert_figures(convert_log(fine, coarse))["err_lsb"] == pytest.approx(3, abs=0.25)


def with_extra(*lines):
    fine = ideal_frames("fine", 100e-12, FINE_CENTRES)
    coarse = ideal_frames("coarse", 400e-12, COARSE_CENTRES)
    return figures.convert_figures(convert_log(fine + list(lines), coarse))["err_lsb"]


@pytest.mark.parametrize("line, expected", [
    (frame_line("fine", 90, 0.55e-9, "ordinary", 5, valid=False), 64),
    (frame_line("fine", 90, 0.55e-9, "ordinary", 5, err=True), 64),
    (frame_line("fine", 90, 0.5e-9, "ordinary", -6), 64),
    (frame_line("fine", 90, -0.5e-9, "ordinary", 4), 64),
    (frame_line("fine", 90, 12.8e-9, "pos_sat", 63), 0),
    (frame_line("fine", 90, 12.8e-9, "pos_sat", 62), 64),
    (frame_line("fine", 90, 12.8e-9, "pos_sat", 63, valid=False), 64),
    (frame_line("fine", 90, 12.8e-9, "pos_sat", -64), 64),
    (frame_line("fine", 90, -12.8e-9, "neg_sat", -64), 0),
    (frame_line("fine", 90, -12.8e-9, "neg_sat", 63), 64),
    (frame_line("fine", 90, -12.8e-9, "neg_sat", -63), 64),
    (frame_line("fine", 90, -12.8e-9, "neg_sat", -64, err=True), 64),
    (frame_line("fine", 90, 0, "none", -1, valid=False, err=True), 0),
    (frame_line("fine", 90, 0, "none", 0, valid=False), 0),
    (frame_line("fine", 90, 0, "none", 0), 64),
    (frame_line("fine", 90, 0, "none", -1, err=True), 64),
])
def test_convert_special_records(line, expected):
    assert with_extra(line) == pytest.approx(expected, abs=1e-6)


def test_convert_wrong_sign_near_zero_is_a_distance():
    # 1 LSB in with the reading -1: inside the 1.5 LSB band, so it counts as 1.5 LSB off the line.
    assert with_extra(frame_line("fine", 90, 0.1e-9, "ordinary", -1)) == pytest.approx(1.5, abs=0.1)


def test_convert_invalid_ordinary_stays_out_of_the_fit():
    found = figures.convert_figures(convert_log(
        ideal_frames("fine", 100e-12, FINE_CENTRES) + [frame_line("fine", 90, 0.55e-9, "ordinary", 40, valid=False)],
        ideal_frames("coarse", 400e-12, COARSE_CENTRES)))
    assert found["fine_lsb_ps"] == pytest.approx(100, abs=1e-6)


def test_convert_too_few_valid_fails():
    coarse = ideal_frames("coarse", 400e-12, centred(400e-12, [-5, 0, 5]))
    coarse.append(frame_line("coarse", 3, 0.6e-9, "ordinary", 1, valid=False))
    notes = []
    with pytest.raises(FigureError, match="coarse range has 3 valid ordinary conversions of 4 frames"):
        figures.convert_figures(convert_log(ideal_frames("fine", 100e-12, FINE_CENTRES), coarse), note=notes.append)
    assert len([line for line in notes if line.startswith("reading coarse ")]) == 4


def test_convert_missing_range_fails():
    with pytest.raises(FigureError, match="fine range has 0 valid"):
        figures.convert_figures(convert_log([], ideal_frames("coarse", 400e-12, COARSE_CENTRES)))


def test_convert_garbled_bit_fails():
    fine = ideal_frames("fine", 100e-12, FINE_CENTRES)
    fine[3] = re.sub(r"code2=\S+", "code2=0.95", fine[3])
    with pytest.raises(FigureError, match="code2=0.95 V is neither low nor high"):
        figures.convert_figures(convert_log(fine, ideal_frames("coarse", 400e-12, COARSE_CENTRES)))


def test_convert_truncated_frame_fails():
    fine = ideal_frames("fine", 100e-12, FINE_CENTRES)
    fine[-1] = fine[-1][:fine[-1].index(" code3=")]
    with pytest.raises(FigureError, match="index=29 .* has no"):
        figures.convert_figures(convert_log(fine, ideal_frames("coarse", 400e-12, COARSE_CENTRES)))


def test_convert_repeated_frame_fails():
    fine = ideal_frames("fine", 100e-12, FINE_CENTRES)
    with pytest.raises(FigureError, match="frame 2 of the fine range appears twice"):
        figures.convert_figures(convert_log(fine + [fine[2]], ideal_frames("coarse", 400e-12, COARSE_CENTRES)))


def test_convert_unknown_expectation_fails():
    fine = ideal_frames("fine", 100e-12, FINE_CENTRES)
    fine[0] = fine[0].replace("expect=ordinary", "expect=saturated")
    with pytest.raises(FigureError, match="expect=saturated"):
        figures.convert_figures(convert_log(fine, ideal_frames("coarse", 400e-12, COARSE_CENTRES)))


# Supply current

def write_wrdata(path, time, vdd_current, vddd_current, names=False):
    lines = [" time i(vdd) time i(vddd)"] if names else []
    lines += [f" {t:.10e} {a:.10e} {t:.10e} {b:.10e} " for t, a, b in zip(time, vdd_current, vddd_current)]
    path.write_text("\n".join(lines) + "\n")


def supply_folder(tmp_path, fine_window="t0=1E-07 t1=3E-07 frames=4", coarse_window="t0=2E-07 t1=6E-07 frames=4"):
    (tmp_path / "run.log").write_text(f"rec supply range=fine {fine_window}\nrec supply range=coarse {coarse_window}\n")
    return tmp_path


def test_supply_sum_of_both_supplies():
    assert figures.supply_figures(CASES / "supply_good") == {
        "fine_ua": pytest.approx(120, abs=1e-6), "coarse_ua": pytest.approx(80, abs=1e-6)}


def test_supply_trapezoid_over_uneven_steps(tmp_path):
    # A 1 mA, 1 ns pulse on VDD once a 50 ns frame, sampled finely on the pulse only, is 20 uA on
    # average, and VDDD adds a steady 10 uA in the fine range. A plain mean of the samples would read
    # far more. The coarse file stretches time by two and has no VDDD current. The 1 ps edges
    # add 0.1 % to each pulse.
    time, pulse = [0.0], [0.0]
    for frame in range(8):
        start = frame * 50e-9 + 20e-9
        time += [start - 1e-12, start, start + 0.25e-9, start + 0.5e-9, start + 0.75e-9, start + 1e-9, start + 1e-9 + 1e-12]
        pulse += [0.0, -1e-3, -1e-3, -1e-3, -1e-3, -1e-3, 0.0]
    time, pulse = np.array(time + [400e-9]), np.array(pulse + [0.0])
    write_wrdata(tmp_path / "supply_fine.txt", time, pulse, np.full(len(time), -10e-6))
    write_wrdata(tmp_path / "supply_coarse.txt", time * 2, pulse, np.zeros(len(time)))
    folder = supply_folder(tmp_path, "t0=5E-08 t1=3.5E-07 frames=6", "t0=0 t1=8E-07 frames=8")
    found = figures.supply_figures(folder)
    assert found["fine_ua"] == pytest.approx(30.02, rel=1e-9)
    assert found["coarse_ua"] == pytest.approx(20.02, rel=1e-9)


def test_supply_window_between_samples():
    time = np.array([0.0, 1e-7, 2e-7, 4e-7])
    ramp = -(100e-6 + 100e-6 * time / 4e-7)
    # Between 0.5e-7 and 2.5e-7 the current is linear in time, so the mean is its midpoint value.
    assert -figures.window_average(time, ramp, 0.5e-7, 2.5e-7) == pytest.approx(137.5e-6, rel=1e-9)


def test_supply_window_not_covered_fails(tmp_path):
    time = np.linspace(0, 5e-7, 51)
    write_wrdata(tmp_path / "supply_fine.txt", time, -np.full(51, 1e-4), -np.full(51, 2e-5))
    write_wrdata(tmp_path / "supply_coarse.txt", time, -np.full(51, 1e-4), -np.full(51, 2e-5))
    with pytest.raises(FigureError, match="not the window"):
        figures.supply_figures(supply_folder(tmp_path))


def test_supply_window_with_one_point_fails(tmp_path):
    time = np.array([0, 0.5e-7, 2e-7, 7e-7])
    write_wrdata(tmp_path / "supply_fine.txt", time, -np.full(4, 1e-4), -np.full(4, 2e-5))
    write_wrdata(tmp_path / "supply_coarse.txt", time, -np.full(4, 1e-4), -np.full(4, 2e-5))
    with pytest.raises(FigureError, match="holds 1 points"):
        figures.supply_figures(supply_folder(tmp_path))


def test_supply_positive_reading_fails(tmp_path):
    time = np.linspace(0, 7e-7, 71)
    write_wrdata(tmp_path / "supply_fine.txt", time, np.full(71, 1e-4), np.full(71, 2e-5))
    write_wrdata(tmp_path / "supply_coarse.txt", time, -np.full(71, 1e-4), -np.full(71, 2e-5))
    with pytest.raises(FigureError, match="sign"):
        figures.supply_figures(supply_folder(tmp_path))


def test_supply_window_of_wrong_frames_fails(tmp_path):
    time = np.linspace(0, 7e-7, 71)
    for name in ("fine", "coarse"):
        write_wrdata(tmp_path / f"supply_{name}.txt", time, -np.full(71, 1e-4), -np.full(71, 2e-5))
    with pytest.raises(FigureError, match="not of the fine range"):
        figures.supply_figures(supply_folder(tmp_path, fine_window="t0=1E-07 t1=3E-07 frames=2"))


def test_supply_missing_file_fails(tmp_path):
    time = np.linspace(0, 7e-7, 71)
    write_wrdata(tmp_path / "supply_fine.txt", time, -np.full(71, 1e-4), -np.full(71, 2e-5))
    with pytest.raises(FigureError, match="supply_coarse.txt is missing"):
        figures.supply_figures(supply_folder(tmp_path))


def test_supply_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("rec supply range=fine t0=1E-07 t1=3E-07 frames=4\n")
    with pytest.raises(FigureError, match="no supply record for the coarse range"):
        figures.supply_figures(tmp_path)


@pytest.mark.parametrize("damage", ["single_scale", "cut_row", "word", "times"])
def test_supply_garbled_data_fails(tmp_path, damage):
    lines = (CASES / "supply_good" / "supply_fine.txt").read_text().splitlines()
    if damage == "single_scale":
        lines = [" ".join(line.split()[:2] + line.split()[3:]) for line in lines]
    elif damage == "cut_row":
        lines[5] = lines[5][:40]
    elif damage == "word":
        lines[5] = lines[5].replace("-1.0000000000e-04", "nan", 1)
    else:
        words = lines[5].split()
        lines[5] = " ".join(words[:2] + ["1.0e-6"] + words[3:])
    (tmp_path / "supply_fine.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError):
        figures.read_wrdata(tmp_path / "supply_fine.txt")


# Post scripts

def test_post_lsb_prints_figures():
    done = run_script("lsb_post.py", CASES / "lsb_good")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["fine_ps = 101.3", "coarse_ps = 404"]


@pytest.mark.parametrize("case, message", [
    ("lsb_line_missing", "'t_leave=' is not key=value"),
    ("lsb_edges_swapped", "leaves the line"),
    ("lsb_line_garbled", "neither low nor high"),
    ("lsb_truncated", "no record for line2, line1 in the coarse range"),
    ("path63_good", "no record for line32"),
])
def test_post_lsb_failing_case_prints_no_figure(case, message):
    done = run_script("lsb_post.py", CASES / case)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr


def test_post_reads_signoff_dir():
    done = run_script("path63_post.py", env={**os.environ, "SIGNOFF_DIR": str(CASES / "path63_good")})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["delay_ps = 6381.9"]


def test_post_without_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = run_script("supply_post.py", env=env)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_post_missing_log_fails(tmp_path):
    done = run_script("convert_post.py", tmp_path)
    assert done.returncode == 1
    assert "run.log is missing" in done.stderr


def test_post_convert_prints_readings():
    done = run_script("convert_post.py", CASES / "convert_small")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.splitlines()[0].split(" = ")
    assert name == "err_lsb" and float(value) < 1e-9
    readings = [line for line in done.stderr.splitlines() if line.startswith("reading ")]
    assert len(readings) == 24
    assert "reading fine 3: t_in -5.000000e-11 s, expect ordinary, code -1 (s 0, m 0), valid" in done.stderr


def test_post_supply_prints_figures():
    done = run_script("supply_post.py", CASES / "supply_good")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["fine_ua = 120", "coarse_ua = 80"]
