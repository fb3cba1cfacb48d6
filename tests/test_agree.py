import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import agree  # noqa: E402
import model  # noqa: E402
import tdc  # noqa: E402
from figures import FigureError  # noqa: E402

VDD = 1.8


def frame(index, t_in, code, valid=True):
    """A frame record as the converter deck echoes it, for a code number."""
    word = code if code >= 0 else (-code - 1)
    bits = {f"code{k}": (VDD if (word >> k) & 1 else 0.0) for k in range(6)}
    bits["code6"] = VDD if code >= 0 else 0.0
    fields = " ".join(f"{name}={value}" for name, value in bits.items())
    return (f"rec frame range=fine index={index} t_in={t_in:.6e} expect=ordinary {fields} "
            f"valid={VDD if valid else 0} err={0 if valid else VDD} vdd={VDD}")


def log_of(t_in, codes, invalid=()):
    return "\n".join(frame(i, t, c, i not in invalid) for i, (t, c) in enumerate(zip(t_in, codes)))


T_IN = np.array([-1.25e-9, 0.35e-9, 2.05e-9])


def test_compare_finds_the_worst_either_way():
    model_codes = [-13, 3, 20]
    worst, rows = agree.compare(T_IN, model_codes, log_of(T_IN, [-13, 5, 19]))
    assert worst == 2 and rows[1] == (T_IN[1], 3, 5)
    worst, _ = agree.compare(T_IN, model_codes, log_of(T_IN, [-16, 3, 21]))
    assert worst == 3


def test_compare_reads_the_sign():
    # -1 and +0 are one LSB apart, not zero
    worst, _ = agree.compare(T_IN[:1], [0], log_of(T_IN[:1], [-1]))
    assert worst == 1


def test_compare_counts_an_invalid_frame_as_gross():
    worst, rows = agree.compare(T_IN, [-13, 3, 20], log_of(T_IN, [-13, 3, 20], invalid={2}))
    assert worst == 64 and rows[2][2] is None


def test_compare_fails_on_missing_or_shifted_frames():
    with pytest.raises(FigureError, match="read 2 frames"):
        agree.compare(T_IN, [-13, 3, 20], log_of(T_IN[:2], [-13, 3]))
    with pytest.raises(FigureError, match="ran at"):
        agree.compare(T_IN, [-13, 3, 20], log_of(T_IN + 1e-12, [-13, 3, 20]))
    with pytest.raises(FigureError):
        agree.compare(T_IN, [-13, 3, 20], log_of(T_IN, [-13, 3, 20]).replace("code3=", "code3=x"))


def test_picks_rawfile(tmp_path):
    agree.write_raw(tmp_path / "picks.raw", [21.05e-9, 71.9e-9], [0.05e-9, 0.9e-9])
    lines = (tmp_path / "picks.raw").read_text().splitlines()
    assert "No. Points: 2" in lines and lines[lines.index("Values:") + 1:] == [
        " 0\t0", "\t2.105000000000e-08", "\t5.000000000000e-11", " 1\t1", "\t7.190000000000e-08", "\t9.000000000000e-10"]


def test_inputs_run_smallest_code_first():
    converter = tdc.ideal(100e-12)
    t_in = agree.inputs(converter)
    codes = tdc.convert(converter, t_in)
    assert codes.tolist() == [3, -4, 11, -12, 19, -20, 27, -28, 35, -36, 43, -44, 51, -52, 59, -60]
    assert np.allclose(t_in, (codes + 0.5) * 100e-12, atol=0.5e-12)


def test_block_frames_end_before_their_capture_edges():
    windows = agree.block_windows()
    for run, index in (("delay_a", agree.BLOCK_A), ("delay_b", agree.BLOCK_B)):
        arm, capture = agree.frames.frame_times("fine", index)
        begin, end = windows[run]
        assert begin == pytest.approx(arm * 1e-9) and end < capture * 1e-9
    # the later edge of the START-first frame has its whole tail inside the window
    assert windows["delay_a"][1] == pytest.approx((agree.slot_ns(agree.BLOCK_A) + 23.0) * 1e-9)


def test_block_frames_follow_conversions_and_set_frame_b_in_the_run():
    starts, stops = agree.alter_edges(agree.block_frames(), starts={agree.BLOCK_B: ("$&b_rise", "$&b_top")},
                                      stops={agree.BLOCK_B: 217.0})
    assert starts.count("$&b_rise 0 $&b_top") == 1 and "217.000n 0 217.100n" in stops
    times = [float(word[:-1]) for word in starts.split() if word.endswith("n")]
    assert times == sorted(times) and len(times) == 4 * 4 + 2
    # three conversions come first, START in its slot of frame 3 and STOP 13 ns after it
    assert "171.000n 0 171.100n" in starts and "184.000n 0 184.100n" in stops


def test_every_run_keeps_its_save_list():
    deck = agree.agree_deck("/header.spice", "/cells.spice").splitlines()
    saves = [index for index, line in enumerate(deck) if line.startswith("save ")]
    runs = [index for index, line in enumerate(deck) if line.startswith(("tran ", "resume"))]
    deletes = [index for index, line in enumerate(deck) if line.startswith("delete")]
    assert len(runs) == 3 and saves[0] < runs[0]
    # a delete clears the save list too, so a save must follow each one before the next run
    for delete in deletes:
        assert any(delete < save < min(run for run in runs if run > delete) for save in saves)
    # the stop is set after the operating point, which has no time vector
    stop = next(index for index, line in enumerate(deck) if line.startswith("stop when time"))
    assert deck[stop - 2] == "op" and deck[stop + 1].startswith("tran ")


def test_deck_holds_sixteen_frames_inside_the_limit():
    deck = agree.agree_deck("/header.spice", "/cells.spice")
    assert deck.count("rec frame range=fine") == 16
    assert ".include /header.spice" in deck and "load picks.raw" in deck
    stop = [line for line in deck.splitlines() if line.startswith("tran ")][-1]
    assert float(stop.split()[2].rstrip("n")) <= 800.0


def test_model_figures_of_an_ideal_converter():
    found = model.figures_of(tdc.ideal(100e-12))
    assert found["dnl_lsb"] < 0.01 and found["missing_codes"] == 0
    assert found["lsb_ps"] == pytest.approx(100, rel=1e-3)
    converter = tdc.ideal(100e-12)
    converter.jitter = 5e-12
    assert model.figures_of(converter)["jitter_lsb"] == pytest.approx(0.05, rel=1e-3)


# transistor against model, stage by stage

RAMP = 40e-12
STEER = 0.5e-9
OUTPUT = 0.1e-9


def frame_edges(converter, t_start, t_in):
    """Crossings of the stage inputs and line ends of one frame of converter, in input_nets() order less vdd and VBN."""
    t_a, t_b = t_start, t_start + t_in
    inputs, ends = [], []
    for k in range(tdc.STAGES - 1, -1, -1):
        inputs += [t_a, t_b]
        a_first = t_b - t_a > converter.offset[k]
        first, second = (t_a, t_b) if a_first else (t_b, t_a)
        line = converter.lines[k]
        if k > 0:
            ends += [first + STEER, first + STEER + line]
        skew = converter.skew_a[k] if a_first else converter.skew_b[k]
        t_a, t_b = first + STEER + line + skew + OUTPUT, second + STEER + OUTPUT
    return inputs + ends


def write_stages(path, converter, t_in, never=None):
    """A wrdata file of the converter deck's stage nets over len(t_in) frames; never=(frame, column) stays low."""
    nets = agree.input_nets()
    crossings = []
    for index, value in enumerate(t_in):
        arm, _ = agree.frames.frame_times("fine", index)
        crossings.append(frame_edges(converter, (arm + agree.frames.START_SLOT["fine"]) * 1e-9, value))
    crossings = np.array(crossings)
    resets = [agree.frames.frame_times("fine", index)[0] * 1e-9 - 2e-9 for index in range(len(t_in))]
    time = np.unique(np.concatenate([[0.0], crossings.ravel() - RAMP / 2, crossings.ravel() + RAMP / 2,
                                     np.array(resets) - RAMP / 2, np.array(resets) + RAMP / 2,
                                     [crossings.max() + 1e-9]]))
    columns = [np.full(len(time), VDD)]
    for column in range(crossings.shape[1]):
        level = np.zeros(len(time))
        for index in range(len(t_in)):
            if never == (index, column):
                continue
            end = resets[index + 1] if index + 1 < len(t_in) else np.inf
            rise = np.clip((time - crossings[index, column] + RAMP / 2) / RAMP, 0, 1)
            fall = np.clip((time - end + RAMP / 2) / RAMP, 0, 1)
            level = np.maximum(level, (rise - fall).clip(0, 1))
        columns.append(level * VDD)
    columns.append(np.full(len(time), 0.61))
    assert len(columns) == len(nets)
    with open(path, "w") as out:
        for row, t in enumerate(time):
            out.write(" ".join(f"{t:.12e} {column[row]:.12e}" for column in columns) + "\n")


def converter_with(line=None, delta=0.0):
    units = [np.full(w, 100e-12) for w in tdc.WIDTHS]
    if line is not None:
        units[line][-1] += delta
    skew = np.array([0.2, -14.5, -14.7, -14.7, -14.5, -14.7, -14.6]) * 1e-12
    return tdc.Converter(units, skew, skew - 0.5e-12, np.zeros(7))


PICKS = np.array([-3.25e-9, 0.35e-9, 5.05e-9])


def test_residuals_of_a_transistor_run_that_matches_the_model(tmp_path):
    model = converter_with()
    write_stages(tmp_path / "stages.txt", model, PICKS)
    crossings, vbn = agree.frame_crossings(tmp_path / "stages.txt", len(PICKS))
    assert np.allclose(agree.residual_table(crossings, model, PICKS), 0, atol=1e-15)
    assert np.allclose(agree.line_table(crossings, model), 0, atol=1e-15)
    assert np.allclose(vbn, 0.61)


@pytest.mark.parametrize("delta", [2e-12, -3e-12])
def test_a_slower_line16_shows_below_stage5_with_its_sign(tmp_path, delta):
    model = converter_with()
    write_stages(tmp_path / "stages.txt", converter_with(5, delta), PICKS)
    crossings, _ = agree.frame_crossings(tmp_path / "stages.txt", len(PICKS))
    difference = agree.residual_table(crossings, model, PICKS)
    # columns are stages 6 to 0: nothing above stage 4, and -delta at stage 4, whichever edge led
    assert np.allclose(difference[:, :2], 0, atol=1e-15)
    assert np.allclose(difference[:, 2], -delta, atol=1e-15)
    lines = agree.line_table(crossings, model)
    assert np.allclose(lines[:, 1], delta, atol=1e-15) and np.allclose(np.delete(lines, 1, axis=1), 0, atol=1e-15)


def test_residuals_fail_on_a_dead_net_or_a_wrong_file(tmp_path):
    model = converter_with()
    write_stages(tmp_path / "stages.txt", model, PICKS, never=(1, 5))
    with pytest.raises(FigureError, match="xtdc.xa.p5 does not rise in frame 1"):
        agree.frame_crossings(tmp_path / "stages.txt", len(PICKS))
    (tmp_path / "short.txt").write_text("0 1.8 0 0\n1e-9 1.8 1e-9 1.8\n")
    with pytest.raises(FigureError, match="holds 2 signals"):
        agree.frame_crossings(tmp_path / "short.txt", len(PICKS))
    with pytest.raises(FigureError, match="missing"):
        agree.frame_crossings(tmp_path / "none.txt", len(PICKS))


def test_residual_table_written_and_printed(tmp_path, capsys):
    difference = np.zeros((2, 7))
    difference[1, 3] = 1.25e-12
    agree.write_residuals(tmp_path, [0.35e-9, 5.05e-9], difference, np.zeros((2, 6)), [0.61, 0.6105])
    rows = (tmp_path / "residuals.csv").read_text().splitlines()
    assert rows[0].startswith("t_in_ps,stage6_ps") and rows[0].endswith("line1_ps,vbn_mv")
    assert rows[2].split(",")[4] == "1.25" and rows[2].split(",")[-1] == "610.500"
    assert "5050.0 ps:" in capsys.readouterr().err
