#!/usr/bin/env python3
"""Writes the whole-converter decks (convert, sweep, supply); --check only compares."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# frame timing of the logic after RST_N rises, in ns
CLOCK = 10.0
FIRST_EDGE = 5.0
FRAME_CYCLES = {"fine": 5, "coarse": 10}
# START sits at a fixed slot after ARM rises, so that STOP can lead by full scale and a
# missing STOP still converts inside the window at the slow corner
START_SLOT = {"fine": 16.0, "coarse": 28.5}
EDGE = 0.1
SAMPLE_AFTER_CAPTURE = 8.0

# (expect, t_in in ns or None, shape); shape: level, pulse (1 ns on both pins),
# start_only (no STOP), stop_early (STOP high before ARM rises), none (no edge),
# late (START 0.5 ns after its slot)
CONVERT = {
    "fine": [
        ("ordinary", -2.95, "level"),
        ("ordinary", 2.95, "late"),
        ("ordinary", -0.45, "level"),
        ("ordinary", 0.35, "level"),
        ("ordinary", 1.25, "pulse"),
        ("pos_sat", None, "start_only"),
        ("neg_sat", -12.8, "level"),
        ("pos_sat", None, "stop_early"),
        ("none", None, "none"),
    ],
    # STOP of the -30 ns input comes 1.5 ns before ARM rises, so the frame reads as a missing STOP
    "coarse": [
        ("ordinary", -11.8, "level"),
        ("ordinary", 11.6, "level"),
        ("ordinary", -4.6, "level"),
        ("ordinary", 3.4, "level"),
        ("pos_sat", None, "start_only"),
        ("neg_sat", -25.4, "level"),
        ("pos_sat", -30.0, "level"),
    ],
}
SWEEP = {
    "fine": [("ordinary", -2.05 + 0.5 * step, "level") for step in range(9)],
}
# Every supply frame converts the same input, so four fine and two coarse frames after the first
# give the average of seven and three: at tt 368.92 against 368.88 uA fine and 258.69 against
# 258.21 uA coarse, for a third less CPU (doc/ci_cost.rst)
SUPPLY = {
    "fine": [("ordinary", 1.25, "level")] * 5,
    "coarse": [("ordinary", 5.0, "level")] * 3,
}


def frame_times(rng, index):
    """ARM rise, window end and the capture edge of frame index, in ns."""
    length = FRAME_CYCLES[rng] * CLOCK
    arm = FIRST_EDGE + index * length
    capture = arm + length - CLOCK
    return arm, capture


def edges(rng, index, t_in, shape):
    """Rising and falling times of START and STOP (None for no edge), in ns."""
    arm, capture = frame_times(rng, index)
    release = capture - 2.0
    start = arm + START_SLOT[rng] + (0.5 if shape == "late" else 0.0)
    if shape == "none":
        return None, None
    if shape == "start_only":
        return (start, release), None
    if shape == "stop_early":
        return (start, release), (arm - 4.0, release)
    stop = start + t_in
    width = 1.0 if shape == "pulse" else None
    return ((start, start + width if width else release),
            (stop, stop + width if width else release) if stop < release else None)


def pwl(name, node, pulses):
    times = [time for pulse in pulses for time in pulse]
    if any(later <= earlier + EDGE for earlier, later in zip([-EDGE] + times, times)):
        raise ValueError(f"the edges of {name} overlap or run backwards: {times}")
    points = ["0 0"]
    for rise, fall in pulses:
        points += [f"{rise:.3f}n 0", f"{rise + EDGE:.3f}n {{vddd}}", f"{fall:.3f}n {{vddd}}", f"{fall + EDGE:.3f}n 0"]
    lines = [f"{name} {node} 0 PWL("]
    lines += [f"+ {p}" for p in points]
    lines.append("+ )")
    return "\n".join(lines)


OPEN_OHM = "1.0000005e9"


PINS = ["code6", "code5", "code4", "code3", "code2", "code1", "code0", "valid", "err"]


def frame_records(rng, frames, sample_after=SAMPLE_AFTER_CAPTURE, t_text=None):
    """Control lines that read every frame's outputs after its capture edge and echo a record.

    t_text(index) gives the record's input; by default the frame's own input in ns.
    """
    out = []
    for index, (expect, t_in, shape) in enumerate(frames):
        arm, capture = frame_times(rng, index)
        at = capture + sample_after
        for pin in PINS:
            out.append(f"meas tran s_{pin} FIND v({pin}) AT={at:.1f}n")
        if t_text:
            text = t_text(index)
        else:
            text = "0" if t_in is None else f"{t_in:.3f}e-9"
        fields = " ".join(f"{pin}=$&s_{pin}" for pin in PINS)
        out.append(f"echo \"rec frame range={rng} index={index} t_in={text} expect={expect} {fields} vdd=$&supply\"")
    return out


def frame_edges(cases):
    """START and STOP pulses of every range, in ns."""
    runs = []
    for rng, frames in cases.items():
        starts, stops = [], []
        for index, (expect, t_in, shape) in enumerate(frames):
            start, stop = edges(rng, index, t_in, shape)
            if start:
                starts.append(start)
            if stop:
                stops.append(stop)
        runs.append((rng, frames, starts, stops))
    return runs


def netlist(title, runs):
    """The whole converter with its sources, up to the control section."""
    out = [title, f"* written by scripts/make_frame_decks.py; edit that script, not this file",
           ".include $ROOT/cells/tdc_line.sp",
           ".include $ROOT/cells/tdc_stages.sp",
           ".include $ROOT/cells/tdc_analog.sp",
           ".include $ROOT/cells/tdc.sp",
           ".include $ROOT/build/ctrl/tdc_ctrl.spice",
           "* KLU and the default reltol halve the run time; trtol=1 keeps the codes of tran 100p",
           "* bypass: convert at tt read the same 16 codes for 24 % less CPU, at ss_cold one coarse code",
           "* of 16 moved by one; supply at tt moved by 0.1 uA (doc/ci_cost.rst)",
           ".option trtol=1 bypass=1 klu",
           "",
           "* supplies, clock and reset",
           "VDD VDD 0 {vdd}",
           "VDDD VDDD 0 {vddd}",
           "VCLK CLKS 0 PULSE(0 {vddd} 4.95n 100p 100p 4.9n 10n)",
           "VRSTN RSTNS 0 PWL(0 0 2n 0 2.1n {vddd})",
           "RCLK CLKS CLK 500",
           "RRSTN RSTNS RST_N 500",
           "VRNG RNGS 0 {range*vddd}",
           "RRNG RNGS RANGE 500",
           ".param range=0",
           ""]

    # one pair of START and STOP sources a range, picked by the range parameter
    for rng, frames, starts, stops in runs:
        out.append(pwl(f"VSTA_{rng}", f"STA_{rng}", starts))
        out.append(pwl(f"VSTO_{rng}", f"STO_{rng}", stops))
    out += ["* the unused range's sources see an open switch of 1 Gohm, so the pins see 500 ohm",
            "RSTAF STA_fine START {500 + range*1e9}",
            "RSTAC STA_coarse START {500 + (1-range)*1e9}",
            "RSTOF STO_fine STOP {500 + range*1e9}",
            "RSTOC STO_coarse STOP {500 + (1-range)*1e9}",
            ""]
    out += ["XTDC VDD VDDD 0 CLK RST_N START STOP RANGE CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID ERR ARM tdc",
            "* pin loads",
            *[f"CL{pin} {pin} 0 10f" for pin in ("CODE6", "CODE5", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "VALID", "ERR", "ARM")],
            ""]
    return out


def deck(title, cases, supply):
    runs = frame_edges(cases)
    out = netlist(title, runs)
    saves = "v(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(err)"
    if supply:
        saves += " i(vdd) i(vddd)"
    out += [f".save {saves}", "", ".control", "let logic_supply = @vddd[dc]"]
    for rng, frames, starts, stops in runs:
        last_arm, last_capture = frame_times(rng, len(frames) - 1)
        stop_time = last_capture + (1.0 if supply else SAMPLE_AFTER_CAPTURE + 1.0)
        coarse = rng == "coarse"
        out += [f"* {rng} range, set by alter, because alterparam needs a reset that parses the netlist again",
                f"alter @vrng[dc] = {'$&logic_supply' if coarse else '0'}",
                f"alter rstaf = {OPEN_OHM if coarse else 500}",
                f"alter rstac = {500 if coarse else OPEN_OHM}",
                f"alter rstof = {OPEN_OHM if coarse else 500}",
                f"alter rstoc = {500 if coarse else OPEN_OHM}",
                "* an operating point that fails voids the run here, before tran can fall back to a transient one",
                "op",
                f"tran 1n {stop_time:.1f}n",
                "let supply = v(vdd)[0]"]
        if supply:
            first_arm, first_capture = frame_times(rng, 1)
            out += [f"wrdata supply_{rng}.txt i(vdd) i(vddd)",
                    f"echo \"rec supply range={rng} t0={first_capture - FRAME_CYCLES[rng] * CLOCK:.1f}e-9 "
                    f"t1={last_capture:.1f}e-9 frames={len(frames) - 1}\""]
        else:
            out += frame_records(rng, frames)
        out.append("destroy all")
    out += [".endc", ".end", ""]
    return "\n".join(out)


DECKS = {
    "benches/convert.sp": ("whole converter with its logic, both ranges", CONVERT, False),
    "benches/sweep.sp": ("input sweep of the whole converter, fine range", SWEEP, False),
    "benches/supply.sp": ("supply current of the whole converter, both ranges", SUPPLY, True),
}


def main(argv):
    stale = []
    for path, (title, cases, supply) in DECKS.items():
        text = deck(title, cases, supply)
        if "--check" in argv:
            if not (ROOT / path).is_file() or (ROOT / path).read_text() != text:
                stale.append(path)
        else:
            (ROOT / path).write_text(text)
    if stale:
        print(f"out of date with scripts/make_frame_decks.py: {', '.join(stale)} (run make decks)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
