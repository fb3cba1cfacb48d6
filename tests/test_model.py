import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import tdc  # noqa: E402

LSB = 100e-12


def with_units(changes):
    """An ideal converter with some units of some lines changed, {(stage, unit): delay}."""
    units = [np.full(width, LSB) for width in tdc.WIDTHS]
    for (stage, index), delay in changes.items():
        units[stage][index] = delay
    return tdc.Converter(units, np.zeros(7), np.zeros(7), np.zeros(7))


# conversions

@pytest.mark.parametrize("t_in, code", [
    (0.05e-9, 0), (-0.05e-9, -1), (0.35e-9, 3), (-0.35e-9, -4), (3.25e-9, 32), (-3.25e-9, -33),
    (6.35e-9, 63), (9e-9, 63), (-6.35e-9, -64), (-9e-9, -64), (2.15e-9, 21), (-2.15e-9, -22)])
def test_ideal_codes(t_in, code):
    assert tdc.convert(tdc.ideal(LSB), [t_in])[0] == code


def test_missing_edges():
    lead_a, lead_b = tdc.grants(tdc.ideal(LSB), [np.inf, -np.inf, np.nan])
    assert lead_a[0].all() and not lead_b[0].any()
    assert tdc.code_number(tdc.code_word(tdc.decode(lead_a)))[:2].tolist() == [63, -64]
    assert not lead_a[2].any() and not lead_b[2].any()


def test_code_word_bits():
    bits = tdc.decode(tdc.grants(tdc.ideal(LSB), [3.25e-9])[0])
    assert tdc.code_word(bits)[0] == 64 + 32
    assert tdc.code_number([64 + 32, 32, 0, 64])[:].tolist() == [32, -33, -1, 0]


def test_offset_moves_the_sign_threshold():
    converter = tdc.ideal(LSB)
    converter.offset[6] = 20e-12
    assert tdc.convert(converter, [15e-12, 25e-12]).tolist() == [-1, 0]


def test_residuals_down_the_stages():
    # 3.25 LSB: A, then -28.75 (B), 12.75 (A), 4.75 (A), 0.75 (A), -1.25 (B) and 0.25 at stage 0
    found = tdc.residuals(tdc.ideal(LSB), [3.25 * LSB, -3.25 * LSB])
    assert np.allclose(found[0, ::-1], np.array([3.25, -28.75, 12.75, 4.75, 0.75, -1.25, 0.25]) * LSB, atol=1e-15)
    assert np.allclose(found[1, ::-1], np.array([-3.25, -28.75, 12.75, 4.75, 0.75, -1.25, 0.25]) * LSB, atol=1e-15)


def test_residuals_take_each_skew_with_its_sign():
    converter = tdc.ideal(LSB)
    converter.skew_b[5] = 3e-12
    converter.skew_a[4] = 2e-12
    found = tdc.residuals(converter, [3.25 * LSB])[0, ::-1]
    # stage 5 leads with B, so its skew lowers the next residual; stage 4 leads with A, likewise
    assert np.allclose(found, np.array([3.25, -28.75, 12.72, 4.70, 0.70, -1.30, 0.30]) * LSB, atol=1e-15)


def test_skew_b_is_used_only_when_b_leads():
    converter = tdc.ideal(LSB)
    converter.skew_b[5] = 30e-12
    # 0.5 LSB: stage 5 sees t_B - t_A = -31.5 LSB and leads with B
    assert tdc.convert(converter, [40e-12])[0] == 0
    assert tdc.convert(converter, [3.25e-9])[0] == 32


# linearity

def test_ideal_linearity():
    found = tdc.linearity(tdc.ideal(LSB))
    assert found["dnl_lsb"] < 0.01 and found["inl_lsb"] < 0.01 and found["missing_codes"] == 0
    assert found["lsb_fit"] == pytest.approx(LSB, rel=1e-4)


@pytest.mark.parametrize("delay, side", [(1.6, "low"), (0.4, "high")])
def test_dnl_takes_the_largest_either_way(delay, side):
    # one unit of line16 off by 0.6 LSB puts DNL near +0.6 and -0.6; the worse side flips with the sign
    found = tdc.linearity(with_units({(5, 3): delay * LSB}))
    dnl = found["dnl"]
    assert found["dnl_lsb"] == pytest.approx(max(dnl.max(), -dnl.min()))
    assert 0.55 < found["dnl_lsb"] < 0.65
    assert (-dnl.min() > dnl.max()) == (side == "low")


def test_dnl_catches_a_doubled_unit():
    found = tdc.linearity(with_units({(5, 15): 2 * LSB}))
    assert found["dnl_lsb"] == pytest.approx(1.0, abs=0.05)
    assert found["missing_codes"] >= 1


def test_scaled_units_change_only_the_lsb():
    converter = tdc.Converter([np.full(w, 1.02 * LSB) for w in tdc.WIDTHS], np.zeros(7), np.zeros(7), np.zeros(7))
    found = tdc.linearity(converter)
    assert found["dnl_lsb"] < 0.01 and found["inl_lsb"] < 0.01
    assert found["lsb_fit"] == pytest.approx(1.02 * LSB, rel=1e-4)


def test_missing_code():
    # the line16 is a whole LSB short, so one code disappears around 16
    converter = with_units({(5, 0): 1e-15})
    found = tdc.linearity(converter)
    assert found["missing_codes"] >= 1


def test_inl_of_a_long_line():
    converter = tdc.Converter([np.full(w, LSB * (1.02 if w == 32 else 1.0)) for w in tdc.WIDTHS],
                              np.zeros(7), np.zeros(7), np.zeros(7))
    found = tdc.linearity(converter)
    assert 0.5 < found["inl_lsb"] < 0.75


def test_code_centres():
    centres, codes = tdc.code_centres(tdc.ideal(LSB), 16)
    assert len(centres) == 16 and codes.min() < 0 < codes.max()
    assert tdc.convert(tdc.ideal(LSB), centres).tolist() == codes.tolist()
    assert np.allclose(centres, (codes + 0.5) * LSB, atol=1e-14)


def test_converter_rejects_bad_lines(tmp_path):
    with pytest.raises(ValueError, match="units"):
        tdc.Converter([np.full(w, LSB) for w in (0, 1, 2, 4, 8, 16, 31)], np.zeros(7), np.zeros(7), np.zeros(7))
    with pytest.raises(ValueError, match="positive"):
        with_units({(3, 1): -1e-12})
    path = tmp_path / "bad.json"
    path.write_text('{"units": [], "skew_a": []}')
    with pytest.raises(ValueError):
        tdc.load(path)


def test_save_and_load(tmp_path):
    converter = with_units({(6, 7): 1.1 * LSB})
    converter.offset[2] = 3e-12
    tdc.save(converter, tmp_path / "c.json")
    again = tdc.load(tmp_path / "c.json")
    assert again.units[6][7] == converter.units[6][7] and again.offset[2] == 3e-12
