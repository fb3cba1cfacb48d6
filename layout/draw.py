#!/usr/bin/env python3
"""Draws the converter's leaf cells on SKY130 and writes build/gds/{cell}.gds."""

import argparse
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
    def __init__(self, name, width):
        self.cell = gdstk.Cell(name)
        self.width = snap(width)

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

    def __init__(self, sheet, kind, x0, width, items, flip=False):
        self.kind = kind
        if flip:
            length = sum(item[1] for item in items if isinstance(item, tuple))
            length += 2 * END + (len(items) // 2 - 1) * INNER
            x0 = sheet.width - x0 - length
            items = items[::-1]
        if kind == "n":
            self.bottom, self.top = N_TOP - width, N_TOP
        else:
            self.bottom, self.top = P_BOTTOM, P_BOTTOM + width
        cuts = max(1, int(((width - 0.08) / CUT + 1) / 2))
        first = (self.bottom + self.top) / 2 - (cuts - 1) * CUT
        self.strap = (first - 0.165, first + (cuts - 1) * 2 * CUT + 0.165)
        self.columns, self.gates = [], []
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
                self.columns.append(x + 0.14)
                x += INNER
        self.right = x
        if flip:
            self.columns.reverse()
            self.gates.reverse()

        sheet.box("diff", x0, self.bottom, x, self.top)
        for column in self.columns:
            for k in range(cuts):
                sheet.cut("licon", column, first + k * 2 * CUT)
            sheet.vwire("li", column, self.strap[0], self.strap[1], CUT)
        for g0, g1 in self.gates:
            sheet.box("poly", g0, self.bottom - ENDCAP, g1, self.top + ENDCAP)

    def to_rail(self, sheet, index):
        """Strap a terminal to its own rail's tap strip."""
        x = self.columns[index]
        if self.kind == "n":
            sheet.vwire("li", x, 0.2, self.strap[1], CUT)
        else:
            sheet.vwire("li", x, self.strap[0], HEIGHT - 0.2, CUT)

    def through(self, sheet, index, other):
        """Join this terminal to the one in the same column of the other row."""
        x = self.columns[index]
        sheet.vwire("li", x, min(self.strap[0], other.strap[0]), max(self.strap[1], other.strap[1]), CUT)


def frame(sheet):
    width = sheet.width
    sheet.box("met1", 0, 0, width, RAIL)
    sheet.box("met1", 0, HEIGHT - RAIL, width, HEIGHT)
    sheet.box("nwell", 0, WELL, width, HEIGHT)

    # implants
    sheet.box("psdm", 0, 0, width, RAIL)
    sheet.box("nsdm", 0, RAIL, width, WELL)
    sheet.box("psdm", 0, WELL, width, HEIGHT - 0.555)
    sheet.box("nsdm", 0, HEIGHT - 0.555, width, HEIGHT)
    sheet.box("npc", 0, N_TOP + 0.1, width, P_BOTTOM - 0.1)

    # taps under the rails
    for y0, y1 in ((0.125, 0.355), (HEIGHT - 0.43, HEIGHT - 0.18)):
        middle = (y0 + y1) / 2
        sheet.box("tap", EDGE, y0, width - EDGE, y1)
        sheet.box("li", 0, middle - 0.165, width, middle + 0.165)
        x = 0.385
        while x + 0.085 <= width - 0.3:
            sheet.cut("licon", x, middle)
            sheet.cut("mcon", x, middle)
            x += SITE
    sheet.label("VSS", width / 2, RAIL / 2)
    sheet.label("VDD", width / 2, HEIGHT - RAIL / 2)


def sites(width):
    count = int(width / SITE - 1e-6) + 1
    return count * SITE


# devices


class Pair:
    """An N and a P device under one gate, its pad in the channel over column `pad`.

    Terminals named VSS or VDD are strapped to their rail, and a column with the same
    net in both rows is strapped through the channel."""

    def __init__(self, sheet, x0, gate, n_terms, p_terms, n_width, p_width,
                 length=0.15, pad=0, flip=False, row=MID_ROW):
        self.nmos = Strip(sheet, "n", x0, n_width, [n_terms[0], (gate, length), n_terms[1]], flip)
        self.pmos = Strip(sheet, "p", x0, p_width, [p_terms[0], (gate, length), p_terms[1]], flip)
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
        sheet.box("poly", g0, N_TOP, g1, P_BOTTOM)
        sheet.box("poly", min(self.pad - 0.165, g0), row - 0.135, max(self.pad + 0.165, g1), row + 0.135)
        sheet.poly_contact(self.pad, row)


class Inverter(Pair):
    def __init__(self, sheet, x0, gate, out, length, n_width, p_width, mirrored=False, flip=False):
        n_terms, p_terms = ["VSS", out], ["VDD", out]
        if mirrored:
            n_terms.reverse()
            p_terms.reverse()
        source = 1 if mirrored else 0
        super().__init__(sheet, x0, gate, n_terms, p_terms, n_width, p_width, length, source, flip)
        self.input = self.pad
        self.output = self.columns[1 - source]


def link(sheet, x0, x1, y=MID_ROW):
    """An li1 jumper along the channel."""
    sheet.hwire("li", min(x0, x1) - 0.085, max(x0, x1) + 0.085, y, CUT)


# cells


def draw_wait():
    """Ten inverters to OUT and a two-inverter side branch to MT, in one row."""
    short, long = 0.15, 0.3
    gap = 0.27
    chain = [("W1", "W2", long)] + [(f"W{k}", f"W{k + 1}", long) for k in range(2, 9)]
    width = EDGE + 0.72 + gap + 1.15 + gap + len(chain) * (0.87 + gap) + 0.72 + EDGE
    sheet = Sheet("tdc_wait", sites(width))
    frame(sheet)

    # MT branch, drawn right to left
    x = EDGE
    driver = Inverter(sheet, x, "T1", "MT", short, 0.84, 1.68, mirrored=True)
    x = driver.right + gap

    # shared source of the first stage and the branch, with one IN pad
    nmos = Strip(sheet, "n", x, 0.42, ["T1", ("IN", short), "VSS", ("IN", short), "W1"])
    pmos = Strip(sheet, "p", x, 0.84, ["T1", ("IN", short), "VDD", ("IN", short), "W1"])
    nmos.to_rail(sheet, 1)
    pmos.to_rail(sheet, 1)
    nmos.through(sheet, 0, pmos)
    nmos.through(sheet, 2, pmos)
    for g0, g1 in nmos.gates:
        sheet.box("poly", g0, N_TOP, g1, P_BOTTOM)
    sheet.box("poly", nmos.gates[0][0], MID_ROW - 0.135, nmos.gates[1][1], MID_ROW + 0.135)
    sheet.poly_contact(nmos.columns[1], MID_ROW)
    sheet.pin("IN", nmos.columns[1], MID_ROW)
    link(sheet, nmos.columns[0], driver.input)
    previous = nmos.columns[2]
    x = nmos.right + gap

    # delay chain
    for gate, out, length in chain:
        stage = Inverter(sheet, x, gate, out, length, 0.42, 0.84)
        link(sheet, previous, stage.input)
        previous, x = stage.output, stage.right + gap
    stage = Inverter(sheet, x, "W9", "OUT", short, 0.84, 1.68)
    link(sheet, previous, stage.input)

    sheet.pin("OUT", stage.output, MID_ROW)
    sheet.pin("MT", driver.output, MID_ROW)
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
    sheet = Sheet("tdc_steer", sites(natural))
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


CELLS = {
    "tdc_wait": draw_wait,
    "tdc_mutex": draw_mutex,
    "tdc_steer": draw_steer,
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
        print(f"{name}: {sheet.width:.2f} x {HEIGHT:.2f} um")


if __name__ == "__main__":
    main()
