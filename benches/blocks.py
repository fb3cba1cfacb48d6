"""Block runs that feed the numpy model: unit delays and noise from the lines, skews and MUTEX offsets from the fronts."""

import math
import os
import sys
from pathlib import Path

import numpy as np

import figures
from figures import FigureError
from offset import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import tdc  # noqa: E402

TIMEOUT_SECONDS = 1800

# delay runs, ARM rising at 2 ns: the earlier edge at EDGE_A or EDGE_B, the later one LONG after it
# The lines then run as late in the window as in a conversion, because X relaxes slowly after
# RST and a later edge is slightly faster. LONG covers 63 units at twice the nominal fine T_u,
# the row's own limit, so the earlier edge takes every D track, and the grant check fails a
# run where it does not. TAIL lets the later edge cross its seven P tracks after the earlier
# edge's last stage: at ss_cold a stage takes 1.3 ns, and a 7 ns tail ended the run before
# the later edge reached stage 0.
EDGE_A = 18e-9
EDGE_B = 14e-9
LONG = 13e-9
TAIL = 10e-9

# parallel bisection of the seven MUTEX offsets, in seconds of t_B - t_A
# Its runs take trtol 7 where the delay runs keep 1: against trtol 1, over three samples at
# each corner, 58 of 63 offsets read the same and 5 at ss_cold moved by one 0.62 ps step, the
# model's DNL by at most 0.003 LSB and INL by at most 0.006 LSB, and the bisection cost about
# a third less CPU (doc/ci_cost.rst).
# The bracket is off centre, so a corner without mismatch never sees an input of exactly zero.
BRACKET = (-39.7e-12, 40.3e-12)
STEPS = 7
OFFSET_EDGE = 3e-9
# At ss_cold a MUTEX driven about 2 ps off its offset granted 1.1 ns after its edges, and one
# driven within 0.6 ps of it took 2.7 ns, which a 5.5 ns run cut short. The runs end 9 ns
# after the edges, leaving inputs much closer than the last 0.6 ps step time to decide.
OFFSET_END = 12e-9

# noise integration
NOISE_FLOOR_HZ = 1e4
SENSE_DRAIN = 0.5
FINE_PATH_UNITS = 63
OUTPUT_UNITS = 14

# the fronts deck's stages carry one unit in place of each line
FRONT_WIDTHS = (0, 1, 1, 1, 1, 1, 1)


def line_outputs(width, path, out):
    """Output nets of a line's units in order, as the line subcircuits name them."""
    if width == 1:
        return [out]
    return line_outputs(width // 2, f"{path}.x1", f"{path}.m") + line_outputs(width // 2, f"{path}.x2", out)


def stage_nets(k, prefix="", hooks=True, widths=tdc.WIDTHS):
    """Inputs, steer outputs, unit outputs and stage outputs of stage k.

    The names are those of the fronts deck, or with hooks=False those of the analog top under
    prefix. widths gives each stage's line length, one unit a line in the fronts deck.
    """
    width = widths[k]
    if k == tdc.STAGES - 1:
        a_in, b_in = "start", "stop"
    elif hooks:
        a_in, b_in = f"a{k}", f"b{k}"
    else:
        a_in, b_in = f"{prefix}d{k + 1}", f"{prefix}p{k + 1}"
    stage = f"{prefix}x{k}"
    if width == 0:
        units = []
    elif width == 1:
        units = [f"{stage}.dl"]
    else:
        units = line_outputs(width, f"{stage}.xl", f"{stage}.dl")
    return {"a": a_in, "b": b_in, "ds": f"{stage}.ds", "units": units, "d": f"{prefix}d{k}", "p": f"{prefix}p{k}"}


def saved_nets(prefix="", hooks=True, widths=tdc.WIDTHS):
    nets = ["vdd"]
    for k in range(tdc.STAGES - 1, -1, -1):
        found = stage_nets(k, prefix, hooks, widths)
        nets += [found["a"], found["b"], found["ds"], *found["units"], found["d"], found["p"]]
    return list(dict.fromkeys(nets))


def _hooks(k):
    """Chain and test resistors in front of an inner stage, and its test sources."""
    upper = k + 1
    return "\n".join([
        f"RCA{k} d{upper} a{k} 1",
        f"RCB{k} p{upper} b{k} 1",
        f"RTA{k} ta{k} a{k} 1e12",
        f"RTB{k} tb{k} b{k} 1e12",
        f"VTA{k} ta{k} 0 PWL(0 0 1 0)",
        f"VTB{k} tb{k} 0 PWL(0 0 1 0)",
    ])


def _edges(name, t_edge, rise=50e-12, supply="supply"):
    return f"alter @{name}[pwl] = [ 0 0 {t_edge:.6e} 0 {t_edge + rise:.6e} $&{supply} ]"


def _chain(mode):
    """alter lines that put every inner stage on its upper neighbour (chain) or on its test sources.

    On test sources VBN is grounded, so no line runs while the MUTEXes decide.
    """
    chain, test = ("1", "1e12") if mode == "chain" else ("1e12", "1")
    lines = [f"alter rvb = {chain}", f"alter rvg = {test}"]
    for k in range(tdc.STAGES - 1):
        lines += [f"alter rca{k} = {chain}", f"alter rcb{k} = {chain}", f"alter rta{k} = {test}", f"alter rtb{k} = {test}"]
    return lines


def delay_runs(nets, prefix="", sources=("vsta", "vsto"), edge_a=EDGE_A, edge_b=EDGE_B, end=LONG + TAIL,
               grant="g", supply="supply", record=None, op=False, probe=None):
    """START first by LONG, then STOP first by an input at which every stage grants B.

    With every stage on B, t_B - t_A alternates in sign down the stages and ends at
    -(L6 - L5 + L4 - L3 + L2 - L1) - L1/2 - T_in at stage 0, so the input is set from the
    line sums of the first run. With the converter's lines that is the centre of code -22,
    and with one unit a line every stage sees about half a unit. record(run) names a file
    for the grant records, else they go to the log. With op, each transient follows an
    operating point of its own, so a failing one voids the run before tran can fall back to
    a transient one. A probe net's level at the earlier edge goes into each grant record.
    """
    start, stop = sources

    def level(edge):
        return [f"meas tran probe_at FIND v({probe}) AT={edge:.6e}"] if probe else []

    def head(run):
        return f"grants run={run}" + (" probe=$&probe_at" if probe else "")

    lines = [
        "* delay run, START first",
        _edges(start, edge_a, supply=supply),
        _edges(stop, edge_a + LONG, supply=supply),
        *(["op"] if op else []),
        f"tran 1n {edge_a + end:.6e}",
        "wrdata delay_a.txt " + " ".join(f"v({net})" for net in nets),
        *level(edge_a),
        *grant_record(head("delay_a"), grant=grant, to=record and record("delay_a")),
        *span_lines(prefix),
        "set b_span = \"$&span\"",
        "destroy all",
        "* delay run, STOP first, every stage on B",
        _edges(stop, edge_b, supply=supply),
        f"let t_start = {edge_b:.6e} + $b_span",
        "let t_top = t_start + 50p",
        f"alter @{start}[pwl] = [ 0 0 $&t_start 0 $&t_top $&{supply} ]",
        *(["op"] if op else []),
        f"tran 1n {edge_b + end:.6e}",
        "wrdata delay_b.txt " + " ".join(f"v({net})" for net in nets),
        *level(edge_b),
        *grant_record(head("delay_b"), grant=grant, to=record and record("delay_b")),
        "destroy all",
    ]
    return lines


def span_lines(prefix="", after=None):
    """Control lines that set span, the alternating sum of the line delays after time 'after'.

    STOP first by span puts every stage on B, as delay_runs explains.
    """
    delay = f" TD={after:.6e}" if after else ""
    lines = ["let half = v(vdd)[0]/2"]
    for k in range(1, tdc.STAGES):
        lines += [f"meas tran enter{k} WHEN v({prefix}x{k}.ds)=$&half RISE=1{delay}",
                  f"meas tran leave{k} WHEN v({prefix}x{k}.dl)=$&half RISE=1{delay}"]
    return lines + ["let span = (leave6-enter6) - (leave5-enter5) + (leave4-enter4) - (leave3-enter3) "
                    "+ (leave2-enter2) - (leave1-enter1)/2"]


def grant_record(head, indent="", grant="g", to=None):
    """Control lines that echo every grant's final voltage and the supply, into a file if to is given."""
    lines = [f"{indent}let last = length(v({grant}6)) - 1", f"{indent}let vdd_end = v(vdd)[last]"]
    lines += [f"{indent}let g{k}_end = v({grant}{k})[last]" for k in range(14)]
    fields = " ".join(f"g{k}=$&g{k}_end" for k in range(14))
    return lines + [f'{indent}echo "rec {head} vdd=$&vdd_end {fields}"' + (f" > {to}" if to else "")]


def _offset_runs():
    """Control lines of the parallel bisection; every run echoes its inputs and its grants."""
    low, high = BRACKET
    lines = [
        "* MUTEX offsets, every stage on its own inputs",
        "* trtol 7: over 3 samples at each corner, 5 of 63 offsets moved by one 0.62 ps step",
        "option trtol=7",
        *_chain("test"),
        f"alter @vrst[pwl] = [ 0 $&supply 0.5n $&supply 0.6n 0 ]",
        f"alter @varm[pwl] = [ 0 0 1n 0 1.1n $&supply ]",
        f"let low = vector(7)*0 + {low:.6e}",
        f"let high = vector(7)*0 + {high:.6e}",
        "let step = 0",
        f"while step < {STEPS}",
        "  let middle = (low + high)/2",
        f"  let t_stop = {OFFSET_EDGE:.6e} + middle[6]",
        f"  alter @vsta[pwl] = [ 0 0 {OFFSET_EDGE:.6e} 0 {OFFSET_EDGE + 50e-12:.6e} $&supply ]",
        "  let t_top = t_stop + 50p",
        "  alter @vsto[pwl] = [ 0 0 $&t_stop 0 $&t_top $&supply ]",
    ]
    for k in range(tdc.STAGES - 1):
        lines += [
            f"  alter @vta{k}[pwl] = [ 0 0 {OFFSET_EDGE:.6e} 0 {OFFSET_EDGE + 50e-12:.6e} $&supply ]",
            f"  let t_b = {OFFSET_EDGE:.6e} + middle[{k}]",
            "  let t_top = t_b + 50p",
            f"  alter @vtb{k}[pwl] = [ 0 0 $&t_b 0 $&t_top $&supply ]",
        ]
    lines += [
        f"  tran 50p {OFFSET_END:.6e}",
        *[f"  let mid{k} = middle[{k}]" for k in range(tdc.STAGES)],
        *grant_record("offset step=$&step " + " ".join(f"mid{k}=$&mid{k}" for k in range(tdc.STAGES)), "  "),
        "  let granted = vector(7)*0",
    ]
    for k in range(tdc.STAGES):
        lines.append(f"  let granted[{k}] = g{k}_end gt vdd_end/2")
    lines += [
        "  let high = granted*middle + (1 - granted)*high",
        "  let low = (1 - granted)*middle + granted*low",
        "  let step = step + 1",
        "  destroy all",
        "end",
        *[f"let low{k} = low[{k}]" for k in range(tdc.STAGES)],
        *[f"let high{k} = high[{k}]" for k in range(tdc.STAGES)],
        "echo \"rec bracket " + " ".join(f"low{k}=$&low{k} high{k}=$&high{k}" for k in range(tdc.STAGES)) + "\"",
    ]
    return lines


def _noise_runs():
    """Noise of VBN and of one starving device's drain current, at the operating point.

    The copy's noise run takes its own gate as the input, so the ratio of output to input
    noise is its gm. Its gate level goes into a variable, because destroy takes the vectors
    of the operating point.
    """
    return [
        "* bias and unit noise at the operating point",
        "* KLU has no noise analysis, so the noise runs use the sparse solver",
        "option sparse",
        "op",
        "let vbn_op = v(vbn)",
        "echo \"rec bias vbn=$&vbn_op\"",
        "set bias_level = \"$&vbn_op\"",
        "alter @vjg[dc] = $bias_level",
        "noise v(vbn) vni dec 5 1e3 1e11",
        "setplot previous",
        "wrdata noise_vbn.txt onoise_spectrum",
        "destroy all",
        "noise v(njo) vjg dec 5 1e3 1e11",
        "setplot previous",
        "wrdata noise_unit.txt onoise_spectrum inoise_spectrum",
        "destroy all",
        "op",
        "let copy_current = i(vjs)",
        "echo \"rec copy current=$&copy_current\"",
        "destroy all",
        "option klu",
    ]


def _supplies(sources):
    """The supply, and the bench's controls and edges through 500 ohm, for sources among rst, arm, start, stop."""
    drive = {
        "rst": ("VRST RSTS 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)", "RRST RSTS RST 500"),
        "arm": ("VARM ARMS 0 PWL(0 0 2n 0 2.1n {vdd})", "RARM ARMS ARM 500"),
        "range": ("VRNG RNGS 0 0", "RRNG RNGS RANGE 500"),
        "start": ("VSTA STAS 0 PWL(0 0 1 0)", "RSTA STAS START 500"),
        "stop": ("VSTO STOS 0 PWL(0 0 1 0)", "RSTO STOS STOP 500"),
    }
    return ["* supply and controls through 500 ohm", "VDD VDD 0 {vdd}",
            *[drive[name][0] for name in sources], *[drive[name][1] for name in sources]]


def _bias(vbn="VBN"):
    return ["XI RANGE IREF VDD 0 tdc_iref", f"XB IREF {vbn} VDD 0 tdc_bias"]


def _noise_copy():
    return [
        "* a copy of the starving device for the noise estimate, drain at half the supply",
        "VNI NNI 0 0 ac 1",
        "RNI NNI 0 1k",
        "VJG NJG 0 DC 0.8 AC 1",
        f"VJD NJD 0 {{vdd*{SENSE_DRAIN}}}",
        "VJS NJD NJS 0",
        "XNJ NJS NJG 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58",
        "HJO NJO 0 VJS 1",
    ]


def line_nets(prefix=""):
    """Steer output and unit outputs of lines 32 to 1 in the lines deck, in the order the edge takes them."""
    nets = ["vdd"]
    for k in range(tdc.STAGES - 1, 0, -1):
        found = stage_nets(k, prefix)
        nets += [found["ds"], *found["units"]]
    return nets


def _track(width):
    """The D track of one stage: its A wait, MUTEX and steer, the line and both output units.

    B's wait is left out and its inputs sit on VSS, so the MUTEX grants A as the edge comes,
    P stays low, and the P unit loads VBN without firing.
    """
    line = "tdc_unit" if width == 1 else f"tdc_line{width}"
    return [
        f".subckt lines_track{width} A D VBN RST VDD VSS",
        "XWA A AW AM VDD VSS tdc_wait",
        "XM AM VSS RST GA GAB GB GBB QA QB VDD VSS tdc_mutex",
        "XS AW VSS GA GAB GB GBB RST DS PS VDD VSS tdc_steer",
        f"XL DS DL VBN RST VDD VSS {line}",
        "XUD DL D VBN RST VDD VSS tdc_unit",
        "XUP PS P VBN RST VDD VSS tdc_unit",
        f".ends lines_track{width}",
    ]


def lines_deck(header, netlist, root=ROOT):
    """Every line on the reference and bias, run by the D track of a conversion, and the noise runs."""
    nets = line_nets()
    tracks, chain = [], []
    for k in range(tdc.STAGES - 1, 0, -1):
        width = tdc.WIDTHS[k]
        tracks += _track(width)
        chain.append(f"X{k} {'START' if k == tdc.STAGES - 1 else f'd{k + 1}'} d{k} VBN RST VDD 0 lines_track{width}")
    end = EDGE_A + LONG + TAIL
    control = [
        ".control",
        "set num_threads=1",
        "let supply = @vdd[dc]",
        *_noise_runs(),
        "save " + " ".join(f"v({net})" for net in nets),
        "* the D track as START takes it",
        _edges("vsta", EDGE_A),
        f"tran 1n {end:.6e}",
        "wrdata lines.txt " + " ".join(f"v({net})" for net in nets),
        "destroy all",
        ".endc",
    ]
    return "\n".join([
        "lines of the converter on its reference and bias for the model, fine range",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/tdc_line.sp",
        ".option reltol=1e-4 trtol=1 klu",
        "",
        *_supplies(("rst", "range", "start")),
        "",
        *tracks,
        "",
        "* the D tracks of stages 6 to 1 in a chain, each line loaded as in the converter",
        *chain,
        "",
        "* stage0's A wait loads d1, and its units load VBN as in the converter",
        "XWA0 d1 AW0 AM0 VDD 0 tdc_wait",
        "XUD0 0 D0 VBN RST VDD 0 tdc_unit",
        "XUP0 0 P0 VBN RST VDD 0 tdc_unit",
        "",
        *_bias(),
        "CWN VBN 0 20f",
        "",
        *_noise_copy(),
        "",
        *control,
        ".end",
        "",
    ])


def _front_line(k):
    a_in, b_in = ("RA", "RB") if k == tdc.STAGES - 1 else (f"a{k}", f"b{k}")
    cell = "tdc_stage0" if k == 0 else "tdc_stage1"
    return f"X{k} {a_in} {b_in} VBN RST d{k} p{k} G{k} G{k + 7} VDD 0 {cell}"


def fronts_deck(header, netlist, root=ROOT):
    """The seven stages with one unit in place of each line, for the skews and the MUTEX offsets."""
    nets = saved_nets(widths=FRONT_WIDTHS)
    stages = []
    for k in range(tdc.STAGES - 1, -1, -1):
        if k < tdc.STAGES - 1:
            stages.append(_hooks(k))
        stages.append(_front_line(k))

    control = [
        ".control",
        "set num_threads=1",
        "let supply = @vdd[dc]",
        *_chain("chain"),
        "save " + " ".join(f"v({net})" for net in nets) + " " + " ".join(f"v(g{k})" for k in range(14)),
        *delay_runs(nets),
        *_offset_runs(),
        ".endc",
    ]
    return "\n".join([
        "stage fronts of the converter for the model, fine range",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/tdc_stages.sp",
        ".option reltol=1e-4 trtol=1 klu",
        "",
        *_supplies(("rst", "arm", "range", "start", "stop")),
        "",
        "* receivers and stages in the analog top's order, each line a single unit,",
        "* with every inner stage's inputs on a chain resistor or on test sources",
        "XRA START ARM RST RA VDD 0 tdc_rx",
        "XRB STOP ARM RST RB VDD 0 tdc_rx",
        *stages,
        "XLD d0 LDW LDM VDD 0 tdc_wait",
        "XLP p0 LPW LPM VDD 0 tdc_wait",
        *_bias("VBNB"),
        "RVB VBNB VBN 1",
        "RVG VBN 0 1e12",
        "CWN VBN 0 20f",
        "",
        "* the logic's capture inputs on the grant copies",
        *[f"XQ{k} G{k} 0 0 VDD VDD Q{k} sky130_fd_sc_hd__inv_1" for k in range(13, -1, -1)],
        "",
        *control,
        ".end",
        "",
    ])


# reading the runs

def crossing(time, value, level, after):
    """First rising crossing of level after time 'after', linearly interpolated; None if there is none."""
    above = value >= level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def read_delays(path, nets, after=0.0):
    """Crossing time of every saved net in one delay run after time 'after', by name."""
    time, values = figures.read_wrdata(path)
    if len(values) != len(nets):
        raise FigureError(f"{path} holds {len(values)} signals, the deck saved {len(nets)}")
    half = 0.5 * float(values[nets.index("vdd")][0])
    return {net: crossing(time, value, half, after) for net, value in zip(nets, values)}


def line_delays(path, prefix=""):
    """Delay of every unit of lines 32 to 1 from the lines run, with an empty line for stage 0."""
    nets = line_nets(prefix)
    crossings = read_delays(path, nets)
    units = [np.zeros(0)]
    for k in range(1, tdc.STAGES):
        found = stage_nets(k, prefix)
        chain = [found["ds"], *found["units"]]
        missing = [net for net in chain if crossings[net] is None]
        if missing:
            raise FigureError(f"{path}: {', '.join(missing[:4])} never rose, so line{tdc.WIDTHS[k]} has no delays")
        line = np.diff([crossings[net] for net in chain])
        if np.any(line <= 0):
            raise FigureError(f"{path}: a unit of line{tdc.WIDTHS[k]} rose before the one that drives it")
        units.append(line)
    return units


def stage_delays(crossings, a_first, run, prefix="", hooks=True, widths=tdc.WIDTHS):
    """Units of every line, and each stage's D - P delay beyond its line, from one delay run."""
    units, skew = [], np.zeros(tdc.STAGES)
    for k in range(tdc.STAGES):
        nets = stage_nets(k, prefix, hooks, widths)
        missing = [net for net in (nets["a"], nets["b"], nets["ds"], *nets["units"], nets["d"], nets["p"])
                   if crossings.get(net) is None]
        if missing:
            raise FigureError(f"{run}: {', '.join(missing[:4])} never rose, so stage {k} has no delays")
        chain = [crossings[nets["ds"]]] + [crossings[net] for net in nets["units"]]
        line = np.diff(chain)
        first, second = (nets["a"], nets["b"]) if a_first else (nets["b"], nets["a"])
        d_delay = crossings[nets["d"]] - crossings[first]
        p_delay = crossings[nets["p"]] - crossings[second]
        units.append(line)
        skew[k] = d_delay - p_delay - line.sum()
    return units, skew


def check_grants(record, a_first):
    """Every A grant high and every B grant low in an A-first run, or the reverse."""
    half = 0.5 * record.number("vdd")
    for k in range(tdc.STAGES):
        a, b = record.number(f"g{k}") > half, record.number(f"g{k + 7}") > half
        if (a, b) != ((True, False) if a_first else (False, True)):
            raise FigureError(f"stage {k} granted A={a:d} B={b:d} in the {'START' if a_first else 'STOP'}-first "
                              f"delay run, so the earlier edge did not take every D track")



def offsets(found):
    """MUTEX offsets from the bisection records; an undecided run or an offset outside the bracket fails."""
    steps = [record for record in found if record.kind == "offset"]
    bracket = [record for record in found if record.kind == "bracket"]
    if len(steps) != STEPS or len(bracket) != 1:
        raise FigureError(f"the log holds {len(steps)} bisection runs and {len(bracket)} brackets, "
                          f"not {STEPS} and 1")
    for record in steps:
        for k in range(tdc.STAGES):
            half = 0.5 * record.number("vdd")
            a, b = record.number(f"g{k}") > half, record.number(f"g{k + 7}") > half
            if a == b:
                raise FigureError(f"stage {k} granted {'both' if a else 'neither'} at bisection step "
                                  f"{record.value('step')}, so its offset is undecided")
    low = np.array([bracket[0].number(f"low{k}") for k in range(tdc.STAGES)])
    high = np.array([bracket[0].number(f"high{k}") for k in range(tdc.STAGES)])
    for k in range(tdc.STAGES):
        if math.isclose(low[k], BRACKET[0], abs_tol=1e-15) or math.isclose(high[k], BRACKET[1], abs_tol=1e-15):
            raise FigureError(f"stage {k}'s MUTEX offset lies outside {BRACKET[0] * 1e12:.1f} to "
                              f"{BRACKET[1] * 1e12:.1f} ps, where the bisection looks")
    return 0.5 * (low + high)


# noise

def read_spectrum(path, count=1):
    """Frequency and count noise densities of a wrdata file."""
    frequency, values = figures.read_wrdata(path)
    if len(values) != count:
        raise FigureError(f"{path} should hold {count} noise spectra, not {len(values)}")
    if len(frequency) < 10 or not np.all(np.diff(frequency) > 0):
        raise FigureError(f"{path} has no rising frequency axis")
    if not all(np.all(np.isfinite(value)) and np.all(value >= 0) for value in values):
        raise FigureError(f"{path} holds a density that is negative or not a number")
    return (frequency, *values)


def window_variance(frequency, density, window):
    """Variance of the integral of a noise over a window, from its one-sided density in units/sqrt(Hz)."""
    keep = frequency >= NOISE_FLOOR_HZ
    f, s = frequency[keep], density[keep] ** 2
    gain = (window * np.sinc(f * window)) ** 2
    return float(np.sum(0.5 * (s[1:] * gain[1:] + s[:-1] * gain[:-1]) * np.diff(f)))


def jitter(unit_density, vbn_density, frequency, current, gm, unit_delay, path_units=FINE_PATH_UNITS,
           output_units=OUTPUT_UNITS):
    """rms jitter of the longest path in seconds.

    Each unit integrates its own device's current noise over its delay, and those add as the
    square root of their count. The bias line's noise moves the current of every unit at once,
    so it integrates over the whole path.
    """
    if current <= 0 or gm <= 0 or unit_delay <= 0:
        raise FigureError("the noise estimate needs a positive current, gm and unit delay")
    unit_var = window_variance(frequency, unit_density, unit_delay) / current ** 2
    bias_var = window_variance(frequency, gm * vbn_density, path_units * unit_delay) / current ** 2
    return math.sqrt((path_units + output_units) * unit_var + bias_var)


# the whole set

def delays(folder, found, prefix="", hooks=True, widths=tdc.WIDTHS):
    """Units and skews of both delay runs: units and skew_a from START first, units_b and skew_b from STOP first.

    A grant record with a 'from' time reads its run's edges after that time only.
    """
    nets = saved_nets(prefix, hooks, widths)
    runs = []
    for name, a_first in (("delay_a", True), ("delay_b", False)):
        grant = [record for record in found if record.kind == "grants" and record.value("run") == name]
        if len(grant) != 1:
            raise FigureError(f"the log holds {len(grant)} grant records of {name}")
        check_grants(grant[0], a_first)
        after = grant[0].number("from") if "from" in grant[0].fields else 0.0
        runs += stage_delays(read_delays(folder / f"{name}.txt", nets, after), a_first, name, prefix, hooks, widths)
    return runs


def noise(folder, log_text, unit_delay):
    """The jitter estimate and its operating point from the noise runs of the lines deck."""
    found = figures.parse_records(log_text)
    bias = [record for record in found if record.kind == "bias"]
    copy = [record for record in found if record.kind == "copy"]
    if len(bias) != 1 or len(copy) != 1:
        raise FigureError("the lines log lacks the operating point of the noise copy")
    current = abs(copy[0].number("current"))
    frequency, vbn_noise = read_spectrum(folder / "noise_vbn.txt")
    unit_frequency, unit_noise, gate_noise = read_spectrum(folder / "noise_unit.txt", 2)
    if not np.allclose(frequency, unit_frequency):
        raise FigureError("the two noise runs have different frequency axes")
    gm = float(unit_noise[0] / gate_noise[0])
    sigma = jitter(unit_noise, vbn_noise, frequency, current, gm, unit_delay)
    return sigma, {"vbn": bias[0].number("vbn"), "current_a": current, "gm_s": gm}


def converter(folder, lines_log, fronts_log):
    """A model converter: units and noise from the lines run, skews and offsets from the fronts run."""
    folder = Path(folder)
    units = line_delays(folder / "lines.txt")
    found = figures.parse_records(fronts_log)
    front_units, skew_a, _, skew_b = delays(folder, found, widths=FRONT_WIDTHS)
    offset = offsets(found)
    sigma, origin = noise(folder, lines_log, np.concatenate(units[1:]).mean())
    origin["front_units"] = [float(np.sum(u)) for u in front_units]
    return tdc.Converter(units, skew_a, skew_b, offset, jitter=sigma, origin=origin)


def run_blocks(folder, header, netlist):
    """Write the lines and fronts decks into folder, run them one after the other, and return the converter."""
    folder = Path(folder)
    logs = []
    for name, write in (("lines", lines_deck), ("fronts", fronts_deck)):
        deck = folder / f"{name}.sp"
        deck.write_text(write(header, netlist))
        logs.append(run_ngspice(deck, folder / f"{name}.log", TIMEOUT_SECONDS))
    return converter(folder, *logs)


def signoff_settings():
    settings = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist")}
    missing = [f"SIGNOFF_{name.upper()}" for name, value in settings.items() if not value]
    if missing:
        raise FigureError(f"{', '.join(missing)} not set")
    for name in ("header", "netlist"):
        if not Path(settings[name]).is_file():
            raise FigureError(f"{settings[name]} is missing")
    return settings
