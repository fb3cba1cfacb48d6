import sys
from pathlib import Path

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

def write_run(path, crossings, nets):
    centres = np.array([crossings[net] for net in nets])
    time = np.unique(np.concatenate([[0.0], centres - RAMP / 2, centres + RAMP / 2, [centres.max() + 1e-9]]))
    columns = []
    for net in nets:
        if net == "vdd":
            columns.append(np.full(len(time), VDD))
        else:
            columns.append(np.clip((time - crossings[net] + RAMP / 2) / RAMP, 0, 1) * VDD)
    with open(path, "w") as out:
        for row, t in enumerate(time):
            out.write(" ".join(f"{t:.12e} {column[row]:.12e}" for column in columns) + "\n")


def run_crossings(converter, t_a, t_b, extra_d, extra_p):
    """Crossing of every saved net of a run of converter, with edges at t_a (START) and t_b (STOP)."""
    found = {"vdd": 0.0}
    for k in range(tdc.STAGES - 1, -1, -1):
        nets = blocks.stage_nets(k)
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
    return blocks.figures.parse_records("\n".join(lines))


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
