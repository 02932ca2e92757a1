#!/usr/bin/env python3
"""Fine preamplifier array layout"""

import argparse
import os

import klayout.db as kdb

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

# contact and via cuts, with the enclosures that every pad below keeps
LICON = 0.17
MCON = 0.17
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2
SD = 0.29           # source or drain strip between gates: 0.06 + licon + 0.06
HEAD = 0.2          # gate bar clearance from the diffusion


def snap(value):
    return round(value / GRID) * GRID


class Frame:
    """Draws into a cell, mirrored about x = axis when asked, so both sides share one code path."""

    def __init__(self, layout, cell, mirror_axis=None, dx=0.0, dy=0.0):
        self.layout = layout
        self.cell = cell
        self.axis = mirror_axis
        self.dx = dx
        self.dy = dy

    def x(self, value):
        return (2 * self.axis - value if self.axis is not None else value) + self.dx

    def box(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((self.x(x0), self.x(x1)))
        ya, yb = sorted((y0 + self.dy, y1 + self.dy))
        if xb - xa < GRID / 2 or yb - ya < GRID / 2:
            raise ValueError(f"empty box on {layer}")
        index = self.layout.layer(*LAYERS[layer])
        dbu = self.layout.dbu
        self.cell.shapes(index).insert(kdb.Box(int(round(snap(xa) / dbu)), int(round(snap(ya) / dbu)),
                                               int(round(snap(xb) / dbu)), int(round(snap(yb) / dbu))))

    def label(self, metal, x, y, text):
        index = self.layout.layer(*LAYERS[f"{metal}_label"])
        position = kdb.Trans(int(round(snap(self.x(x)) / self.layout.dbu)),
                             int(round(snap(y + self.dy) / self.layout.dbu)))
        self.cell.shapes(index).insert(kdb.Text(text, position))

    # wires, centred on a line
    def hwire(self, metal, y, x0, x1, width):
        self.box(metal, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, metal, x, y0, y1, width):
        self.box(metal, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    # vias, each with pads on both metals
    def via1(self, x, y):
        self.box("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.box("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via12(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    def via123(self, x, y):
        self.via1(x, y)
        self.via2(x, y)
        self.via3(x, y)

    # licon, li and mcon column over a strip, met1 on top
    def contact_column(self, x, y0, y1, cut_layer="licon"):
        places, start, used = spread(y0, y1, LICON, 0.34)
        for yc in places:
            self.box(cut_layer, x - LICON / 2, yc, x + LICON / 2, yc + LICON)
        li0, li1 = start - 0.08, start + used + 0.08
        if li1 - li0 < 0.35:
            middle = (li0 + li1) / 2
            li0, li1 = middle - 0.175, middle + 0.175
        self.box("li", x - 0.085, li0, x + 0.085, li1)
        self.mcon_column(x, li0, li1)
        return li0, li1

    def mcon_column(self, x, y0, y1):
        places, start, used = spread(y0, y1, MCON, 0.36)
        for yc in places:
            self.box("mcon", x - MCON / 2, yc, x + MCON / 2, yc + MCON)
        m0, m1 = start - 0.06, start + used + 0.06
        if m1 - m0 < 0.4:
            middle = (m0 + m1) / 2
            m0, m1 = middle - 0.2, middle + 0.2
        self.box("met1", x - 0.115, m0, x + 0.115, m1)

    def contact_row(self, x0, x1, y):
        """Licons along a horizontal poly or tap bar centred on y, with li, mcons and met1."""
        places, start, used = spread(x0, x1, LICON, 0.34)
        for xc in places:
            self.box("licon", xc, y - LICON / 2, xc + LICON, y + LICON / 2)
        self.box("li", start - 0.08, y - 0.085, start + used + 0.08, y + 0.085)
        places, mstart, mused = spread(start - 0.08, start + used + 0.08, MCON, 0.36)
        for xc in places:
            self.box("mcon", xc, y - MCON / 2, xc + MCON, y + MCON / 2)
        self.box("met1", mstart - 0.06, y - 0.145, mstart + mused + 0.06, y + 0.145)


def spread(low, high, size, pitch):
    """As many cuts of one size as fit between low and high at a pitch, centred."""
    span = high - low
    count = max(1, int((span - size) / pitch + 1e-6) + 1)
    used = count * size + (count - 1) * (pitch - size)
    start = low + (span - used) / 2
    return [start + k * pitch for k in range(count)], start, used


def widen(low, high, least=0.33):
    """A poly pad at least wide enough for its contact, centred on the gate."""
    if high - low < least:
        middle = (low + high) / 2
        return middle - least / 2, middle + least / 2
    return low, high


def mosfet(frame, x, y, w, l, fingers, kind, heads="bottom", extend=0.0):
    """One diffusion strip with vertical gates from x, y (lower left of the diffusion).

    kind is nfet, pfet, nfet_lvt or pfet_lvt. heads gives the side of each gate's
    contact ("bottom", "top", or a string of b and t per finger); gates on one side
    share one bar. Returns the x of each source or drain strip and the y of each bar.
    """
    if isinstance(heads, str) and heads in ("bottom", "top"):
        heads = heads[0] * fingers
    width = fingers * l + (fingers + 1) * SD
    frame.box("diff", x, y, x + width, y + w)
    pitch = l + SD
    strips = []
    for j in range(fingers + 1):
        xc = x + j * pitch + SD / 2
        frame.contact_column(xc, y + 0.06, y + w - 0.06)
        strips.append(xc)
    bars = {}
    for side in "bt":
        chosen = [i for i in range(fingers) if heads[i] == side]
        if not chosen:
            continue
        if side == "b":
            bar0, bar1 = y - HEAD - 0.33, y - HEAD
        else:
            bar0, bar1 = y + w + HEAD, y + w + HEAD + 0.33
        centre = (bar0 + bar1) / 2
        shared = len(chosen) == fingers
        for i in range(fingers):
            g0 = x + SD + i * pitch
            if side == "b":
                low = bar0 if i in chosen else y - 0.13
                high = y + w + (0.13 if heads[i] != "t" else HEAD + 0.33)
            else:
                low = y - (0.13 if heads[i] != "b" else HEAD + 0.33)
                high = bar1 if i in chosen else y + w + 0.13
            frame.box("poly", g0, low, g0 + l, high)
        if shared:
            xa, xb = x + SD, x + SD + fingers * l + (fingers - 1) * SD
            pad0, pad1 = xa, xb
            pad0, pad1 = widen(pad0, pad1)
            pad0 -= extend
            frame.box("poly", pad0, bar0, pad1, bar1)
            frame.box("npc", pad0 - 0.1, bar0 - 0.02, pad1 + 0.1, bar1 + 0.02)
            frame.contact_row(pad0 + 0.08, pad1 - 0.08, centre)
        else:
            for i in chosen:
                g0 = x + SD + i * pitch
                pad0, pad1 = widen(g0, g0 + l)
                frame.box("poly", pad0, bar0, pad1, bar1)
                frame.contact_row(pad0 + 0.08, pad1 - 0.08, centre)
            first = x + SD + chosen[0] * pitch
            frame.box("npc", first - 0.1, bar0 - 0.02, x + SD + chosen[-1] * pitch + l + 0.1, bar1 + 0.02)
            last = x + SD + chosen[-1] * pitch + l
            frame.box("met1", first - 0.05, centre - 0.145, last + 0.05, centre + 0.145)
        bars[side] = centre
    implant = "psdm" if kind.startswith("pfet") else "nsdm"
    frame.box(implant, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if kind.endswith("lvt"):
        frame.box("lvtn", x + SD - 0.18, y - 0.18, x + width - SD + 0.18, y + w + 0.18)
    if kind.startswith("pfet"):
        frame.box("nwell", x - 0.2, y - 0.2, x + width + 0.2, y + w + 0.2)
    return strips, bars, width


def tap(frame, x0, y0, x1, y1, kind):
    """A substrate (ptap) or n-well (ntap) tie bar, horizontal, contacted along its length."""
    frame.box("tap", x0, y0, x1, y1)
    frame.box("psdm" if kind == "ptap" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "ntap":
        frame.box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    frame.contact_row(x0 + 0.12, x1 - 0.12, (y0 + y1) / 2)


def resistor(frame, xc, y0, length, width=0.35):
    """res_high_po of a standard width, vertical from y0; returns the centres of its two met1 heads."""
    head = 2.08
    top = y0 + 2 * head + length
    half = width / 2
    frame.box("poly", xc - half, y0, xc + half, top)
    frame.box("polyres", xc - half, y0 + head, xc + half, top - head)
    implant = max(half + 0.2, 0.635)
    frame.box("rpm", xc - implant, y0 - 0.2, xc + implant, top + 0.2)
    frame.box("psdm", xc - half - 0.11, y0 - 0.11, xc + half + 0.11, top + 0.11)
    frame.box("npc", xc - half - 0.095, y0 - 0.095, xc + half + 0.095, top + 0.095)
    slots = int((width - 0.35) / 0.71 + 1e-6) + 1
    span = slots * 0.19 + (slots - 1) * 0.52
    columns = [xc - span / 2 + 0.095 + k * 0.71 for k in range(slots)]
    ends = []
    for base, sign in ((y0, 1), (top, -1)):
        inner = base + sign * 0.08
        outer = base + sign * head
        for xs in columns:
            frame.box("licon", xs - 0.095, min(inner, outer), xs + 0.095, max(inner, outer))
        frame.box("li", xc - half, min(base, outer + sign * 0.08), xc + half, max(base, outer + sign * 0.08))
        lo, hi = min(base, outer), max(base, outer)
        count = int((hi - lo - 0.1 - MCON) / 0.36) + 1
        for xs in columns:
            for k in range(count):
                yc = lo + 0.05 + k * 0.36
                frame.box("mcon", xs - 0.085, yc, xs + 0.085, yc + MCON)
        frame.box("met1", columns[0] - 0.125, lo - 0.01, columns[-1] + 0.125,
                  lo + 0.05 + (count - 1) * 0.36 + MCON + 0.06)
        ends.append((xc, (lo + hi) / 2))
    return ends


def mim(frame, x, y, side, plate_vias=3):
    """cap_mim_m3_1 of side x side from x, y; met3 bottom plate, met4 top plate over via3s."""
    frame.box("capm", x, y, x + side, y + side)
    frame.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    frame.box("met4", x + 0.1, y + 0.1, x + side - 0.1, y + side - 0.1)
    count = int((side - 0.4 - VIA3) / 0.4) + 1
    used = count * VIA3 + (count - 1) * 0.2
    start = x + (side - used) / 2
    middle = y + side / 2
    for row in range(plate_vias):
        yc = middle + (row - (plate_vias - 1) / 2) * 0.4
        for k in range(count):
            xc = start + k * 0.4
            frame.box("via3", xc, yc - VIA3 / 2, xc + VIA3, yc + VIA3 / 2)


TILE = 24.0
AXIS = TILE / 2

# Three 16.685 um segments, with their two extra pairs of heads, equal one 52 um load
# resistor (52.7 kohm at tt), and fit beside the preamplifier.
LOAD_SEGMENT = 16.685
LOAD_SOURCE_WIDTH = 5.0

# horizontal buses on met3, by tile y
# Supply buses separate the held nodes, vcmr and the switching lines: with vcmr beside vhp
# (32 fF over the row) every step of the held input moved the line reference. A vss shield
# keeps lin off boost_n: beside it (33 fF over the row) each lin edge pulled the idle gate
# line 0.13 V below ground at ff_hot, 2.11 V across the devices on it.
BUS_LOW = {"vhp": 0.6, "vhn": 1.4, "vss": 2.2, "vcmr": 3.0, "vdd": 3.8, "boost_p": 4.55, "boost_n": 5.3,
           "shield": 6.05, "lin": 6.8, "lin_b": 7.55}
BUS_MID = {"az_b": 19.7, "vss": 20.5, "vbias": 21.3, "ngate": 22.1}
BUS_HIGH = {"crst_hold_b": 50.6, "vss": 51.4, "pgate": 52.2, "vdd": 53.0, "vlatch": 53.8}
BUS_WIDTH = 0.4


def buses(frame, x0, x1):
    for group in (BUS_LOW, BUS_MID, BUS_HIGH):
        for y in group.values():
            frame.hwire("met3", y, x0 + BUS_WIDTH / 2, x1 - BUS_WIDTH / 2, BUS_WIDTH)


def half(frame, side):
    """One side of a preamplifier: P is drawn as is, N is its mirror image about the axis."""
    held, boost = ("vhp", "boost_p") if side == "p" else ("vhn", "boost_n")

    # line switches: the P side's transmission gate and held-node switch, the N side's vcmr switch
    y = 7.6
    if side == "p":
        pmos, pbars, _ = mosfet(frame, 1.0, y, 2.0, 0.35, 2, "pfet_lvt", "bottom")
        frame.box("nwell", 0.3, 6.0, 3.2, 10.7)
        tap(frame, 0.6, 10.1, 2.9, 10.44, "ntap")
        frame.via1(0.75, 10.27)
        frame.vwire("met2", 0.55, BUS_LOW["vdd"], 10.27, 0.2)
        frame.hwire("met2", 10.27, 0.55, 0.75, 0.2)
        frame.via2(0.55, BUS_LOW["vdd"])
        drop(frame, 1.8, pbars["b"], BUS_LOW["lin_b"])
    nline, nlbars, _ = mosfet(frame, 4.4, y, 2.0, 0.15, 1, "nfet_lvt", "bottom")
    nheld, nhbars, _ = mosfet(frame, 6.6, y, 1.0, 0.15, 1, "nfet_lvt", "bottom")
    tap(frame, 3.8, 6.3, 8.2, 6.64, "ptap")
    drop(frame, 5.8, 6.47, BUS_LOW["vss"])

    # line gate to lin, held gate to its boost line
    drop(frame, nline[0] + 0.22, nlbars["b"], BUS_LOW["lin"])
    frame.box("met2", nline[0] + 0.035, BUS_LOW["lin"], nline[0] + 0.405, nlbars["b"])
    drop(frame, nheld[0] + 0.22, nhbars["b"], BUS_LOW[boost])

    # plate node across the three switches, up to the input cap's bottom plate
    plate = [nline[1], nheld[0]] + ([pmos[1]] if side == "p" else [])
    for x in plate[:1] + plate[2:]:
        frame.via1(x, 9.2)
    frame.via1(nheld[0], 8.3)
    frame.vwire("met2", nheld[0], 8.3, 9.2, 0.2)
    frame.hwire("met2", 9.2, min(plate + [4.0]), max(plate + [4.0]), 0.2)
    frame.via2(4.0, 9.2)
    frame.vwire("met3", 4.0, 9.2, 11.0, 0.4)

    # held node down to its bus
    frame.via1(nheld[1], 7.8)
    frame.hwire("met2", 7.8, nheld[1], 7.7, 0.2)
    frame.vwire("met2", 7.7, 7.8, BUS_LOW[held], 0.2)
    frame.via2(7.7, BUS_LOW[held])

    # line node: the port on P, vcmr on N
    line = [nline[0]] + ([pmos[0], pmos[2]] if side == "p" else [])
    for x in line:
        frame.via1(x, 8.0)
    frame.hwire("met2", 8.0, min(line + [3.4]), max(line + [3.4]), 0.2)
    if side == "p":
        frame.vwire("met2", 3.4, 0.0, 8.0, 0.2)
    else:
        frame.vwire("met2", 3.4, BUS_LOW["vcmr"], 8.0, 0.2)
        frame.via2(3.4, BUS_LOW["vcmr"])

    # input cap, bottom plate on the switches
    mim(frame, 1.5, 11.0, 7.07)

    # reset switches in their own n-well on vbias
    y = 23.6
    bias, bbars, _ = mosfet(frame, 1.6, y, 1.0, 0.35, 1, "pfet_lvt", "bottom")
    cross, xbars, _ = mosfet(frame, 3.6, y, 3.0, 0.35, 1, "pfet_lvt", "bottom")
    frame.box("nwell", 1.0, 22.7, 5.2, 27.6)
    tap(frame, 1.3, 26.9, 4.9, 27.24, "ntap")
    for x in (bias[0] + 0.32, cross[0] + 0.32):
        drop(frame, x, bbars["b"], BUS_MID["az_b"])

    # vbias to the bias switch and the well
    frame.via1(bias[0], 24.3)
    drop(frame, 1.6, 27.07, BUS_MID["vbias"])

    # gate-side plate: both switches, the straight resistor and the cap's top plate
    frame.via1(bias[1], 24.0)
    frame.via1(cross[0], 24.0)
    frame.hwire("met2", 24.0, bias[1], 6.6, 0.2)
    frame.vwire("met4", 3.1, 17.0, 24.0, 0.4)
    frame.via3(3.1, 24.0)
    frame.via2(3.1, 24.0)
    straight = resistor(frame, 6.6, 22.8, 3.7)
    frame.via1(6.6, 24.0)

    # load resistor, three segments in series from vdd down to the output node
    segments = [resistor(frame, 1.2 + k, 28.5, LOAD_SEGMENT) for k in range(3)]
    top_head = segments[0][1][1]
    bottom_head = segments[0][0][1]
    frame.box("met1", 1.2, bottom_head - 0.3, 2.2, bottom_head + 0.3)
    frame.box("met1", 2.2, top_head - 0.3, 3.2, top_head + 0.3)
    drop(frame, 1.2, top_head, BUS_HIGH["vdd"])
    frame.via1(3.2, bottom_head)
    frame.hwire("met2", bottom_head, 3.2, 4.3, 0.2)
    frame.vwire("met2", 4.3, bottom_head, 55.15, 0.2)

    # load source, 5/1 against the 4/1 units of the pgate diode, and the coupling reset
    y = 43.5
    source, sbars, _ = mosfet(frame, 5.0, y, LOAD_SOURCE_WIDTH, 1.0, 1, "pfet", "bottom")
    reset, rbars, _ = mosfet(frame, 9.1, y, 2.0, 0.35, 1, "pfet_lvt", "top")
    frame.via1(source[0], 43.8)
    frame.hwire("met2", 43.8, 4.3, source[0], 0.2)
    drop(frame, source[1], y + LOAD_SOURCE_WIDTH - 0.3, BUS_HIGH["vdd"])
    gate = (source[0] + source[1]) / 2
    drop(frame, gate, sbars["b"], BUS_HIGH["pgate"])
    drop(frame, reset[0] + 0.32, rbars["t"], BUS_HIGH["crst_hold_b"])
    frame.via1(reset[1], 43.8)
    frame.hwire("met2", 43.8, reset[1], 10.5, 0.2)
    frame.vwire("met2", 10.5, 43.8, BUS_HIGH["vlatch"], 0.2)
    frame.via2(10.5, BUS_HIGH["vlatch"])

    # coupling cap, bottom plate on the output node, top plate on the latch input
    frame.via1(reset[0], 44.2)
    frame.hwire("met2", 44.2, 7.95, reset[0], 0.2)
    frame.vwire("met2", 7.95, 44.2, 49.5, 0.2)
    frame.via2(7.95, 49.5)
    frame.via3(7.95, 49.5)
    frame.vwire("met4", 7.95, 49.5, 56.0, 0.4)
    frame.via2(4.3, 55.15)
    mim(frame, 1.25, 55.5, 10.0)
    return {"cross": cross[1], "straight": straight}


def centre(frame):
    """Tail, common-centroid pair and cascodes on the axis, with the routes that cross it."""
    tap(frame, 9.0, 22.8, 15.0, 23.14, "ptap")

    # tail, four fingers on ngate, sources on vss
    tail, tbars, _ = mosfet(frame, 9.275, 24.1, 4.0, 1.0, 4, "nfet", "bottom")
    drop(frame, 12.0, tbars["b"], BUS_MID["ngate"])
    for x in (tail[0], tail[2], tail[4]):
        frame.via1(x, 24.5)
    frame.hwire("met2", 24.5, tail[0], tail[4], 0.2)
    for x in (tail[0], tail[4]):
        frame.via1(x, 22.97)
        frame.vwire("met2", x, BUS_MID["vss"], 24.5, 0.2)
        frame.via2(x, BUS_MID["vss"])

    # pair as A A B B B B A A: sources at both ends and every drain strip shared by two
    # fingers, so that kp and kn carry equal junctions; A gates (gp) contacted below,
    # B gates (gn) above
    # With A B B A the A drains were the end strips, kp carried about 3 fF more than kn,
    # and the auto-zero transient that the coupling caps store left 0.1 LSB of offset.
    pair, pbars, _ = mosfet(frame, 9.095, 29.6, 3.0, 0.4, 8, "nfet_lvt", "bbttttbb")
    for x in (tail[1], tail[3]):
        frame.via1(x, 27.7)
    frame.hwire("met2", 27.7, tail[1], tail[3], 0.2)
    strap(frame, pair[0::2], 29.9)
    frame.vwire("met2", 12.0, 27.7, 29.9, 0.2)

    # gp to the P straight resistor and the N cross switch
    frame.via1(9.6, pbars["b"])
    frame.hwire("met2", pbars["b"], 6.6, 9.6, 0.2)
    frame.via1(6.6, pbars["b"])
    frame.via1(TILE - 4.385, 25.4)
    frame.hwire("met2", 25.4, 6.6, TILE - 4.385, 0.2)
    frame.vwire("met2", 6.6, 25.4, pbars["b"], 0.2)

    # a met3 run on gp that mirrors gn's run from the upper bar, so both gate nodes carry
    # the same wiring capacitance
    frame.via2(6.6, pbars["b"])
    frame.vwire("met3", 6.6, pbars["b"], pbars["t"], 0.4)
    frame.hwire("met3", pbars["t"], 6.6, 11.2, 0.4)

    # gn to the N straight resistor and the P cross switch, on met3
    frame.via1(12.0, pbars["t"])
    frame.via2(12.0, pbars["t"])
    frame.hwire("met3", pbars["t"], 12.0, TILE - 6.6, 0.4)
    frame.vwire("met3", TILE - 6.6, 24.6, pbars["t"], 0.4)
    frame.via2(TILE - 6.6, pbars["b"])
    frame.via1(TILE - 6.6, pbars["b"])
    frame.via1(4.385, 24.6)
    frame.via2(4.385, 24.6)
    frame.hwire("met3", 24.6, 4.385, TILE - 6.6, 0.4)

    # cascodes as four islands above their pair drains, A B B A, gates on vdd
    y = 35.0
    ka1, cbars, _ = mosfet(frame, 9.345, y, 4.0, 0.15, 1, "nfet", "top")
    kb1, _, _ = mosfet(frame, 10.725, y, 4.0, 0.15, 1, "nfet", "top")
    kb2, _, _ = mosfet(frame, 12.545, y, 4.0, 0.15, 1, "nfet", "top")
    ka2, _, _ = mosfet(frame, 13.925, y, 4.0, 0.15, 1, "nfet", "top")
    frame.box("nsdm", 9.22, y - 0.125, 14.78, y + 4.125)
    frame.box("met1", 9.545, cbars["t"] - 0.145, 14.455, cbars["t"] + 0.145)
    tap(frame, 9.6, 42.05, 14.4, 42.39, "ptap")
    for x in (11.0, TILE - 11.0):
        drop(frame, x, 42.22, BUS_HIGH["vss"])
    drop(frame, 12.0, cbars["t"], BUS_HIGH["vdd"])

    # pair drains straight up, kp and kn halves joined on met3 runs of equal length
    for x in (pair[1], pair[3], pair[5], pair[7]):
        frame.via1(x, 32.3)
        frame.vwire("met2", x, 32.3, y + 0.3, 0.2)
        frame.via1(x, y + 0.3)
    for x in (pair[1], pair[7]):
        frame.via2(x, 33.8)
    frame.hwire("met3", 33.8, pair[1], pair[7], 0.4)
    for x in (pair[3], pair[5]):
        frame.via2(x, 34.6)
    frame.hwire("met3", 34.6, pair[1], pair[7], 0.4)

    # cascode outputs: xp on met2 to the left, xn on met3 to the right
    for x in (ka1[0], ka2[1]):
        frame.via1(x, 38.6)
    frame.hwire("met2", 38.6, 4.3, ka2[1], 0.2)
    for x in (kb1[0], kb2[1]):
        frame.via1(x, 37.4)
    frame.hwire("met2", 37.4, kb1[0], kb2[1], 0.2)
    frame.via2(12.0, 37.4)
    frame.vwire("met3", 12.0, 37.4, 42.4, 0.4)
    frame.hwire("met3", 42.4, 12.0, TILE - 4.3, 0.4)
    frame.via2(TILE - 4.3, 42.4)

    # vdd well of the load sources and coupling resets
    frame.box("nwell", 4.6, 42.7, TILE - 4.6, 50.6)
    tap(frame, 5.0, 49.9, TILE - 5.0, 50.24, "ntap")
    frame.via1(6.435, 50.07)
    frame.via1(TILE - 6.435, 50.07)


def preamplifier(layout, cell, x0, index):
    for side in ("p", "n"):
        frame = Frame(layout, cell, mirror_axis=AXIS if side == "n" else None, dx=x0)
        half(frame, side)
        frame.label("met4", 6.25, 64.5, f"{'op' if side == 'p' else 'on'}{index}")
    middle = Frame(layout, cell, dx=x0)
    centre(middle)
    middle.label("met2", 3.4, 0.1, f"r{index}")


def drop(frame, x, y, bus):
    """Via1 at a terminal, met2 straight to a met3 bus and via2 onto it."""
    frame.via1(x, y)
    frame.vwire("met2", x, y, bus, 0.2)
    frame.via2(x, bus)


def strap(frame, strips, y, metal="met2"):
    """Via1 on each strip at y and one met2 run across them."""
    for x in strips:
        frame.via1(x, y)
    frame.hwire(metal, y, min(strips), max(strips), 0.2)


def stack(frame, x, y, top="met4"):
    """Vias from met1 up to met3 or met4 at one point."""
    frame.via1(x, y)
    frame.via2(x, y)
    if top == "met4":
        frame.via3(x, y)


BIAS_LEFT = -77.0
BIAS_SEGMENT = 12.815
PGATE_LANE = -40.47
LATCH_LANE = -37.245


def bias(frame):
    """Local references, vbias, vlatch, phase complements and the boosted gate lines, left of the row."""
    # vbias and vlatch decoupling, bottom plates on vss
    mim(frame, -101.0, 8.0, 22.4)
    mim(frame, -101.0, 33.2, 22.4)
    frame.hwire("met4", BUS_MID["vbias"], -90.0, BIAS_LEFT + 0.4, 0.4)
    frame.via3(BIAS_LEFT + 0.4, BUS_MID["vbias"])
    frame.hwire("met4", BUS_HIGH["vlatch"], -90.0, BIAS_LEFT + 0.4, 0.4)
    frame.via3(BIAS_LEFT + 0.4, BUS_HIGH["vlatch"])

    # vbias source (16 units) and latch reference source (1 unit) on one strip of 4/1 units,
    # the same unit as the pgate diode
    y = 9.5
    source, sbars, _ = mosfet(frame, -74.5, y, 4.0, 1.0, 17, "pfet", "top")
    frame.box("nwell", -75.3, 8.9, -49.8, 15.4)
    tap(frame, -75.0, 14.5, -52.3, 14.84, "ntap")
    strap(frame, source[1:16:2], 10.0)
    strap(frame, source[0::2], 13.0)
    vbias = source[1]
    frame.via2(vbias, 10.0)
    frame.via3(vbias, 10.0)
    frame.vwire("met4", vbias, 10.0, BUS_MID["vbias"], 0.4)
    frame.via3(vbias, BUS_MID["vbias"])
    frame.via1(source[16], 14.67)
    frame.vwire("met2", source[16], 13.0, 14.67, 0.2)
    drop(frame, -74.8, 14.67, BUS_LOW["vdd"])
    gate_b = (source[14] + source[15]) / 2
    stack(frame, gate_b, sbars["t"])
    frame.vwire("met4", gate_b, sbars["t"], BUS_HIGH["pgate"], 0.4)
    frame.via3(gate_b, BUS_HIGH["pgate"])
    frame.via1(source[17], 10.6)
    frame.via2(source[17], 10.6)
    frame.vwire("met3", source[17], 10.6, 16.8, 0.4)
    frame.hwire("met3", 16.8, source[17], LATCH_LANE, 0.4)
    frame.via3(LATCH_LANE, 16.8)

    # pgate diode and tail bias source, four units each
    mirror, mbars, _ = mosfet(frame, -49.0, y, 4.0, 1.0, 8, "pfet", "top")
    frame.box("nwell", -49.8, 8.9, -37.6, 15.4)
    tap(frame, -49.5, 14.5, -37.9, 14.84, "ntap")
    strap(frame, mirror[0::2], 12.0)
    frame.via1(mirror[8], 14.67)
    frame.vwire("met2", mirror[8], 12.0, 14.67, 0.2)
    drop(frame, -49.3, 14.67, BUS_LOW["vdd"])
    for x in (mirror[1], mirror[3]):
        frame.via1(x, 13.0)
        frame.via1(x, mbars["t"])
        frame.vwire("met2", x, 13.0, mbars["t"], 0.2)
    strap(frame, mirror[5:8:2], 10.0)
    ngate = mirror[5]
    frame.via2(ngate, 10.0)
    frame.via3(ngate, 10.0)
    frame.vwire("met4", ngate, 10.0, BUS_MID["ngate"], 0.4)
    frame.via3(ngate, BUS_MID["ngate"])
    stack(frame, PGATE_LANE, mbars["t"])
    frame.vwire("met4", PGATE_LANE, mbars["t"], BUS_HIGH["pgate"], 0.4)
    frame.via3(PGATE_LANE, BUS_HIGH["pgate"])
    points = phases(frame)
    shared = {"trkh": [points["trkh"][0]], "late": []}
    for gx, held, line, jogs in ((-64.0, "vhp", "boost_p", (54.1, 54.9)), (-40.5, "vhn", "boost_n", (55.7, 56.5))):
        for net, xs in boost(frame, gx, held, line, jogs).items():
            shared[net] += xs

    # trkh_b through the two delay segments, joined at their tops, onto the discharge gates
    (late, joint), (early, _) = (resistor(frame, x, 57.0, DELAY_SEGMENT) for x in (DELAY_X, DELAY_X - 1.0))
    frame.box("met1", DELAY_X - 1.0, joint[1] - 0.3, DELAY_X, joint[1] + 0.3)
    drop(frame, late[0], late[1], BOOST_SHARED["late"])
    shared["late"].append(late[0])
    drop(frame, early[0], early[1], 60.8)
    frame.hwire("met3", 60.8, early[0], TRKH_LANE, 0.4)
    frame.via3(TRKH_LANE, 60.8)
    for net, xs in shared.items():
        frame.hwire("met3", BOOST_SHARED[net], min(xs), max(xs), 0.4)
    references(frame, LATCH_LANE)


def references(frame, latch_source):
    """vbias branch, pgate and ngate mirrors, and the vlatch follower in its own p-well."""
    # vbias branch: eight diode units over a two-segment foot resistor
    tap(frame, -74.8, 23.1, -51.2, 23.44, "ptap")
    drop(frame, -74.6, 23.27, BUS_MID["vss"])
    vgs, vbars, _ = mosfet(frame, -74.5, 25.0, 6.0, 0.4, 16, "nfet_lvt", "bottom")
    strap(frame, vgs[0::2], 25.5)
    frame.hwire("met2", 25.5, vgs[16], -60.0, 0.2)
    strap(frame, vgs[1::2], 30.5)
    diode = -63.66
    frame.hwire("met2", 30.5, vgs[15], diode, 0.2)
    frame.via1(diode, vbars["b"])
    frame.via2(diode, vbars["b"])
    frame.vwire("met3", diode, vbars["b"], 30.5, 0.4)
    frame.via2(diode, 30.5)
    frame.via3(diode, 28.0)
    frame.vwire("met4", diode, BUS_MID["vbias"], 28.0, 0.4)
    frame.via3(diode, BUS_MID["vbias"])
    foot = [resistor(frame, x, 25.0, BIAS_SEGMENT, 2.85) for x in (-60.0, -56.8)]
    frame.box("met1", -60.0, foot[0][1][1] - 0.3, -56.8, foot[0][1][1] + 0.3)
    top = 25.0 + 4.16 + BIAS_SEGMENT
    frame.box("psdm", -61.535, 24.89, -55.265, top + 0.11)
    frame.box("npc", -61.52, 24.905, -55.28, top + 0.095)
    frame.via1(-60.0, 25.5)
    frame.via1(-56.8, 25.5)
    frame.vwire("met2", -56.8, 23.27, 25.5, 0.2)
    frame.via1(-56.8, 23.27)

    # latch reference cap, top plate on latch_ref through a tab, bottom plate up to vss
    mim(frame, -74.0, 38.5, 10.0)
    frame.box("met3", -75.1, 43.0, -74.0, 44.0)
    frame.via3(-74.7, 43.5)
    frame.vwire("met4", -74.7, 43.5, BUS_HIGH["vss"], 0.4)
    frame.via3(-74.7, BUS_HIGH["vss"])
    frame.hwire("met4", 44.0, -65.0, -62.2, 0.4)
    frame.via3(-62.2, 44.0)
    frame.hwire("met3", 44.0, -62.2, latch_source, 0.4)
    frame.via3(latch_source, 44.0)

    # pgate sink and ngate diode
    tap(frame, -48.8, 23.1, -36.3, 23.44, "ptap")
    sink, kbars, _ = mosfet(frame, -48.5, 24.6, 2.0, 1.0, 4, "nfet", "bottom")
    tail, tbars, _ = mosfet(frame, -42.0, 24.6, 4.0, 1.0, 4, "nfet", "bottom")
    strap(frame, sink[0::2] + tail[0::2], 24.85)
    frame.vwire("met2", sink[0], BUS_MID["vss"], 24.85, 0.2)
    frame.via1(sink[0], 23.27)
    frame.via2(sink[0], BUS_MID["vss"])
    nbias = -46.42
    stack(frame, nbias, kbars["b"])
    frame.vwire("met4", nbias, 0.3, kbars["b"], 0.4)
    frame.label("met4", nbias, 0.5, "nbias")
    strap(frame, sink[1::2], 26.2)
    frame.hwire("met2", 26.2, sink[3], PGATE_LANE, 0.2)
    frame.via2(PGATE_LANE, 26.2)
    frame.via3(PGATE_LANE, 26.2)
    strap(frame, tail[1::2], 27.8)
    diode = -38.63
    frame.via1(diode, tbars["b"])
    frame.via2(diode, tbars["b"])
    frame.vwire("met3", diode, tbars["b"], 27.8, 0.4)
    frame.via2(diode, 27.8)
    frame.vwire("met2", diode, BUS_MID["ngate"], tbars["b"], 0.2)
    frame.via2(diode, BUS_MID["ngate"])

    # follower in deep n-well, its p-well on vlatch
    frame.box("dnwell", -49.0, 30.5, -30.5, 45.5)
    for box in ((-49.4, 30.1, -30.1, 31.53), (-49.4, 44.47, -30.1, 45.9),
                (-49.4, 30.1, -47.97, 45.9), (-31.53, 30.1, -30.1, 45.9)):
        frame.box("nwell", *box)
    tap(frame, -49.0, 30.5, -30.5, 30.84, "ntap")
    drop(frame, -49.2, 30.67, BUS_HIGH["vdd"])
    lower, lbars, _ = mosfet(frame, -46.5, 33.0, 4.0, 0.5, 16, "nfet_lvt", "top")
    upper, ubars, _ = mosfet(frame, -46.5, 38.6, 4.0, 0.5, 16, "nfet_lvt", "bottom")
    tap(frame, -47.5, 31.9, -32.0, 32.24, "ptap")
    tap(frame, -47.5, 43.2, -32.0, 43.54, "ptap")
    strap(frame, lower[0::2], 33.3)
    strap(frame, upper[0::2], 42.3)
    frame.hwire("met2", 33.3, -49.2, lower[0], 0.2)
    frame.hwire("met2", 42.3, -49.2, upper[0], 0.2)
    strap(frame, lower[1::2], 36.7)
    strap(frame, upper[1::2], 38.9)
    follower = -32.6
    for y in (36.7, 38.9):
        frame.hwire("met2", y, lower[15], follower, 0.2)
    frame.via1(follower, 32.07)
    frame.via1(follower, 43.37)
    frame.vwire("met2", follower, 32.07, BUS_HIGH["vlatch"], 0.2)
    frame.via2(follower, BUS_HIGH["vlatch"])
    for x in (-45.96, latch_source):
        frame.via1(x, lbars["t"])
        frame.via1(x, ubars["b"])
        frame.vwire("met2", x, lbars["t"], ubars["b"], 0.37)
    frame.via2(latch_source, 37.8)
    frame.via3(latch_source, 37.8)
    frame.vwire("met4", latch_source, 16.8, 47.5, 0.4)

    # reference stack and vlatch load diode
    tap(frame, -48.5, 49.6, -38.0, 49.94, "ptap")
    drop(frame, -38.2, 49.77, BUS_HIGH["vss"])
    load, dbars, _ = mosfet(frame, -48.0, 46.6, 1.0, 1.0, 2, "nfet_lvt", "bottom")
    middle, mbars, _ = mosfet(frame, -43.0, 46.6, 2.0, 0.4, 1, "nfet_lvt", "bottom")
    ref, rbars, _ = mosfet(frame, -40.0, 46.6, 2.0, 0.5, 1, "nfet_lvt", "bottom")
    for x, top in ((load[0], 47.44), (load[2], 47.44), (middle[0], 48.44)):
        frame.via1(x, top)
        frame.vwire("met2", x, top, 49.77, 0.2)
        frame.via1(x, 49.77)
    frame.via1(load[1], 47.3)
    frame.via1(-47.21, dbars["b"])
    frame.vwire("met2", load[1], dbars["b"], BUS_HIGH["vlatch"], 0.2)
    frame.hwire("met2", dbars["b"], -47.21, load[1], 0.2)
    frame.via2(load[1], BUS_HIGH["vlatch"])
    frame.via1(middle[1], 47.0)
    frame.via1(ref[0], 47.0)
    frame.hwire("met2", 47.0, -42.51, ref[0], 0.32)
    frame.via1(-42.51, mbars["b"])
    frame.vwire("met2", -42.51, mbars["b"], 47.0, 0.2)
    frame.via1(ref[1], 47.5)
    frame.via2(ref[1], 47.5)
    frame.via1(-39.46, rbars["b"])
    frame.via2(-39.46, rbars["b"])
    frame.vwire("met3", -39.46, rbars["b"], 47.5, 0.4)
    frame.hwire("met3", 47.5, -39.46, latch_source, 0.4)
    frame.via3(latch_source, 47.5)


TRKH_LANE = -19.3
LANES = {"vhp": -29.5, "boost_p": -28.6, "vhn": -25.5, "boost_n": -24.5}
BOOST_SHARED = {"trkh": 54.7, "late": 55.5}
DELAY_X = -68.0
DELAY_SEGMENT = 12.0


def boost(frame, gx, held, line, jogs):
    """Bootstrap of one held-node gate line: switches in a row, their cap above.

    Returns the x of every drop onto the shared trkh and late tracks below the row.
    """
    tap(frame, gx + 0.4, 56.0, gx + 8.2, 56.34, "ptap")
    drop(frame, gx + 4.3, 56.17, BUS_HIGH["vss"])
    tap(frame, gx + 18.0, 56.0, gx + 21.5, 56.34, "ptap")
    drop(frame, gx + 21.2, 56.17, BUS_HIGH["vss"])
    y = 57.0
    devices = {}
    for name, dx, w, fingers, kind in (("discharge", 1.0, 2.0, 2, "nfet"), ("follow", 3.0, 2.0, 1, "nfet"),
                                       ("off", 5.0, 2.0, 1, "nfet"), ("guard", 7.0, 2.0, 1, "nfet"),
                                       ("charge", 10.0, 1.0, 1, "pfet"), ("connect", 12.0, 2.0, 1, "pfet"),
                                       ("turn_up", 15.8, 1.0, 1, "pfet"), ("turn_clock", 18.5, 1.0, 1, "nfet"),
                                       ("turn_hold", 20.0, 1.0, 1, "nfet")):
        strips, bars, _ = mosfet(frame, gx + dx, y, w, 0.15, fingers, kind, "top", extend=0.7)
        devices[name] = (strips, bars["t"], gx + dx - 0.3)
    frame.box("nwell", gx + 9.2, 56.4, gx + 13.9, 60.7)
    tap(frame, gx + 9.6, 60.0, gx + 13.6, 60.34, "ntap")

    # the turn PMOS sits in an n-well of its own on vdd
    frame.box("nwell", gx + 15.2, 56.4, gx + 17.4, 60.7)
    tap(frame, gx + 15.5, 60.0, gx + 17.1, 60.34, "ntap")
    drop(frame, gx + 16.9, 60.17, BUS_HIGH["vdd"])

    tracks = {"trkh_b": 60.8, "boost": 61.6, "top": 62.4, "bot": 63.2, "turn": 64.0}
    ends = {name: [] for name in tracks}
    shared = {"trkh": [], "late": []}

    def rise(x, y0, net):
        if net == "turn":
            frame.via1(x, y0)
            frame.vwire("met2", x, y0, tracks[net], 0.2)
        else:
            drop(frame, x, y0, tracks[net])
        ends[net].append(x)

    def lower(x, y0, net):
        drop(frame, x, y0, BOOST_SHARED[net])
        shared[net].append(x)

    # gates
    for name, net in (("off", "trkh_b"), ("connect", "turn"), ("follow", "boost"), ("charge", "boost"),
                      ("turn_hold", "boost")):
        strips, bar, gate = devices[name]
        rise(gate, bar, net)
    for name, net in (("discharge", "late"), ("turn_up", "trkh"), ("turn_clock", "trkh")):
        strips, bar, gate = devices[name]
        lower(gate, bar, net)
    strips, bar, gate = devices["guard"]
    drop(frame, gate, bar, BUS_HIGH["vdd"])

    # drains and sources, the upper via of each device at its top so the two never meet
    low = y + 0.16
    rise(devices["discharge"][0][1], y + 1.84, "bot")
    rise(devices["follow"][0][1], y + 1.84, "bot")
    rise(devices["guard"][0][1], y + 1.84, "boost")
    rise(devices["charge"][0][1], y + 0.84, "top")
    rise(devices["connect"][0][0], low, "top")
    rise(devices["connect"][0][1], y + 1.84, "boost")
    rise(devices["turn_up"][0][1], y + 0.84, "turn")
    rise(devices["turn_clock"][0][0], low, "bot")
    rise(devices["turn_clock"][0][1], y + 0.84, "turn")
    rise(devices["turn_hold"][0][0], low, "bot")
    rise(devices["turn_hold"][0][1], y + 0.84, "turn")
    drop(frame, gx + 13.4, 60.17, tracks["top"])
    ends["top"].append(gx + 13.4)
    for x in (devices["discharge"][0][0], devices["discharge"][0][2], devices["off"][0][0]):
        frame.via1(x, low)
        frame.vwire("met2", x, 56.17, low, 0.2)
        frame.via1(x, 56.17)
    drop(frame, devices["charge"][0][0], low, BUS_HIGH["vdd"])
    drop(frame, devices["turn_up"][0][0], low, BUS_HIGH["vdd"])
    upper, lower_strip = devices["off"][0][1], devices["guard"][0][0]
    frame.via1(upper, y + 1.84)
    frame.via2(upper, y + 1.84)
    frame.via1(lower_strip, low)
    frame.via2(lower_strip, low)
    frame.vwire("met3", upper, low, y + 1.84, 0.4)
    frame.hwire("met3", low, upper, lower_strip, 0.4)

    # the held node and the gate line down to their buses through met4 lanes
    x = devices["follow"][0][0]
    stack(frame, x, low)
    frame.vwire("met4", x, jogs[0], low, 0.4)
    frame.hwire("met4", jogs[0], x, LANES[held], 0.4)
    frame.vwire("met4", LANES[held], BUS_LOW[held], jogs[0], 0.4)
    frame.via3(LANES[held], BUS_LOW[held])
    x = gx + 8.5
    ends["boost"].append(x)
    frame.via3(x, tracks["boost"])
    frame.vwire("met4", x, jogs[1], tracks["boost"], 0.4)
    frame.hwire("met4", jogs[1], x, LANES[line], 0.4)
    frame.vwire("met4", LANES[line], BUS_LOW[line], jogs[1], 0.4)
    frame.via3(LANES[line], BUS_LOW[line])

    # cap: top plate on top, bottom plate through a side tab on bot
    mim(frame, gx + 0.5, 65.0, 12.2)
    frame.vwire("met4", gx + 12.0, tracks["top"], 66.0, 0.4)
    frame.via3(gx + 12.0, tracks["top"])
    ends["top"].append(gx + 12.0)
    frame.box("met3", gx - 0.6, 66.0, gx + 0.5, 67.0)
    frame.via3(gx - 0.2, 66.5)
    frame.vwire("met4", gx - 0.2, tracks["bot"], 66.5, 0.4)
    frame.via3(gx - 0.2, tracks["bot"])
    ends["bot"].append(gx - 0.2)
    # the turn node stays on met2, clear of the cap's keep-out for unrelated met3
    for net, y in tracks.items():
        if net == "turn":
            frame.hwire("met2", y, min(ends[net]), max(ends[net]), 0.2)
        else:
            frame.hwire("met3", y, min(ends[net]), max(ends[net]), 0.4)
    return shared


LOGIC = [
    # name, x, NMOS width, PMOS width, NMOS source, gate, output
    ("az", -25.5, 3.0, 6.0, "vss"),
    ("trkh", -23.0, 2.0, 4.0, "vss"),
    ("lin", -20.5, 2.0, 4.0, "vss"),
    ("hold", -18.0, 2.0, 4.0, "crst"),
    ("crst", -15.5, 1.0, 2.0, "vss"),
]


def phases(frame):
    """Inverters for az, trkh, lin and the held reset, each an NMOS below its PMOS on one gate line."""
    tap(frame, -27.0, 7.9, -14.4, 8.24, "ptap")
    drop(frame, -26.7, 8.07, BUS_LOW["vss"])
    frame.box("nwell", -26.2, 18.3, -13.75, 26.7)
    tap(frame, -26.0, 26.0, -13.95, 26.34, "ntap")
    drop(frame, -14.2, 26.17, BUS_LOW["vdd"])
    points = {}
    for name, x, wn, wp, source in LOGIC:
        nmos, nbars, _ = mosfet(frame, x, 9.2, wn, 0.15, 1, "nfet", "top", extend=0.7)
        pmos, pbars, _ = mosfet(frame, x, 19.0, wp, 0.15, 1, "pfet", "bottom", extend=0.7)
        gate, out = x - 0.3, nmos[1]

        # gate line from the NMOS bar to the PMOS bar
        frame.via1(gate, nbars["t"])
        frame.via1(gate, pbars["b"])
        frame.vwire("met2", gate, nbars["t"], pbars["b"], 0.2)

        # sources to the ties, or the crst input down to the edge
        frame.via1(nmos[0], 9.36)
        if source == "vss":
            frame.vwire("met2", nmos[0], 8.07, 9.36, 0.2)
            frame.via1(nmos[0], 8.07)
        else:
            frame.vwire("met2", nmos[0], 0.3, 9.36, 0.2)
            frame.label("met2", nmos[0], 0.4, source)
        frame.via1(pmos[0], 19.0 + wp - 0.16)
        frame.vwire("met2", pmos[0], 19.0 + wp - 0.16, 26.17, 0.2)
        frame.via1(pmos[0], 26.17)

        # drains joined
        frame.via1(out, 9.2 + wn - 0.16)
        frame.via1(out, 19.16)
        frame.vwire("met2", out, 9.2 + wn - 0.16, 19.16, 0.2)
        points[name] = (gate, out, nbars["t"])

    # az and trkh inputs at the lower edge, lin from its bus, lin_b and az_b onto theirs
    for name in ("az", "trkh"):
        gate = points[name][0]
        frame.vwire("met2", gate, 0.3, points[name][2], 0.2)
        frame.label("met2", gate, 0.4, name)

    # trkh up to the turn devices of the boost groups
    gate = points["trkh"][0]
    frame.via2(gate, 8.6)
    frame.via3(gate, 8.6)
    frame.vwire("met4", gate, 8.6, BOOST_SHARED["trkh"], 0.4)
    frame.via3(gate, BOOST_SHARED["trkh"])
    gate, out, bar = points["lin"]
    frame.vwire("met2", gate, BUS_LOW["lin"], bar, 0.2)
    frame.via2(gate, BUS_LOW["lin"])
    frame.vwire("met2", out, BUS_LOW["lin_b"], 11.0, 0.2)
    frame.via2(out, BUS_LOW["lin_b"])
    out = points["az"][1]
    frame.vwire("met2", out, 19.16, BUS_MID["az_b"], 0.2)
    frame.via2(out, BUS_MID["az_b"])

    # trkh_b to the hold gates and up to the boost groups, crst_hold to the last inverter,
    # crst_hold_b up to its bus
    frame.via2(points["trkh"][1], 13.4)
    frame.via2(points["hold"][0], 13.4)
    frame.hwire("met3", 13.4, points["trkh"][1], points["hold"][0], 0.4)
    frame.via3(TRKH_LANE, 13.4)
    frame.vwire("met4", TRKH_LANE, 13.4, 60.8, 0.4)
    frame.via2(points["hold"][1], 14.2)
    frame.via2(points["crst"][0], 14.2)
    frame.hwire("met3", 14.2, points["hold"][1], points["crst"][0], 0.4)
    out = points["crst"][1]
    frame.via2(out, 17.0)
    frame.via3(out, 17.0)
    frame.vwire("met4", out, 17.0, BUS_HIGH["crst_hold_b"], 0.4)
    frame.via3(out, BUS_HIGH["crst_hold_b"])
    return points


def dummy_cap(frame, x, y, side, outward, bus):
    """An end-of-row cap with both plates on vss, so that the outer caps see the same edges."""
    mim(frame, x, y, side)
    edge = x - 0.14 if outward < 0 else x + side + 0.14
    tie = edge + outward * 0.5
    frame.box("met3", min(edge, tie - outward * 0.5 + outward * 1.0), y + side / 2 - 0.5,
              max(edge, tie + outward * 0.5), y + side / 2 + 0.5)
    frame.via3(tie, y + side / 2)
    frame.hwire("met4", y + side / 2, tie, x + side / 2, 0.4)
    frame.vwire("met4", tie, y + side / 2, bus, 0.4)
    frame.via3(tie, bus)


def build(path, count=11):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fine_array")
    frame = Frame(layout, top)
    for index in range(count):
        preamplifier(layout, top, index * TILE, index)
    buses(frame, BIAS_LEFT, count * TILE + 1.0)
    bias(frame)

    # run vss out to the dummies, and join the supply buses at both ends
    right = count * TILE
    for group in (BUS_LOW, BUS_MID, BUS_HIGH):
        frame.hwire("met3", group["vss"], -101.0 if group is not BUS_LOW else BIAS_LEFT, right + 12.0, BUS_WIDTH)
    for x in (-0.5, right + 0.5):
        frame.vwire("met2", x, BUS_LOW["vdd"], BUS_HIGH["vdd"], 0.2)
        frame.via2(x, BUS_LOW["vdd"])
        frame.via2(x, BUS_HIGH["vdd"])
    for x in (-1.4, right + 1.4):
        frame.vwire("met2", x, BUS_LOW["vss"], BUS_HIGH["vss"], 0.2)
        frame.via2(x, BUS_LOW["shield"])
        for group in (BUS_LOW, BUS_MID, BUS_HIGH):
            frame.via2(x, group["vss"])
    frame.hwire("met3", BUS_LOW["shield"], BIAS_LEFT + 0.2, right + 1.6, BUS_WIDTH)

    # dummy caps at both ends of the two cap rows, spaced as between preamplifiers
    dummy_cap(frame, -1.5 - 7.07, 11.0, 7.07, -1, BUS_MID["vss"])
    dummy_cap(frame, right + 1.5, 11.0, 7.07, 1, BUS_MID["vss"])
    dummy_cap(frame, -1.25 - 10.0, 55.5, 10.0, -1, BUS_HIGH["vss"])
    dummy_cap(frame, right + 1.25, 55.5, 10.0, 1, BUS_HIGH["vss"])
    for name in ("vcmr", "vhp", "vhn", "lin", "vss", "vdd"):
        frame.label("met3", BIAS_LEFT + 0.3, BUS_LOW[name], name)
    layout.write(path)


def picture(gds, png):
    """Render the layout with the PDK's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 420)


def main():
    parser = argparse.ArgumentParser(description="Draw the fine preamplifier array")
    parser.add_argument("--out", default="build/gds/fine_array.gds")
    parser.add_argument("--count", type=int, default=11)
    parser.add_argument("--png", help="also write a picture of the layout here")
    arguments = parser.parse_args()
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    print(f"drawing {arguments.count} preamplifiers into {arguments.out}")
    build(arguments.out, arguments.count)
    if arguments.png:
        print(f"rendering {arguments.png}")
        picture(arguments.out, arguments.png)


if __name__ == "__main__":
    main()
