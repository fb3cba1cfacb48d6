"""Behavioural model of the successive-approximation TDC, built from measured block delays."""

import json
from dataclasses import dataclass, field

import numpy as np

# stage k decides l_k; stages 6 to 1 carry a line of 32 to 1 units, stage 0 none
STAGES = 7
WIDTHS = (0, 1, 2, 4, 8, 16, 32)
CODES = np.arange(-64, 64)


@dataclass
class Converter:
    """One converter at one corner and draw, every time in seconds.

    units[k] holds the delay of each unit of stage k's line, skew_a[k] and skew_b[k] are
    its D - P delay beyond that line when A or B leads, and offset[k] is the t_B - t_A at
    which its MUTEX changes its decision.
    """

    units: list
    skew_a: np.ndarray
    skew_b: np.ndarray
    offset: np.ndarray
    jitter: float = 0.0
    origin: dict = field(default_factory=dict)

    def __post_init__(self):
        self.units = [np.asarray(u, dtype=float) for u in self.units]
        for name in ("skew_a", "skew_b", "offset"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        if len(self.units) != STAGES or any(len(u) != w for u, w in zip(self.units, WIDTHS)):
            raise ValueError(f"the lines need {WIDTHS} units, not {[len(u) for u in self.units]}")
        for name in ("skew_a", "skew_b", "offset"):
            if getattr(self, name).shape != (STAGES,):
                raise ValueError(f"{name} needs one value per stage")
        if not all(np.isfinite(u).all() and (u > 0).all() for u in self.units[1:]):
            raise ValueError("every unit delay must be a positive number")

    @property
    def lines(self):
        return np.array([u.sum() for u in self.units])

    @property
    def lsb(self):
        """Mean unit delay of the 63 units of lines 32 to 1."""
        return np.concatenate(self.units[1:]).mean()


def ideal(lsb):
    """A converter with equal units and no skew or offset."""
    return Converter([np.full(w, lsb) for w in WIDTHS], np.zeros(STAGES), np.zeros(STAGES), np.zeros(STAGES))


def _walk(converter, t_in):
    """t_B - t_A at the inputs of stages 6 to 0, and the A and B grants, column k for stage k."""
    delta = np.atleast_1d(np.asarray(t_in, dtype=float)).copy()
    residual = np.zeros((len(delta), STAGES))
    lead_a = np.zeros((len(delta), STAGES), dtype=bool)
    lead_b = np.zeros((len(delta), STAGES), dtype=bool)
    present = ~np.isnan(delta)

    for k in range(STAGES - 1, -1, -1):
        residual[:, k] = delta
        a_first = present & (delta > converter.offset[k])
        b_first = present & ~a_first
        lead_a[:, k] = a_first
        lead_b[:, k] = b_first

        # the earlier edge takes line k on track D
        line = converter.lines[k]
        with np.errstate(invalid="ignore"):
            delta = np.where(a_first, delta - line - converter.skew_a[k], -delta - line - converter.skew_b[k])
    return residual, lead_a, lead_b


def grants(converter, t_in):
    """A and B grants of stages 6 to 0 for inputs t_in = t_STOP - t_START.

    A missing STOP is t_in = +inf, a missing START -inf, and no edge at all nan.
    Returns two boolean arrays of shape (len(t_in), 7), column k for stage k.
    """
    _, lead_a, lead_b = _walk(converter, t_in)
    return lead_a, lead_b


def residuals(converter, t_in):
    """t_B - t_A at the inputs of every stage, shape (len(t_in), 7), column k for stage k and column 6 t_in."""
    return _walk(converter, t_in)[0]


def decode(lead):
    """Code bits (s, b5..b0) from the A grants, as the logic forms them."""
    lead = np.atleast_2d(lead)
    bits = np.zeros_like(lead, dtype=bool)
    bits[:, 6] = lead[:, 6]
    bits[:, 5] = lead[:, 5]
    for k in range(4, -1, -1):
        bits[:, k] = ~(bits[:, k + 1] ^ lead[:, k])
    return bits


def code_word(bits):
    """The 7-bit CODE value, s in bit 6."""
    return (np.atleast_2d(bits).astype(int) << np.arange(STAGES)).sum(axis=1)


def code_number(word):
    """m for s = 1, -m - 1 for s = 0, which is floor(T_in / LSB) for an ideal converter."""
    word = np.asarray(word)
    magnitude = word & 63
    return np.where(word & 64, magnitude, -magnitude - 1)


def convert(converter, t_in):
    """Code numbers for inputs t_in (seconds); every input must hold both edges."""
    lead_a, _ = grants(converter, t_in)
    return code_number(code_word(decode(lead_a)))


def thresholds(converter, step=1e-3):
    """Input at which each code from -63 to 63 is first reached, in a sweep of step LSB.

    A code that never appears gives nan, and a code that appears twice keeps its first edge.
    """
    lsb = converter.lsb
    t_in = np.arange(-70.0, 70.0, step) * lsb
    codes = convert(converter, t_in)
    edges = np.full(127, np.nan)
    for index, code in enumerate(range(-63, 64)):
        hits = np.flatnonzero(codes == code)
        if hits.size:
            edges[index] = t_in[hits[0]]
    return edges


def linearity(converter, step=1e-3):
    """dnl_lsb (codes -63 to 62, the +/-0 codes among them), missing_codes and inl_lsb.

    Code widths come from a sweep of the input in steps of step LSB, and the LSB is the
    end-point one, (first threshold of +63 minus that of -63) / 126.
    """
    lsb = converter.lsb
    t_in = np.arange(-70.0, 70.0, step) * lsb
    codes = convert(converter, t_in)
    inner = np.arange(-63, 63)
    widths = np.array([(codes == code).sum() for code in inner]) * step * lsb

    edges = thresholds(converter, step)
    if np.isnan(edges[0]) or np.isnan(edges[-1]):
        raise ValueError("the end codes -63 and +63 are never reached, so there is no end-point LSB")
    lsb_fit = (edges[-1] - edges[0]) / 126
    dnl = widths / lsb_fit - 1
    line = edges[0] + np.arange(127) * lsb_fit
    inl = (edges - line) / lsb_fit
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "missing_codes": int((widths == 0).sum()),
        "inl_lsb": float(np.nanmax(np.abs(inl))),
        "dnl": dnl,
        "inl": inl,
        "lsb_fit": lsb_fit,
    }


def code_centres(converter, count=16):
    """count inputs at the centres of codes spread over the range, both signs, in the model's own codes."""
    edges = thresholds(converter)
    wanted = np.unique(np.round(np.linspace(-60, 59, count)).astype(int))
    centres = []
    for code in wanted:
        low, high = edges[code + 63], edges[code + 64]
        if np.isnan(low) or np.isnan(high) or high <= low:
            raise ValueError(f"code {code} has no width in the model, so it has no centre")
        centres.append(0.5 * (low + high))
    return np.array(centres), wanted


def save(converter, path):
    """Write a converter's parameters as JSON, times in seconds."""
    record = {
        "units": [u.tolist() for u in converter.units],
        "skew_a": converter.skew_a.tolist(),
        "skew_b": converter.skew_b.tolist(),
        "offset": converter.offset.tolist(),
        "jitter": converter.jitter,
        "origin": converter.origin,
    }
    with open(path, "w") as stream:
        json.dump(record, stream, indent=1)


def load(path):
    """Read a converter written by save(); a missing key or a wrong length fails."""
    with open(path) as stream:
        record = json.load(stream)
    try:
        return Converter(record["units"], record["skew_a"], record["skew_b"], record["offset"],
                         record.get("jitter", 0.0), record.get("origin", {}))
    except KeyError as missing:
        raise ValueError(f"{path}: no {missing} in the converter record") from None
