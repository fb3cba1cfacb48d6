import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import tdc  # noqa: E402
from figures import FigureError  # noqa: E402

VDD = 1.8
RAMP = 40e-12
STEER = 0.5e-9


# crossings

def test_crossing_of_a_ramp():
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    value = np.array([0, 0, 1.8, 1.8])
    assert blocks.crossing(time, value, 0.9, 0.0) == pytest.approx(1.5e-9)
    assert blocks.crossing(time, value[::-1].copy(), 0.9, 0.0) is None
    assert blocks.crossing(time, value, 0.9, 2.5e-9) is None


# synthetic delay runs: every net a 40 ps ramp centred on its crossing

def write_run(path, crossings, nets, never=()):
    """A wrdata file of the nets; those in never stay low."""
    centres = np.array([crossings[net] for net in nets])
    time = np.unique(np.concatenate([[0.0], centres - RAMP / 2, centres + RAMP / 2, [centres.max() + 1e-9]]))
    columns = []
    for net in nets:
        if net == "vdd":
            columns.append(np.full(len(time), VDD))
        elif net in never:
            columns.append(np.zeros(len(time)))
        else:
            columns.append(np.clip((time - crossings[net] + RAMP / 2) / RAMP, 0, 1) * VDD)
    with open(path, "w") as out:
        for row, t in enumerate(time):
            out.write(" ".join(f"{t:.12e} {column[row]:.12e}" for column in columns) + "\n")


def run_crossings(converter, t_a, t_b, extra_d, extra_p, widths=tdc.WIDTHS):
    """Crossing of every saved net of a run of converter, with edges at t_a (START) and t_b (STOP)."""
    found = {"vdd": 0.0}
    for k in range(tdc.STAGES - 1, -1, -1):
        nets = blocks.stage_nets(k, widths=widths)
        found[nets["a"]], found[nets["b"]] = t_a, t_b
        a_first = t_b - t_a > converter.offset[k]
        first, second = (t_a, t_b) if a_first else (t_b, t_a)
        skew = extra_d[k] - extra_p[k]
        found[nets["ds"]] = first + STEER
        times = first + STEER + np.cumsum(converter.units[k])
        for net, t in zip(nets["units"], times):
            found[net] = t
        line_end = times[-1] if len(times) else first + STEER
        found[nets["d"]] = line_end + extra_d[k]
        found[nets["p"]] = second + STEER + extra_p[k]
        assert np.isclose((found[nets["d"]] - first) - (found[nets["p"]] - second) - converter.units[k].sum(), skew)
        t_a, t_b = found[nets["d"]], found[nets["p"]]
    return found


def sample_converter():
    rng = np.random.default_rng(5)
    units = [100e-12 * (1 + 0.01 * rng.standard_normal(w)) for w in tdc.WIDTHS]
    return tdc.Converter(units, np.zeros(7), np.zeros(7), np.zeros(7))


EXTRA_D = np.array([95, 96, 97, 98, 99, 100, 101]) * 1e-12
EXTRA_P = np.array([110, 111, 109, 112, 108, 113, 107]) * 1e-12


def test_stage_delays_of_a_start_first_run(tmp_path):
    converter = sample_converter()
    nets = blocks.saved_nets()
    write_run(tmp_path / "a.txt", run_crossings(converter, 18e-9, 34e-9, EXTRA_D, EXTRA_P), nets)
    units, skew = blocks.stage_delays(blocks.read_delays(tmp_path / "a.txt", nets), True, "a")
    for k in range(tdc.STAGES):
        assert np.allclose(units[k], converter.units[k], atol=1e-15)
    assert np.allclose(skew, EXTRA_D - EXTRA_P, atol=1e-15)


def test_stage_delays_swapped_edges_show(tmp_path):
    # reading a START-first run as STOP-first swaps the tracks, which moves every skew by far more than a unit
    converter = sample_converter()
    nets = blocks.saved_nets()
    write_run(tmp_path / "a.txt", run_crossings(converter, 18e-9, 34e-9, EXTRA_D, EXTRA_P), nets)
    _, skew = blocks.stage_delays(blocks.read_delays(tmp_path / "a.txt", nets), False, "a")
    assert abs(skew[6]) > 1e-9


def test_read_delays_refuses_wrong_files(tmp_path):
    nets = blocks.saved_nets()
    with pytest.raises(FigureError, match="missing"):
        blocks.read_delays(tmp_path / "none.txt", nets)
    (tmp_path / "short.txt").write_text("0 1.8 0 0\n1e-9 1.8 1e-9 1.8\n")
    with pytest.raises(FigureError, match="holds 2 signals"):
        blocks.read_delays(tmp_path / "short.txt", nets)
    (tmp_path / "garbled.txt").write_text("0 1.8 0 x\n")
    with pytest.raises(FigureError):
        blocks.read_delays(tmp_path / "garbled.txt", nets)


def test_a_net_that_never_rises_fails(tmp_path):
    converter = sample_converter()
    nets = blocks.saved_nets()
    found = run_crossings(converter, 18e-9, 34e-9, EXTRA_D, EXTRA_P)
    write_run(tmp_path / "a.txt", found, nets)
    crossings = blocks.read_delays(tmp_path / "a.txt", nets)
    crossings["d3"] = None
    with pytest.raises(FigureError, match="d3 never rose"):
        blocks.stage_delays(crossings, True, "a")


# the lines run

def lines_crossings(converter, t_start=18e-9, stage_delay=0.4e-9):
    """Crossing of every net of a lines run of converter, each stage's wait and steer taking stage_delay."""
    found, t = {"vdd": 0.0}, t_start
    for k in range(tdc.STAGES - 1, 0, -1):
        nets = blocks.stage_nets(k)
        t += stage_delay
        found[nets["ds"]] = t
        for net, delay in zip(nets["units"], converter.units[k]):
            t += delay
            found[net] = t
        t += 100e-12
    return found


def test_line_delays_of_a_lines_run(tmp_path):
    converter = sample_converter()
    write_run(tmp_path / "lines.txt", lines_crossings(converter), blocks.line_nets())
    units = blocks.line_delays(tmp_path / "lines.txt")
    assert len(units) == tdc.STAGES and len(units[0]) == 0
    for k in range(1, tdc.STAGES):
        assert np.allclose(units[k], converter.units[k], atol=1e-15)


def test_line_delays_refuse_a_dead_or_reordered_line(tmp_path):
    converter = sample_converter()
    found = lines_crossings(converter)
    nets = blocks.line_nets()
    write_run(tmp_path / "dead.txt", found, nets, never={blocks.stage_nets(4)["units"][5]})
    with pytest.raises(FigureError, match="never rose, so line8"):
        blocks.line_delays(tmp_path / "dead.txt")
    swapped = dict(found)
    first, second = blocks.stage_nets(5)["units"][2:4]
    swapped[first], swapped[second] = found[second], found[first]
    write_run(tmp_path / "swapped.txt", swapped, nets)
    with pytest.raises(FigureError, match="line16 rose before"):
        blocks.line_delays(tmp_path / "swapped.txt")
    with pytest.raises(FigureError, match="missing"):
        blocks.line_delays(tmp_path / "none.txt")


def test_stage_delays_of_a_fronts_run(tmp_path):
    # one unit in place of each line, 130 ps, and skews as in the converter
    fronts = SimpleNamespace(units=[np.full(w, 130e-12) for w in blocks.FRONT_WIDTHS], offset=np.zeros(7))
    nets = blocks.saved_nets(widths=blocks.FRONT_WIDTHS)
    crossings = run_crossings(fronts, 18e-9, 31e-9, EXTRA_D, EXTRA_P, widths=blocks.FRONT_WIDTHS)
    write_run(tmp_path / "a.txt", crossings, nets)
    units, skew = blocks.stage_delays(blocks.read_delays(tmp_path / "a.txt", nets), True, "a",
                                      widths=blocks.FRONT_WIDTHS)
    assert [len(u) for u in units] == list(blocks.FRONT_WIDTHS)
    assert np.allclose(skew, EXTRA_D - EXTRA_P, atol=1e-15)


def test_delays_read_each_run_after_its_from_time(tmp_path):
    # a run that holds an earlier frame with other delays; each grant record's from time picks the later frame
    early, late = sample_converter(), tdc.ideal(105e-12)
    nets = blocks.saved_nets()
    for name, t_a, t_b in (("delay_a", 18e-9, 31e-9), ("delay_b", 14.05e-9, 14e-9)):
        first = run_crossings(early, t_a, t_b, EXTRA_D, EXTRA_P)
        second = run_crossings(late, t_a + 50e-9, t_b + 50e-9, EXTRA_D, EXTRA_P)
        write_two(tmp_path / f"{name}.txt", first, second, nets)
    found = blocks.figures.parse_records("\n".join([
        grant_line("delay_a", True, False).replace("run=delay_a", "run=delay_a from=5e-08"),
        grant_line("delay_b", False, True).replace("run=delay_b", "run=delay_b from=5e-08")]))
    units, skew_a, _, _ = blocks.delays(tmp_path, found)
    assert np.allclose(np.concatenate(units[1:]), 105e-12, atol=1e-15)
    assert np.allclose(skew_a, EXTRA_D - EXTRA_P, atol=1e-15)


def write_two(path, first, second, nets):
    """A wrdata file in which every net rises in both of two frames, and falls between them."""
    reset = 0.5 * (max(first.values()) + min(value for net, value in second.items() if net != "vdd"))
    edges = np.array([[first[net], second[net]] for net in nets])
    time = np.unique(np.concatenate([[0.0, reset - RAMP / 2, reset + RAMP / 2], edges.ravel() - RAMP / 2,
                                     edges.ravel() + RAMP / 2, [edges.max() + 1e-9]]))
    columns = []
    for net, (one, two) in zip(nets, edges):
        if net == "vdd":
            columns.append(np.full(len(time), VDD))
            continue
        rise = lambda at: np.clip((time - at + RAMP / 2) / RAMP, 0, 1)  # noqa: E731
        columns.append(np.maximum(rise(one) - rise(reset), rise(two)) * VDD)
    with open(path, "w") as out:
        for row, t in enumerate(time):
            out.write(" ".join(f"{t:.12e} {column[row]:.12e}" for column in columns) + "\n")


# records

def grant_line(run, a, b, vdd=VDD):
    fields = " ".join(f"g{k}={vdd if a else 0}" for k in range(7)) + " " + \
        " ".join(f"g{k + 7}={vdd if b else 0}" for k in range(7))
    return f"rec grants run={run} vdd={vdd} {fields}"


def one(text):
    return blocks.figures.parse_records(text)[0]


def test_check_grants():
    blocks.check_grants(one(grant_line("delay_a", True, False)), True)
    blocks.check_grants(one(grant_line("delay_b", False, True, vdd=1.62)), False)
    with pytest.raises(FigureError, match="did not take every D"):
        blocks.check_grants(one(grant_line("delay_a", False, True)), True)


def bisection_log(threshold, undecided_at=None):
    return blocks.figures.parse_records(bisection_text(threshold, undecided_at))


def bisection_text(threshold, undecided_at=None):
    low, high = np.full(7, blocks.BRACKET[0]), np.full(7, blocks.BRACKET[1])
    lines = []
    for step in range(blocks.STEPS):
        middle = (low + high) / 2
        granted = middle > threshold
        grants = [VDD if g else 0 for g in granted] + [0 if g else VDD for g in granted]
        if step == undecided_at:
            grants[2] = grants[9] = 0
        lines.append(f"rec offset step={step} " + " ".join(f"mid{k}={middle[k]:.6e}" for k in range(7))
                     + f" vdd={VDD} " + " ".join(f"g{k}={grants[k]}" for k in range(14)))
        high = np.where(granted, middle, high)
        low = np.where(granted, low, middle)
    lines.append("rec bracket " + " ".join(f"low{k}={low[k]:.9e} high{k}={high[k]:.9e}" for k in range(7)))
    return "\n".join(lines)


def test_offsets_of_a_bisection():
    threshold = np.array([-9, -3, 0.5, 2, 4, 7, 12]) * 1e-12
    found = blocks.offsets(bisection_log(threshold))
    resolution = (blocks.BRACKET[1] - blocks.BRACKET[0]) / 2 ** blocks.STEPS
    assert np.all(np.abs(found - threshold) <= resolution / 2 + 1e-15)


def test_offsets_fail_when_undecided_or_outside():
    with pytest.raises(FigureError, match="stage 2 granted neither"):
        blocks.offsets(bisection_log(np.zeros(7), undecided_at=3))
    threshold = np.zeros(7)
    threshold[4] = 60e-12
    with pytest.raises(FigureError, match="stage 4's MUTEX offset lies outside"):
        blocks.offsets(bisection_log(threshold))
    with pytest.raises(FigureError, match="bisection runs"):
        blocks.offsets(bisection_log(np.zeros(7))[:-2])


# noise

def test_white_noise_over_a_window():
    frequency = np.logspace(3, 11, 81)
    density = np.full_like(frequency, 1e-12)
    window = 100e-12
    # one-sided density S over T sinc^2(fT) gives S^2 T / 2
    assert blocks.window_variance(frequency, density, window) == pytest.approx(1e-24 * window / 2, rel=0.05)


def test_jitter_adds_units_as_root_and_bias_as_count():
    frequency = np.logspace(3, 11, 81)
    unit = np.full_like(frequency, 1e-12)
    quiet = np.zeros_like(frequency)
    alone = blocks.jitter(unit, quiet, frequency, 10e-6, 50e-6, 100e-12, path_units=63, output_units=0)
    assert alone == pytest.approx(np.sqrt(63 * 1e-24 * 100e-12 / 2) / 10e-6, rel=0.05)
    bias = np.full_like(frequency, 1e-9)
    one_line = blocks.jitter(quiet, bias, frequency, 10e-6, 50e-6, 100e-12, path_units=10, output_units=0)
    two_lines = blocks.jitter(quiet, bias, frequency, 10e-6, 50e-6, 100e-12, path_units=40, output_units=0)
    # white bias noise over a window N times longer: the variance grows as N, the rms as sqrt(N)
    assert two_lines / one_line == pytest.approx(2.0, rel=0.05)
    with pytest.raises(FigureError):
        blocks.jitter(unit, quiet, frequency, 0.0, 50e-6, 100e-12)


def test_slow_bias_noise_adds_as_the_count():
    frequency = np.logspace(3, 11, 81)
    slow = np.where(frequency <= 1e6, 1e-9, 0.0)
    quiet = np.zeros_like(frequency)
    short = blocks.jitter(quiet, slow, frequency, 10e-6, 50e-6, 100e-12, path_units=10, output_units=0)
    long = blocks.jitter(quiet, slow, frequency, 10e-6, 50e-6, 100e-12, path_units=40, output_units=0)
    assert long / short == pytest.approx(4.0, rel=0.01)


# the whole set, from both decks

FREQUENCY = np.logspace(3, 11, 41)


def write_spectra(path, *densities):
    with open(path, "w") as out:
        for row in range(len(FREQUENCY)):
            out.write(" ".join(f"{FREQUENCY[row]:.6e} {density[row]:.6e}" for density in densities) + "\n")


def write_decks(folder, lines, front_unit, offset):
    """Files and logs of a lines run of lines and a fronts run with one front_unit a line."""
    write_run(folder / "lines.txt", lines_crossings(lines), blocks.line_nets())
    fronts = SimpleNamespace(units=[np.full(w, front_unit) for w in blocks.FRONT_WIDTHS], offset=np.zeros(7))
    nets = blocks.saved_nets(widths=blocks.FRONT_WIDTHS)
    write_run(folder / "delay_a.txt", run_crossings(fronts, 18e-9, 31e-9, EXTRA_D, EXTRA_P, blocks.FRONT_WIDTHS), nets)
    # STOP first by about half a unit keeps every stage on B
    write_run(folder / "delay_b.txt", run_crossings(fronts, 14.06e-9, 14e-9, EXTRA_P, EXTRA_D, blocks.FRONT_WIDTHS),
              nets)
    write_spectra(folder / "noise_vbn.txt", np.full(len(FREQUENCY), 1e-9))
    write_spectra(folder / "noise_unit.txt", np.full(len(FREQUENCY), 1e-12), np.full(len(FREQUENCY), 1e-12 / 50e-6))
    lines_log = "rec bias vbn=0.61\nrec copy current=-1.2e-05\n"
    fronts_log = "\n".join([grant_line("delay_a", True, False), grant_line("delay_b", False, True),
                            bisection_text(offset)])
    return lines_log, fronts_log


def test_converter_takes_units_from_the_lines_and_skews_from_the_fronts(tmp_path):
    lines = sample_converter()
    offset = np.array([-9, -3, 0.5, 2, 4, 7, 12]) * 1e-12
    converter = blocks.converter(tmp_path, *write_decks(tmp_path, lines, 130e-12, offset))
    for k in range(tdc.STAGES):
        assert np.allclose(converter.units[k], lines.units[k], atol=1e-15)
    assert np.allclose(converter.skew_a, EXTRA_D - EXTRA_P, atol=1e-15)
    assert np.allclose(converter.skew_b, EXTRA_P - EXTRA_D, atol=1e-15)
    assert np.allclose(converter.offset, offset, atol=0.4e-12)
    assert np.allclose(converter.origin["front_units"][1:], 130e-12, rtol=0, atol=1e-15)
    assert converter.origin["current_a"] == pytest.approx(12e-6)

    # the noise window is the lines' unit, not the fronts' single unit
    unit, bias = np.full(41, 1e-12), np.full(41, 1e-9)
    assert converter.jitter / blocks.jitter(unit, bias, FREQUENCY, 12e-6, 50e-6, lines.lsb) == pytest.approx(1, rel=1e-6)
    assert abs(converter.jitter / blocks.jitter(unit, bias, FREQUENCY, 12e-6, 50e-6, 130e-12) - 1) > 0.05


def test_converter_fails_on_a_missing_piece(tmp_path):
    lines_log, fronts_log = write_decks(tmp_path, sample_converter(), 130e-12, np.zeros(7))
    with pytest.raises(FigureError, match="noise copy"):
        blocks.converter(tmp_path, "", fronts_log)
    with pytest.raises(FigureError, match="grant records of delay_b"):
        blocks.converter(tmp_path, lines_log, fronts_log.replace("run=delay_b", "run=other"))
    (tmp_path / "lines.txt").unlink()
    with pytest.raises(FigureError, match="lines.txt is missing"):
        blocks.converter(tmp_path, lines_log, fronts_log)


def test_decks_split_the_analog_top():
    lines = blocks.lines_deck("/h.spice", "/n.spice")
    fronts = blocks.fronts_deck("/h.spice", "/n.spice")
    # the lines run holds every line of cells/tdc_line.sp, once each, on one reference and bias
    for width in (32, 16, 8, 4, 2):
        assert f"tdc_line{width}" in lines and f"tdc_line{width}" not in fronts
    assert f".include {ROOT}/cells/tdc_line.sp" in lines
    assert lines.count(" tdc_iref") == 1 and lines.count(" tdc_bias") == 1
    assert lines.count(" tdc_wait") == 7 and "tdc_rx" not in lines and "noise v(vbn)" in lines
    # the fronts run has the stages, receivers and MUTEX bisection, one unit a line
    assert fronts.count("tdc_stage1\n") == 6 and fronts.count(" tdc_stage0") == 1 and "tdc_rx" in fronts
    assert "rec bracket" in fronts and "noise" not in fronts
