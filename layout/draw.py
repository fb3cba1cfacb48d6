#!/usr/bin/env python3
"""Draws the converter's leaf cells on SKY130 and writes build/gds/{cell}.gds."""

import argparse
import math
import pathlib

import gdstk

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}
LABEL = (68, 5)
GRID = 0.005

# row
HEIGHT = 5.44
RAIL = 0.48
N_TOP = 1.89
P_BOTTOM = 3.06
WELL = 2.475
N_ROW = N_TOP + 0.29
P_ROW = P_BOTTOM - 0.29
MID_ROW = WELL
EDGE = 0.18
SITE = 0.46

# device rules
CUT = 0.17
END = 0.285
INNER = 0.28
ENDCAP = 0.13


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    def __init__(self, name, width, height=HEIGHT):
        self.cell = gdstk.Cell(name)
        self.width = snap(width)
        self.height = height
        self.pins = {}

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cut(self, layer, x, y, size=CUT):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, net, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[0], texttype=LABEL[1]))
        self.pins[net] = (snap(x), snap(y))

    # contacts
    def poly_contact(self, x, y, narrow=False):
        self.cut("licon", x, y)
        if narrow:
            self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        else:
            self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def via(self, x, y, met1="h", met2="h"):
        self.cut("via", x, y, 0.15)
        for layer, orient in (("met1", met1), ("met2", met2)):
            if orient == "v":
                self.box(layer, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            else:
                self.box(layer, x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def pin(self, net, x, y):
        """A met1 pad over an li1 point, labelled."""
        self.cut("mcon", x, y)
        self.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.label(net, x, y)

    # wires
    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)


class Strip:
    """One diffusion with its gates; items alternate terminal nets and (gate net, L).

    A flipped strip is drawn mirrored about the sheet's centre, and its columns and
    gates keep the order of the items."""

    def __init__(self, sheet, kind, x0, width, items, flip=False, edge=None, short=None):
        self.kind = kind
        self.sheet = sheet
        if flip:
            length = sum(item[1] for item in items if isinstance(item, tuple))
            length += 2 * END + (len(items) // 2 - 1) * INNER
            x0 = sheet.width - x0 - length
            items = items[::-1]
        if kind == "n":
            top = N_TOP if edge is None else edge
            self.bottom, self.top = top - width, top
        else:
            bottom = P_BOTTOM if edge is None else edge
            self.bottom, self.top = bottom, bottom + width
        cuts = max(1, int(((width - 0.08) / CUT + 1) / 2))
        first = (self.bottom + self.top) / 2 - (cuts - 1) * CUT
        self.strap = (first - 0.165, first + (cuts - 1) * 2 * CUT + 0.165)
        self.columns, self.gates = [], []
        self.nets = [item for item in items if not isinstance(item, tuple)]
        x = x0
        last = len(items) - 1
        for index, item in enumerate(items):
            if isinstance(item, tuple):
                self.gates.append((x, x + item[1]))
                x += item[1]
            elif index == 0:
                self.columns.append(x + 0.145)
                x += END
            elif index == last:
                self.columns.append(x + 0.14)
                x += END
            else:
                self.columns.append(x + INNER / 2)
                x += INNER
        self.right = x
        if flip:
            self.columns.reverse()
            self.gates.reverse()
            self.nets.reverse()

        sheet.box("diff", x0, self.bottom, x, self.top)
        self.ends = []
        for index, column in enumerate(self.columns):
            # a short column drops its cut on the named side
            low = 1 if short and short.get(index) == "bottom" else 0
            high = 1 if short and short.get(index) == "top" else 0
            for k in range(low, cuts - high):
                sheet.cut("licon", column, first + k * 2 * CUT)
            self.ends.append((self.strap[0] + low * 2 * CUT, self.strap[1] - high * 2 * CUT))
            sheet.vwire("li", column, *self.ends[-1], CUT)
        for g0, g1 in self.gates:
            sheet.box("poly", g0, self.bottom - ENDCAP, g1, self.top + ENDCAP)

    def to_rail(self, sheet, index):
        """Strap a terminal to its own rail's tap strip."""
        x, (low, high) = self.columns[index], self.ends[index]
        if self.kind == "n":
            sheet.vwire("li", x, 0.2, high, CUT)
        else:
            sheet.vwire("li", x, low, sheet.height - 0.2, CUT)

    def through(self, sheet, index, other):
        """Join this terminal to the one in the same column of the other row."""
        x = self.columns[index]
        sheet.vwire("li", x, min(self.strap[0], other.strap[0]), max(self.strap[1], other.strap[1]), CUT)


def frame(sheet, well=WELL, channel=(N_TOP, P_BOTTOM)):
    """Rails, taps, well and implants, and the npc band over the channel where one is given."""
    width, height = sheet.width, sheet.height
    sheet.box("met1", 0, 0, width, RAIL)
    sheet.box("met1", 0, height - RAIL, width, height)
    sheet.box("nwell", 0, well, width, height)

    # implants
    sheet.box("psdm", 0, 0, width, RAIL)
    sheet.box("nsdm", 0, RAIL, width, well)
    sheet.box("psdm", 0, well, width, height - 0.555)
    sheet.box("nsdm", 0, height - 0.555, width, height)
    if channel:
        sheet.box("npc", 0, channel[0] + 0.1, width, channel[1] - 0.1)

    # taps under the rails
    for y0, y1 in ((0.125, 0.355), (height - 0.43, height - 0.18)):
        middle = (y0 + y1) / 2
        sheet.box("tap", EDGE, y0, width - EDGE, y1)
        sheet.box("li", 0, middle - 0.165, width, middle + 0.165)
        x = 0.385
        while x + 0.085 <= width - 0.3:
            sheet.cut("licon", x, middle)
            sheet.cut("mcon", x, middle)
            x += SITE
    sheet.label("VSS", width / 2, RAIL / 2)
    sheet.label("VDD", width / 2, height - RAIL / 2)


def sites(width):
    count = int(width / SITE - 1e-6) + 1
    return count * SITE


# devices


class Pair:
    """An N and a P device under one gate, its pad in the channel over column `pad`.

    Terminals named VSS or VDD are strapped to their rail, and a column with the same
    net in both rows is strapped through the channel."""

    def __init__(self, sheet, x0, gate, n_terms, p_terms, n_width, p_width,
                 length=0.15, pad=0, flip=False, row=MID_ROW, channel=None):
        n_top, p_bottom = channel or (N_TOP, P_BOTTOM)
        # in a narrow channel a tall source column stops one cut short, clear of the gate pad
        n_short = {pad: "top"} if channel and n_width > 1.5 else None
        p_short = {pad: "bottom"} if channel and p_width > 1.5 else None
        self.nmos = Strip(sheet, "n", x0, n_width, [n_terms[0], (gate, length), n_terms[1]], flip,
                          edge=n_top, short=n_short)
        self.pmos = Strip(sheet, "p", x0, p_width, [p_terms[0], (gate, length), p_terms[1]], flip,
                          edge=p_bottom, short=p_short)
        for index in range(2):
            if n_terms[index] == "VSS":
                self.nmos.to_rail(sheet, index)
            if p_terms[index] == "VDD":
                self.pmos.to_rail(sheet, index)
            if n_terms[index] == p_terms[index]:
                self.nmos.through(sheet, index, self.pmos)
        self.columns = self.nmos.columns
        self.pad = self.columns[pad]
        self.right = max(self.nmos.right, self.pmos.right)

        g0, g1 = self.nmos.gates[0]
        sheet.box("poly", g0, n_top, g1, p_bottom)
        sheet.box("poly", min(self.pad - 0.165, g0), row - 0.135, max(self.pad + 0.165, g1), row + 0.135)
        sheet.poly_contact(self.pad, row)


class Inverter(Pair):
    def __init__(self, sheet, x0, gate, out, length, n_width, p_width, mirrored=False, flip=False,
                 row=MID_ROW, channel=None):
        n_terms, p_terms = ["VSS", out], ["VDD", out]
        if mirrored:
            n_terms.reverse()
            p_terms.reverse()
        source = 1 if mirrored else 0
        super().__init__(sheet, x0, gate, n_terms, p_terms, n_width, p_width, length, source, flip,
                         row, channel)
        self.input = self.pad
        self.output = self.columns[1 - source]


def link(sheet, x0, x1, y=MID_ROW):
    """An li1 jumper along the channel."""
    sheet.hwire("li", min(x0, x1) - 0.085, max(x0, x1) + 0.085, y, CUT)


# cells


# wait row: the chain's one-finger devices need a taller row than the other row cells
WAIT_HEIGHT = 7.00
WAIT_WELL = 2.70
WAIT_N = 2.31        # top of every NMOS
WAIT_P = 2.94        # bottom of every PMOS
WAIT_ROW = 2.60      # gate pads and jumpers
WAIT_OUT = 0.86      # OUT pad, level with the steer's input tracks


def draw_wait():
    """The MT branch at the left edge, drawn right to left, then the ten-stage chain to
    OUT at the right edge. Every device is one finger."""
    short, long = 0.15, 0.3
    gap = 0.27
    chain = [("IN", "W1", short)] + [(f"W{k}", f"W{k + 1}", long) for k in range(1, 9)]
    width = EDGE + 2 * (0.72 + gap) + sum(2 * END + length + gap for _, _, length in chain) + 0.72 + EDGE
    sheet = Sheet("tdc_wait", sites(width), WAIT_HEIGHT)
    frame(sheet, WAIT_WELL, (WAIT_N, WAIT_P))
    row = {"row": WAIT_ROW, "channel": (WAIT_N, WAIT_P)}

    # MT branch, its input pad next to the first stage's
    x = EDGE
    driver = Inverter(sheet, x, "T1", "MT", short, 0.84, 1.68, mirrored=True, **row)
    x = driver.right + gap
    tap = Inverter(sheet, x, "IN", "T1", short, 0.42, 0.84, mirrored=True, **row)
    link(sheet, tap.output, driver.input, WAIT_ROW)
    previous = tap.input
    x = tap.right + gap

    # delay chain
    for gate, out, length in chain:
        stage = Inverter(sheet, x, gate, out, length, 1.68, 3.36, **row)
        link(sheet, previous, stage.input, WAIT_ROW)
        previous, x = stage.output, stage.right + gap
    stage = Inverter(sheet, x, "W9", "OUT", short, 0.84, 1.68, **row)
    link(sheet, previous, stage.input, WAIT_ROW)

    sheet.pin("IN", tap.input, WAIT_ROW)
    sheet.pin("MT", driver.output, WAIT_ROW)
    sheet.vwire("li", stage.output, WAIT_OUT - 0.085, stage.nmos.strap[0] + 0.1, CUT)
    sheet.pin("OUT", stage.output, WAIT_OUT)
    return sheet


def gate_stub(sheet, x, y, track, net, tracks):
    """An li1 pad's mcon and a met1 riser to the net's met2 track."""
    sheet.cut("mcon", x, y)
    sheet.vwire("met1", x, y - 0.145, track, 0.23)
    sheet.via(x, track, met1="v")
    tracks.setdefault(net, []).append(x)


def draw_tracks(sheet, tracks, heights):
    for net, xs in tracks.items():
        sheet.hwire("met2", min(xs) - 0.16, max(xs) + 0.16, heights[net], 0.26)


def draw_steer():
    """Two transmission-gate pairs and their hold-down devices. The right half is the
    mirror image of the left with A and B exchanged and D and P exchanged."""
    natural = 8.80
    sheet = Sheet("tdc_steer", sites(natural), WAIT_HEIGHT)
    frame(sheet)
    shift = (sheet.width - natural) / 2
    axis = sheet.width / 2
    heights = {"GA": 3.46, "GBB": 3.86, "GAB": 4.26, "RST": 4.66}
    tracks = {}
    columns = {}

    for flip in (False, True):
        outer, inner, out, hold_mid = ("B", "A", "P", "HP") if flip else ("A", "B", "D", "HD")
        toward_axis = -1 if flip else 1

        # hold-down chain, gates contacted in the channel
        hold = Strip(sheet, "n", shift + EDGE, 0.42,
                     ["VSS", ("RST", 0.15), out, ("GAB", 0.15), hold_mid, ("GBB", 0.15), "VSS"], flip)
        hold.to_rail(sheet, 0)
        hold.to_rail(sheet, 3)
        for index, (net, row) in enumerate((("RST", N_ROW), ("GAB", P_ROW), ("GBB", N_ROW))):
            g0, g1 = hold.gates[index]
            x = (g0 + g1) / 2
            sheet.box("poly", g0, N_TOP, g1, row)
            sheet.poly_contact(x, row, narrow=True)
            gate_stub(sheet, x, row, heights[net], net, tracks)

        # transmission gates, N gates escaping at N_ROW and P gates at P_ROW
        tg_n = Strip(sheet, "n", shift + 2.495, 0.84, [outer, ("GA", 0.15), out, ("GB", 0.15), inner], flip)
        tg_p = Strip(sheet, "p", shift + 2.495, 1.68, [outer, ("GAB", 0.15), out, ("GBB", 0.15), inner], flip)
        for index in range(3):
            tg_n.through(sheet, index, tg_p)
        column_outer, column_out, column_inner = tg_n.columns
        pads = (
            (tg_n, 0, column_outer - toward_axis * 0.34, N_ROW, "GA"),
            (tg_p, 0, column_outer - toward_axis * 0.84, P_ROW, "GAB"),
            (tg_n, 1, axis, N_ROW, "GB"),
            (tg_p, 1, axis, P_ROW, "GBB"),
        )
        for strip, index, x, row, net in pads:
            g0, g1 = strip.gates[index]
            if strip.kind == "n":
                sheet.box("poly", g0, N_TOP, g1, row + 0.075)
            else:
                sheet.box("poly", g0, row - 0.075, g1, P_BOTTOM)
            sheet.box("poly", min(x, g0), row - 0.075, max(x, g1), row + 0.075)
            if flip or net != "GB":
                sheet.poly_contact(x, row)
            if net != "GB" and not (flip and net == "GBB"):
                gate_stub(sheet, x, row, heights[net], net, tracks)

        # output to its hold-down chain
        y = 1.68
        sheet.cut("mcon", hold.columns[1], y)
        sheet.cut("mcon", column_out, y)
        sheet.hwire("met1", min(hold.columns[1], column_out) - 0.145,
                    max(hold.columns[1], column_out) + 0.145, y, 0.26)
        sheet.label(out, column_out, y)
        columns[flip] = (column_outer, column_inner, tg_n.strap[0])

    sheet.pin("GB", axis, N_ROW)
    for net, y in (("GA", heights["GA"]), ("GAB", heights["GAB"]), ("GBB", heights["GBB"]), ("RST", heights["RST"])):
        sheet.label(net, min(tracks[net]), y - 0.3)

    # inputs: each takes the lower track on its outer side and the upper one on its
    # inner side, and A crosses over B on met2 at the centre
    low, high = 0.86, 1.27
    (a_outer, b_inner, bottom), (b_outer, a_inner, _) = columns[False], columns[True]
    for x, y in ((a_outer, low), (b_inner, high), (b_outer, low), (a_inner, high)):
        sheet.cut("mcon", x, y)
        sheet.vwire("li", x, y - 0.1, bottom + 0.01, CUT)
    sheet.hwire("met1", a_outer - 0.145, axis - 0.5, low, 0.26)
    sheet.via(axis - 0.5, low, met2="v")
    sheet.vwire("met2", axis - 0.5, low, high + 0.13, 0.26)
    sheet.hwire("met2", axis - 0.63, axis + 0.66, high, 0.26)
    sheet.via(axis + 0.5, high)
    sheet.hwire("met1", axis + 0.34, a_inner + 0.145, high, 0.26)
    sheet.hwire("met1", b_inner - 0.145, axis + 0.13, high, 0.26)
    sheet.vwire("met1", axis, low, high, 0.26)
    sheet.hwire("met1", axis - 0.13, b_outer + 0.145, low, 0.26)
    sheet.label("A", (a_outer + axis) / 2 - 0.25, low)
    sheet.label("B", (b_outer + axis) / 2 + 0.25, low)

    draw_tracks(sheet, tracks, heights)
    return sheet


def riser(sheet, x, y0, y1, net, tracks, width=0.29):
    """A met1 riser from an li1 point at y0 to a met2 track at y1."""
    sheet.cut("mcon", x, y0)
    sheet.vwire("met1", x, min(y0, y1) - 0.145, max(y0, y1) + 0.145, width)
    sheet.via(x, y1, met1="v")
    tracks.setdefault((net, y1), []).append(x)


def crossing(sheet, axis, low, high, rising, falling, bridge, tracks):
    """Two met2 tracks exchange heights on the axis. `rising` runs low on the left and
    high on the right, `falling` the other way round, and `bridge` passes on met1."""
    jog = falling if bridge == rising else rising
    left, right = (low, high) if bridge == rising else (high, low)
    sheet.via(axis - 0.37, left, met1="v")
    sheet.via(axis + 0.37, right, met1="v")
    sheet.vwire("met1", axis - 0.37, low - 0.16, high + 0.16, 0.26)
    sheet.hwire("met1", axis - 0.5, axis + 0.5, right, 0.26)
    tracks.setdefault((bridge, left), []).append(axis - 0.37)
    tracks.setdefault((bridge, right), []).append(axis + 0.37)

    sheet.vwire("met2", axis, low - 0.13, high + 0.13, 0.14)
    tracks.setdefault((jog, right), []).append(axis - 0.09)
    tracks.setdefault((jog, left), []).append(axis + 0.09)


def draw_mutex():
    """Reset inverter on the centre line, the A side on the left and its mirror image,
    the B side, on the right."""
    unit, gap = 0.72, 0.27
    centre = unit + 0.84
    natural = 2 * (EDGE + 8 * (unit + gap)) + centre
    sheet = Sheet("tdc_mutex", sites(natural))
    frame(sheet)
    shift = (sheet.width - natural) / 2
    axis = sheet.width / 2

    # each latch node runs on the lower of a pair of met2 tracks on its own side and
    # on the upper one on the other side
    lower = (0.85, 1.55)
    upper = (3.27, 4.10)
    tracks = {}

    for flip in (False, True):
        side = "B" if flip else "A"
        own, other = ("NB", "NA") if flip else ("NA", "NB")
        s1, s2, f = f"S{side}1", f"S{side}2", f"F{side}"
        x = [shift + EDGE + k * (unit + gap) for k in range(8)]

        # output drivers, input FA from the right
        qa = Inverter(sheet, x[0], f"Q{side}N", f"Q{side}", 0.15, 0.84, 1.68, mirrored=True, flip=flip)
        qan = Inverter(sheet, x[1], f, f"Q{side}N", 0.15, 0.42, 0.42, mirrored=True, flip=flip)
        grant = Inverter(sheet, x[2], f"G{side}B", f"G{side}", 0.15, 0.84, 1.68, mirrored=True, flip=flip)
        grant_bar = Inverter(sheet, x[3], f, f"G{side}B", 0.15, 0.84, 1.68, mirrored=True, flip=flip)

        # metastability filter, its PMOS source on the other latch node
        filt = Pair(sheet, x[4], own, [f, "VSS"], [f, other], 0.42, 0.84, pad=1, flip=flip)

        # latch NAND: series NMOS, parallel PMOS
        first = Pair(sheet, x[5], side, [own, s1], [own, "VDD"], 1.26, 0.84, pad=1, flip=flip)
        second = Pair(sheet, x[6], other, [s1, s2], [own, "VDD"], 1.26, 0.84, pad=1, flip=flip)
        third = Pair(sheet, x[7], "RB", [s2, "VSS"], [own, "VDD"], 1.26, 0.42, pad=1, flip=flip)

        # driver chains
        link(sheet, qan.output, qa.input)
        link(sheet, grant_bar.output, grant.input)
        link(sheet, filt.columns[0], grant_bar.input)
        sheet.cut("mcon", filt.columns[0], MID_ROW)
        sheet.cut("mcon", qan.input, MID_ROW)
        sheet.hwire("met1", min(filt.columns[0], qan.input) - 0.145,
                    max(filt.columns[0], qan.input) + 0.145, MID_ROW, 0.23)
        for net, inverter in ((f"Q{side}", qa), (f"G{side}", grant), (f"G{side}B", grant_bar)):
            sheet.pin(net, inverter.output, 1.47)

        # stack nodes
        link(sheet, first.columns[1], second.columns[0], 1.2)
        link(sheet, second.columns[1], third.columns[0], 1.2)

        # own node: PMOS drains, then to both of its tracks
        drains = [pair.pmos.columns[0] for pair in (first, second, third)]
        for column in drains:
            sheet.cut("mcon", column, upper[0])
        sheet.hwire("met1", min(drains) - 0.145, max(drains) + 0.145, upper[0], 0.23)
        riser(sheet, first.columns[0], upper[0], upper[0], own, tracks)
        riser(sheet, first.columns[0], lower[0], lower[0], own, tracks)

        # gates and the filter's source
        link(sheet, filt.pad, first.columns[0])
        riser(sheet, second.pad, MID_ROW, lower[1], other, tracks)
        riser(sheet, third.pad, MID_ROW, MID_ROW, "RB", tracks, width=0.23)
        sheet.vwire("li", filt.pmos.columns[1], filt.pmos.strap[1] - 0.1, upper[1] + 0.165, CUT)
        riser(sheet, filt.pmos.columns[1], upper[1], upper[1], other, tracks)
        sheet.pin(side, first.pad, MID_ROW)

    # the latch nodes change tracks on the axis, NB passing on met1 in the lower pair
    # and NA in the upper pair
    crossing(sheet, axis, *lower, "NA", "NB", "NB", tracks)
    crossing(sheet, axis, *upper, "NA", "NB", "NA", tracks)

    # reset inverter, its output strap on the axis
    reset = Inverter(sheet, axis - 0.145, "RST", "RB", 0.15, 0.42, 0.84, mirrored=True)
    sheet.pin("RST", reset.input, MID_ROW)
    riser(sheet, reset.output, MID_ROW, MID_ROW, "RB", tracks, width=0.23)
    # RB reaches down under the lower crossing as far as it reaches up into the upper one
    sheet.vwire("li", reset.output, lower[0], reset.nmos.strap[0] + 0.1, CUT)

    for (net, y), xs in tracks.items():
        sheet.hwire("met2", min(xs) - 0.16, max(xs) + 0.16, y, 0.26)
    return sheet


def poly_cut(sheet, x, y, narrow=False):
    """A poly contact with its own npc, for contacts outside any npc band."""
    sheet.poly_contact(x, y, narrow)
    sheet.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def stack(sheet, x, y, top="met2"):
    """A via stack from a met1 point up to met2, met3 or met4."""
    sheet.via(x, y, met1="v", met2="v")
    if top in ("met3", "met4"):
        sheet.cut("via2", x, y, 0.2)
        sheet.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        sheet.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    if top == "met4":
        # a met3 pad alone must still meet the met3 minimum area
        sheet.cut("via3", x, y, 0.2)
        sheet.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        sheet.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def mcon_pad(sheet, x, y):
    """An mcon with a met1 pad big enough for a via above it."""
    sheet.cut("mcon", x, y)
    sheet.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


# unit row: every device one finger, the wide ones turned so that their width runs
# along the row
UNIT_HEIGHT = 6.02
UNIT_WIDTH = 15 * SITE
# The M row between the switch and enable gates is drawn far taller than its contact
# needs. Its junction stands in for the wiring that the fingered unit had on X and M, and
# holds the fine LSB where the reference's twenty legs put it.
UNIT_M = 1.04
UNIT_X = 1.89 + UNIT_M + 0.15     # bottom of the X row, the top of the stack 0.285 above
UNIT_WELL = UNIT_X + 0.63
UNIT_P = UNIT_X + 0.89            # bottom of every PMOS
UNIT_LINE = 3.20      # IN and OUT pads, and the line between units
UNIT_VBN = 1.165      # met2 VBN track, level with the starving gate
UNIT_RST = 2.70       # met2 RST track
UNIT_RSTB = 5.25      # RSTB met1 line
UNIT_STACK = 1.155    # left edge of the timed stack
UNIT_SENSE = 3.72     # left edge of the sense inverter
UNIT_RESET = 5.99     # left edge of the reset inverter


def cuts(sheet, x0, x1, y):
    """Diffusion contacts on y, centred from x0 to x1, under one li1 strap."""
    count = max(1, int((x1 - x0) / (2 * CUT) + 1e-6) + 1)
    step = math.floor((x1 - x0) / max(count - 1, 1) / GRID + 1e-6) * GRID
    for k in range(count):
        sheet.cut("licon", snap(x0 + k * step), y)
    sheet.hwire("li", x0 - 0.165, x1 + 0.165, y, CUT)


def draw_unit(dummy=False):
    """Precharged unit, one finger for each device. The starving device runs under the
    whole cell with its gate along the row, and the timed stack S-IN-M-RSTB-X rises out of
    its drain as one diffusion, so S has no wiring and M one contact. X sits at the top
    of the stack, under its precharge device and beside the sense inverter."""
    sheet = Sheet("tdc_unit_dummy" if dummy else "tdc_unit", UNIT_WIDTH, UNIT_HEIGHT)
    frame(sheet, UNIT_WELL, channel=None)
    left, right = UNIT_STACK, UNIT_STACK + 2.0
    sense, reset, p, xrow = UNIT_SENSE, UNIT_RESET, UNIT_P, UNIT_X
    m_charge = (1.20, 1.62)
    x_charge = (2.315, 3.155)
    drain = sense + 0.855

    # NMOS: starving device with the stack on its drain, sense and reset devices
    sheet.box("diff", 0.30, 0.63, 6.30, 1.665)
    sheet.box("diff", left, 1.415, right, xrow + 0.285)
    sheet.box("diff", sense, 1.935, sense + 1.0, 2.655)
    reset_n = Strip(sheet, "n", reset, 0.42, ["VSS", ("RST", 0.15), "RSTB"], edge=2.355)

    # PMOS: M precharge pair, X precharge, sense and reset devices
    sheet.box("diff", m_charge[0], p, m_charge[1], p + 1.15)
    sheet.box("diff", x_charge[0], p, x_charge[1], p + 0.72)
    sheet.box("diff", sense, p, sense + 2.0, p + 0.72)
    reset_p = Strip(sheet, "p", reset, 0.42, ["VDD", ("RST", 0.15), "RSTB"], edge=p)

    # gates along the row, each contacted at its end
    sheet.box("poly", 0.30 - ENDCAP, 0.915, 6.775, 1.415)
    sheet.box("poly", 0.17, 1.74, right + ENDCAP, 1.89)
    sheet.box("poly", 0.715, xrow - 0.15, right + ENDCAP, xrow)
    sheet.box("poly", 0.715, p + 0.285, x_charge[1] + ENDCAP, p + 0.435)
    sheet.box("poly", 0.17, p + 0.715, m_charge[1] + ENDCAP, p + 0.865)
    g0, g1 = reset_n.gates[0]
    sheet.box("poly", g0, reset_n.bottom - ENDCAP, g1, 2.835 if dummy else reset_p.top + ENDCAP)

    # X poly: both sense gates joined beside the stack, contacted over the top of the stack
    sheet.box("poly", 3.495, 2.22, sense + 1.0 + ENDCAP, 2.37)
    # the dummy joins the sense PMOS gate to the precharge gates, all on VDD
    start = x_charge[1] + ENDCAP if dummy else 3.495
    sheet.box("poly", start, p + 0.285, sense + 2.0 + ENDCAP, p + 0.435)
    sheet.box("poly", 3.495, 2.22, 3.645, xrow + 0.645 if dummy else p + 0.435)
    sheet.box("poly", 2.735, xrow + 0.495, 3.645, xrow + 0.645)

    # poly contacts, the close pairs at the left edge under one npc each
    for x, y in ((0.335, 1.94), (0.88, xrow - 0.075), (0.88, p + 0.36), (0.335, p + 0.79)):
        sheet.poly_contact(x, y)
    sheet.box("npc", 0.15, 1.755, 1.065, xrow + 0.11)
    sheet.box("npc", 0.15, p + 0.175, 1.065, p + 0.975)
    contacts = [(2.9, xrow + 0.57), (6.135, UNIT_RST), (6.61, UNIT_VBN)]
    if dummy:
        sheet.box("poly", g0, reset_p.top, g1, p + 0.74)
        contacts.append((6.35, p + 0.74))
    for x, y in contacts:
        poly_cut(sheet, x, y)

    # diffusion contacts
    cuts(sheet, 0.445, 6.155, 0.77)
    sheet.box("li", 0.25, 0.2, 6.34, 0.855)
    cuts(sheet, 1.83, right - 0.145, xrow + 0.14)
    middle = 1.89 + UNIT_M / 2
    sheet.cut("licon", 1.41, middle)
    cuts(sheet, sense + 0.145, drain, 2.075)
    cuts(sheet, sense + 0.145, drain, 2.51)
    cuts(sheet, sense + 0.145, sense + 1.855, p + 0.145)
    cuts(sheet, sense + 0.145, sense + 1.855, p + 0.575)
    cuts(sheet, x_charge[0] + 0.145, x_charge[1] - 0.145, p + 0.145)
    cuts(sheet, x_charge[0] + 0.145, x_charge[1] - 0.145, p + 0.575)
    sheet.cut("licon", 1.41, p + 0.145)
    sheet.cut("licon", 1.41, p + 1.005)

    # sources to the rails
    top = sheet.height - 0.42
    for x in (sense + 0.145, drain):
        sheet.vwire("li", x, 0.8, 2.1, CUT)
    reset_n.to_rail(sheet, 0)
    reset_p.to_rail(sheet, 0)
    sheet.vwire("li", 1.41, p + 0.84, top, CUT)
    for x in (2.78, sense + 0.475, sense + 1.525):
        sheet.vwire("li", x, p + 0.49, top, CUT)

    if dummy:
        # NMOS terminals and gates on VSS, PMOS ones on VDD
        for x in (1.5, 2.9):
            sheet.cut("licon", x, 1.575)
        sheet.hwire("li", 1.335, 3.065, 1.575, CUT)
        lower = ((1.5, 0.8, 1.6), (1.41, 1.5, middle + 0.165), (3.0, 1.5, xrow + 0.18),
                 (0.335, 0.8, 2.1), (0.88, 0.8, xrow + 0.08), (2.9, xrow + 0.08, xrow + 0.68),
                 (sense + 0.5, 2.0, 2.6), (6.61, 0.3, 2.3), (6.135, 2.3, 2.85))
        for x, y0, y1 in lower:
            sheet.vwire("li", x, y0, y1, CUT)
        sheet.cut("licon", 1.41, p + 0.575)
        sheet.vwire("li", 1.41, p - 0.02, p + 0.9, CUT)
        for x in (x_charge[0] + 0.145, sense + 0.145):
            sheet.vwire("li", x, p + 0.06, p + 0.66, CUT)
        for x, y0 in ((0.88, p + 0.2), (0.335, p + 0.7), (reset_p.columns[1], p)):
            sheet.vwire("li", x, y0, top, CUT)
        sheet.box("li", reset_p.columns[0] - 0.085, p + 0.575, reset_p.columns[1] + 0.085, p + 0.905)
        for y in (UNIT_VBN, UNIT_RST):
            sheet.hwire("met2", 0, sheet.width, y, 0.26)
        return sheet

    # IN: the switch gate and the M precharge gate, one li1 run up the left edge
    sheet.vwire("li", 0.335, 1.775, p + 0.955, CUT)
    sheet.pin("IN", 0.335, UNIT_LINE)

    # RSTB: the enable and precharge gates, then along the top to the reset inverter
    sheet.vwire("li", 0.88, 2.08, UNIT_RSTB + 0.085, CUT)
    reset_n.through(sheet, 1, reset_p)
    output = reset_n.columns[1]
    sheet.vwire("li", output, reset_n.strap[0], UNIT_RSTB + 0.085, CUT)
    for x in (0.88, output):
        sheet.cut("mcon", x, UNIT_RSTB)
    sheet.hwire("met1", 0.88 - 0.145, output + 0.145, UNIT_RSTB, 0.23)

    # M: one contact on the stack, straight up to its precharge
    sheet.vwire("li", 1.41, middle - 0.165, p + 0.31, CUT)

    # X: up from the stack through the sense gates' contact to its precharge
    sheet.vwire("li", 2.9, xrow + 0.08, p + 0.23, CUT)

    # OUT: the two sense drains joined beside the sense gate
    sheet.vwire("li", drain, 2.45, p + 0.23, CUT)
    sheet.pin("OUT", drain, UNIT_LINE)

    # VBN and RST on met2 across the cell, so abutting units join them
    for net, (x, y) in (("VBN", (6.61, UNIT_VBN)), ("RST", (6.135, UNIT_RST))):
        mcon_pad(sheet, x, y)
        sheet.via(x, y)
        sheet.label(net, x, y)
        sheet.hwire("met2", 0, sheet.width, y, 0.26)
    return sheet


class Placed:
    """A leaf cell placed in the stage, mirrored left to right and/or flipped upside
    down, with its pins in stage coordinates."""

    def __init__(self, top, sheet, x, y, mirror=False, flip=False):
        # x, y is the lower left corner of the placed outline
        self.sheet, self.mirror, self.flip = sheet, mirror, flip
        self.x0 = x + sheet.width if mirror else x
        self.y0 = y + sheet.height if flip else y
        rotation = math.pi if mirror else 0
        reflect = mirror != flip
        top.cell.add(gdstk.Reference(sheet.cell, (self.x0, self.y0), rotation, x_reflection=reflect))

    def at(self, x, y):
        return (self.x0 - x if self.mirror else self.x0 + x,
                self.y0 - y if self.flip else self.y0 + y)

    def pin(self, net):
        return self.at(*self.sheet.pins[net])


def wire(sheet, layer, points, width):
    """A Manhattan path of rectangles through the points."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == y1:
            sheet.hwire(layer, min(x0, x1) - width / 2, max(x0, x1) + width / 2, y0, width)
        else:
            sheet.vwire(layer, x0, min(y0, y1) - width / 2, max(y0, y1) + width / 2, width)


def land(sheet, x, y, top):
    """A via2 (and via3) onto a met2 track, its met2 pad no taller than the track."""
    sheet.cut("via2", x, y, 0.2)
    sheet.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    sheet.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    if top == "met4":
        sheet.cut("via3", x, y, 0.2)
        sheet.box("met3", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
        sheet.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def corner(sheet, x, y):
    """A via3 where a met3 run turns into a met4 run."""
    sheet.cut("via3", x, y, 0.2)
    sheet.box("met3", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
    sheet.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def draw_stage8():
    """Two unit rows under a row of the two waits and the steer, with the MUTEX on top.
    Everything above the units is mirror-symmetric about x = 0, A on the left and B on
    the right. The line folds once: U1 to U4 run leftwards in the upper unit row and U5
    to U8 back in the lower one, so the last D unit (U9) sits straight under the P unit
    and D and P leave side by side."""
    unit, dummy = draw_unit(), draw_unit(dummy=True)
    wait, mutex, steer = draw_wait(), draw_mutex(), draw_steer()
    top = Sheet("tdc_stage8", 0)
    step = unit.width
    row = (0.0, UNIT_HEIGHT, 2 * UNIT_HEIGHT, 2 * UNIT_HEIGHT + WAIT_HEIGHT)

    # unit rows: slot k spans [k * step, (k + 1) * step]; U1 to U4 mirrored so the line
    # runs leftwards, the upper row flipped so the two rows share VDD
    upper = {-1: "U1", -2: "U2", -3: "U3", -4: "U4", 0: "UP"}
    lower = {-4: "U5", -3: "U6", -2: "U7", -1: "U8", 0: "U9"}
    units = {}
    for slot in range(-5, 2):
        for y, names, flip in ((row[0], lower, False), (row[1], upper, True)):
            name = names.get(slot)
            # the upper left dummy is mirrored too, because the reset inverters of two
            # cells that meet right side to right side sit too close
            mirror = name in ("U1", "U2", "U3", "U4") or (flip and slot == -5)
            placed = Placed(top, unit if name else dummy, slot * step, y, mirror=mirror, flip=flip)
            if name:
                units[name] = placed

    # waits and steer, B's wait the mirror image of A's
    wait_a = Placed(top, wait, -steer.width / 2 - wait.width, row[2])
    wait_b = Placed(top, wait, steer.width / 2, row[2], mirror=True)
    steering = Placed(top, steer, -steer.width / 2, row[2])
    latch = Placed(top, mutex, -mutex.width / 2, row[3], flip=True)

    # the VSS taps of the upper unit row and the steer row would sit 0.25 apart, so one
    # tap strip with its li runs across the boundary wherever both rows are drawn
    low, high = -steer.width / 2 - wait.width + EDGE, 2 * step - EDGE
    top.box("tap", low, row[2] - 0.355, high, row[2] + 0.355)
    top.box("li", low - EDGE, row[2] - 0.405, high + EDGE, row[2] + 0.405)

    # the line: each OUT to the next IN on met1, and U4 down to U5 on met3 over both
    # rows' met2 tracks
    chain = ["U1", "U2", "U3", "U4", "U5", "U6", "U7", "U8", "U9"]
    for before, after in zip(chain, chain[1:]):
        x0, y0 = units[before].pin("OUT")
        x1, y1 = units[after].pin("IN")
        if y0 == y1:
            wire(top, "met1", [(x0, y0), (x1, y1)], 0.23)
        else:
            stack(top, x0, y0, "met3")
            stack(top, x1, y1, "met3")
            wire(top, "met3", [(x0, y0), (x0, y1), (x1, y1)], 0.3)

    # steer outputs to the first unit of each track, on met3 over the unit row's tracks
    for net, first, side in (("D", "U1", -1), ("P", "UP", 1)):
        x = side * 2.0
        _, y0 = steering.pin(net)
        x1, y1 = units[first].pin("IN")
        stack(top, x, y0, "met3")
        stack(top, x1, y1, "met3")
        wire(top, "met3", [(x, y0), (x, y1), (x1, y1)], 0.3)

    # waits to the steer on met1, level with the steer's input tracks
    for net, placed in (("A", wait_a), ("B", wait_b)):
        x0, y0 = placed.pin("OUT")
        x1, y1 = steering.pin(net)
        wire(top, "met1", [(x0, y0), (x1, y1)], 0.26)

    # MT to the MUTEX inputs on met4, above everything else
    for net, placed in (("A", wait_a), ("B", wait_b)):
        x0, y0 = placed.pin("MT")
        x1, y1 = latch.pin(net)
        stack(top, x0, y0, "met4")
        stack(top, x1, y1, "met4")
        wire(top, "met4", [(x0, y0), (x0, row[3] + 4.42), (x1, row[3] + 4.42), (x1, y1)], 0.3)

    # grants: down on met3, across on met4, down on met3 onto the steer's risers
    risers = {"GA": (-2.1, row[2] + 2.8), "GAB": (-3.43, row[2] + 3.1), "GB": steering.pin("GB"),
              "GBB": (3.0, row[2] + 2.8)}
    levels = {"GA": row[3] + 1.62, "GAB": row[3] + 0.82, "GB": row[3] + 1.62, "GBB": row[3] + 0.82}
    for net, level in levels.items():
        x0, y0 = latch.pin(net)
        x1, y1 = risers[net]
        stack(top, x0, y0, "met3")
        stack(top, x1, y1, "met3")
        corner(top, x0, level)
        corner(top, x1, level)
        wire(top, "met3", [(x0, y0), (x0, level)], 0.3)
        wire(top, "met4", [(x0, level), (x1, level)], 0.3)
        wire(top, "met3", [(x1, level), (x1, y1)], 0.3)

    # RST: out of the MUTEX around its RB pad, then one met3 run down through the steer's
    # riser and both unit rows' tracks
    pad = mutex.pins["RST"]
    bend = (pad[0] + 1.27, 2.895)
    route = [pad, (pad[0], bend[1]), bend, (bend[0], 2.5)]
    wire(top, "met1", [latch.at(*point) for point in route[1:3]], 0.2)
    for x, y in (pad, route[3]):
        (x0, y0), (x1, y1) = latch.at(x - 0.13, y), latch.at(x + 0.13, bend[1] + 0.1)
        top.box("met1", x0, y0, x1, y1)
    x0, y0 = latch.at(bend[0], 2.5)
    stack(top, x0, y0, "met3")
    x = 3.86
    wire(top, "met3", [(x0, y0), (x0, row[3] + 2.22), (x, row[3] + 2.22), (x, row[0] + UNIT_RST)], 0.3)
    stack(top, x, row[2] + 2.8, "met3")
    for y in (row[0] + UNIT_RST, row[2] - UNIT_RST):
        land(top, x, y, "met3")

    # VBN: the two unit rows' tracks joined at the left dummies
    x = -5 * step + 2.9
    for y in (row[0] + UNIT_VBN, row[2] - UNIT_VBN):
        land(top, x, y, "met3")
    wire(top, "met3", [(x, row[0] + UNIT_VBN), (x, row[2] - UNIT_VBN)], 0.3)

    # supplies: every rail joined around the ends of the rows on met1
    left, right = -5 * step, 2 * step
    edge = steer.width / 2 + wait.width
    wire(top, "met1", [(left, RAIL / 2), (left - 0.74, RAIL / 2), (left - 0.74, row[2] + RAIL / 2),
                       (left, row[2] + RAIL / 2)], RAIL)
    top_rail = row[3] + HEIGHT - RAIL / 2
    wire(top, "met1", [(-mutex.width / 2, top_rail), (-edge - 0.74, top_rail),
                       (-edge - 0.74, row[2] + RAIL / 2), (-edge, row[2] + RAIL / 2)], RAIL)
    wire(top, "met1", [(right, row[1] - RAIL / 2), (edge + 0.74, row[1] - RAIL / 2),
                       (edge + 0.74, row[3] - RAIL / 2), (edge, row[3] - RAIL / 2)], RAIL)

    # ports
    ports = {
        "A": wait_a.pin("IN"), "B": wait_b.pin("IN"),
        "VBN": units["U9"].pin("VBN"), "RST": units["U9"].pin("RST"),
        "D": units["U9"].pin("OUT"), "P": units["UP"].pin("OUT"),
        "QA": latch.pin("QA"), "QB": latch.pin("QB"),
        "VDD": (0, row[1]), "VSS": (0, row[2]),
    }
    for net, (x, y) in ports.items():
        top.box("met1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        top.label(net, x, y)
    return top


CELLS = {
    "tdc_unit": draw_unit,
    "tdc_wait": draw_wait,
    "tdc_mutex": draw_mutex,
    "tdc_steer": draw_steer,
    "tdc_stage8": draw_stage8,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        sheet = CELLS[name]()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(sheet.cell, *sheet.cell.dependencies(True))
        library.write_gds(out / f"{name}.gds")
        (x0, y0), (x1, y1) = sheet.cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
