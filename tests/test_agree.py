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
