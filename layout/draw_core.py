#!/usr/bin/env python3
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "polyshort": (66, 15), "dnwell": (64, 18),
    "polyres": (66, 13), "rpm": (86, 20),
}
TEXTS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GRID = 0.005
TAP_WIDTH = 0.41


def snap(value):
    return round(value / GRID) * GRID


def spread(low, high, size, space, margin):
    # centres of as many cuts as fit in [low, high], keeping margin at both ends
    room = high - low - 2 * margin
    count = max(1, int((room - size) / (size + space) + 1e-6) + 1)
    first = snap((low + high) / 2 - (count - 1) * (size + space) / 2)
    return [first + i * (size + space) for i in range(count)]


class Device:
    def __init__(self, x0, y0, x1, y1, l, sd, gates):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1
        self.l = l
        self.sd = sd
        self.gates = gates


class Upright:
    def __init__(self, x, y, w, y1, li0, li1, source, drain, column, gate):
        self.x, self.y, self.w, self.y1 = x, y, w, y1
        self.li0, self.li1 = li0, li1
        self.source, self.drain = source, drain
        self.column, self.gate = column, gate


class Sheet:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.taps = {"n": db.Region(), "p": db.Region()}
        self.areas = {"n": db.Region(), "p": db.Region()}
        self.lvtn = db.Region()

    def box(self, x0, y0, x1, y1):
        return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(self.box(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.top.shapes(self.layout.layer(*TEXTS[layer])).insert(db.DText(text, snap(x), snap(y)))

    def area(self, kind, x0, y0, x1, y1):
        # where devices of this kind get their source and drain implant
        self.areas[kind].insert(self.box(x0, y0, x1, y1).to_itype(self.layout.dbu))

    def write(self, folder):
        # implants: taps get theirs 0.125 um all round, device areas the rest
        grow = int(round(0.125 / self.layout.dbu))
        taps = {kind: region.merged().sized(grow) for kind, region in self.taps.items()}
        for kind, layer, other in (("n", "nsdm", "p"), ("p", "psdm", "n")):
            implant = (self.areas[kind] - taps[other]) + taps[kind]
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(implant.merged())
        # lvt islands closer than the lvtn spacing share one lvtn shape
        close = int(round(0.2 / self.layout.dbu))
        self.top.shapes(self.layout.layer(*LAYERS["lvtn"])).insert(self.lvtn.merged().sized(close).sized(-close))
        self.layout.write(os.path.join(folder, self.name + ".gds"))

    # contacts and vias

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("m1", x, y, 0.29)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("m1", x, y, 0.32)
        self.square("m2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("m2", x, y, 0.37)
        self.square("m3", x, y, 0.5)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("m3", x, y, 0.38)
        self.square("m4", x, y, 0.5)

    def poly_contact(self, x, y):
        self.square("poly", x, y, 0.33)
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.rect("li", x - 0.165, y - 0.105, x + 0.165, y + 0.105)
        self.mcon(x, y)

    def contact_column(self, x, y0, y1, metal=True):
        # licons on diffusion, li over them, mcons and met1 on top if asked
        licons = spread(y0, y1, 0.17, 0.17, 0.06)
        for y in licons:
            self.square("licon", x, y, 0.17)
        li0, li1 = licons[0] - 0.175, licons[-1] + 0.175
        self.rect("li", x - 0.085, li0, x + 0.085, li1)
        if not metal:
            return
        mcons = spread(li0, li1, 0.17, 0.19, 0.0)
        for y in mcons:
            self.square("mcon", x, y, 0.17)
        middle = (mcons[0] + mcons[-1]) / 2
        self.rect("m1", x - 0.115, min(mcons[0] - 0.145, middle - 0.185),
                  x + 0.115, max(mcons[-1] + 0.145, middle + 0.185))

    def mos(self, x, y, w, l, fingers=1, sd=0.5, end=None):
        # diffusion from x along +x, vertical gates, a contact column in every source and drain
        end = sd if end is None else end
        lengths = [end] + [sd] * (fingers - 1) + [end]
        x1 = x + sum(lengths) + fingers * l
        self.rect("diff", x, y, x1, y + w)
        centres, gates, edge = [], [], x
        for index, length in enumerate(lengths):
            centres.append(edge + length / 2)
            self.contact_column(edge + length / 2, y, y + w)
            edge += length
            if index < fingers:
                gates.append(edge + l / 2)
                self.rect("poly", edge, y - 0.13, edge + l, y + w + 0.13)
                edge += l
        return Device(x, y, x1, y + w, l, centres, gates)

    def resistor_bar(self, x, y, w, l):
        # upright poly bar, its body from y to y + l, with a 0.19 x 2 um head contact under li at each end
        middle = x + w / 2
        self.rect("polyres", x, y, x + w, y + l)
        self.rect("poly", x, y - 2.1, x + w, y + l + 2.1)
        self.rect("licon", middle - 0.095, y - 2.02, middle + 0.095, y - 0.02)
        self.rect("licon", middle - 0.095, y + l + 0.02, middle + 0.095, y + l + 2.02)
        self.rect("li", x, y - 2.1, x + w, y + 0.06)
        self.rect("li", x, y + l - 0.06, x + w, y + l + 2.1)

    def lvt(self, device):
        box = self.box(device.x0 - 0.18, device.y0 - 0.18, device.x1 + 0.18, device.y1 + 0.18)
        self.lvtn.insert(box.to_itype(self.layout.dbu))

    def gate_contact(self, device, index, above, offset=0.33):
        # poly from the gate end to a contact beyond the diffusion
        x = device.gates[index]
        y = device.y1 + offset if above else device.y0 - offset
        self.rect("poly", x - device.l / 2, device.y1 if above else device.y0, x + device.l / 2, y)
        self.poly_contact(x, y)
        return x, y

    def upright(self, x, y, w, l, sd=0.35):
        # diffusion from y along +y under one gate: source row below, drain row above,
        # gate contacts in a column left of the diffusion
        height = 2 * sd + l
        self.rect("diff", x, y, x + w, y + height)
        # the gate contacts keep 0.235 um from the diffusion, which pfets need
        column = x - 0.32
        self.rect("poly", column - 0.165, y + sd, x + w + 0.13, y + sd + l)
        strip = spread(x, x + w, 0.17, 0.17, 0.06)
        li0, li1 = strip[0] - 0.165, strip[-1] + 0.165
        # a one-cut row gets taller li for its minimum area
        half = 0.085 if li1 - li0 > 0.4 else 0.105
        source, drain = y + sd / 2, y + height - sd / 2
        for row in (source, drain):
            for xc in strip:
                self.square("licon", xc, row, 0.17)
            self.rect("li", li0, row - half, li1, row + half)
        gate = spread(y + sd, y + sd + l, 0.17, 0.17, 0.1)
        for yc in gate:
            self.square("licon", column, yc, 0.17)
        self.rect("npc", column - 0.185, gate[0] - 0.185, column + 0.185, gate[-1] + 0.185)
        self.rect("li", column - 0.085, gate[0] - 0.165, column + 0.085, gate[-1] + 0.165)
        return Upright(x, y, w, y + height, li0, li1, source, drain, column, gate)

    def upright_gate(self, unit, high=None):
        # mcons up the gate column under met1, which runs on up to high if given
        mcons = spread(unit.gate[0] - 0.165, unit.gate[-1] + 0.165, 0.17, 0.19, 0.0)
        for y in mcons:
            self.square("mcon", unit.column, y, 0.17)
        low = mcons[0] - 0.145
        high = mcons[-1] + 0.145 if high is None else high
        self.rect("m1", unit.column - 0.115, low, unit.column + 0.115, high)
        return low, high

    def upright_drain(self, unit):
        pads = spread(max(unit.li0, unit.x + 0.1), min(unit.li1, unit.x + unit.w - 0.1), 0.17, 0.19, 0.0)
        for x in pads:
            self.square("mcon", x, unit.drain, 0.17)
        self.rect("m1", pads[0] - 0.145, unit.drain - 0.115, pads[-1] + 0.145, unit.drain + 0.115)
        return pads[0] - 0.145, pads[-1] + 0.145

    # taps

    def tap_strip(self, kind, x0, y0, x1, y1, metal=True, skip=0.0):
        # tap with licons along its length, li over it, and met1 if asked
        self.rect("tap", x0, y0, x1, y1)
        self.taps[kind].insert(self.box(x0, y0, x1, y1).to_itype(self.layout.dbu))
        self.rect("li", x0, y0, x1, y1)
        if metal:
            self.rect("m1", x0, y0, x1, y1)
        horizontal = x1 - x0 >= y1 - y0
        low, high = (x0, x1) if horizontal else (y0, y1)
        middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
        for cut, space, on in (("licon", 0.17, True), ("mcon", 0.19, metal)):
            if not on:
                continue
            for position in spread(low + skip, high - skip, 0.17, space, 0.12):
                if horizontal:
                    self.square(cut, position, middle, 0.17)
                else:
                    self.square(cut, middle, position, 0.17)

    def tap_frame(self, kind, x0, y0, x1, y1, metal="lrbt"):
        # four tap strips with the outer edges given, and nothing inside
        w = TAP_WIDTH
        self.tap_strip(kind, x0, y0, x1, y0 + w, "b" in metal)
        self.tap_strip(kind, x0, y1 - w, x1, y1, "t" in metal)
        self.tap_strip(kind, x0, y0, x0 + w, y1, "l" in metal, skip=w + 0.1)
        self.tap_strip(kind, x1 - w, y0, x1, y1, "r" in metal, skip=w + 0.1)

    def tap_ring(self, kind, x0, y0, x1, y1, metal="lrbt"):
        # outer edges given; the inside becomes a device area of the other kind
        w = TAP_WIDTH
        self.tap_frame(kind, x0, y0, x1, y1, metal)
        self.area("n" if kind == "p" else "p", x0 + w, y0 + w, x1 - w, y1 - w)
        if kind == "n":
            self.rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def draw_trim_dac():
    # sizes from cells/trim_dac.spice
    UNIT_W = 0.5
    UNIT_L = 13.0
    REF_W = 3.0
    REF_L = 8.0
    REF_ROWS = 8
    MIRROR_W = 4.0
    MIRROR_L = 4.0
    MIRROR_ORDER = ["bias_p", "diode", "diode", "bias_p", "bias_p", "diode", "diode", "bias_p"]
    SWITCH_W = [0.5, 0.5, 0.5, 1.0, 1.0]
    SWITCH_L = 0.15
    # room for a second contact column on fold_a and fold_b
    FOLD_END = 1.04
    INV_NW = 0.42
    INV_PW = 0.84
    INV_L = 0.15
    BARS = 32
    BAR_W = 0.35
    BAR_L = 82.0
    GATE_W = 7.0
    GATE_L = 8.0
    GATE_ROWS = 9
    CAP_W = 34.0
    CAP_L = 82.0
    BYPASS_W = 3.0
    BYPASS_FINGERS = 2
    BYPASS_L = 0.15

    # drain of every unit, bottom row first: a bit, B for the bias diode, D for a grounded dummy.
    # bit 0 sits at the centre and every other unit has its partner mirrored through the centre
    UNIT_MAP = [
        "DDDDDDDDDDDDDDDDDDDDDDD",
        "DB4B4B4B3B2B2B3B4B4B4BD",
        "D4B4B3B3B1B0B1B3B3B4B4D",
        "DB4B4B4B3B2B2B3B4B4B4BD",
        "DDDDDDDDDDDDDDDDDDDDDDD",
    ]
    NETS = {"0": "tail0", "1": "tail1", "2": "tail2", "3": "tail3", "4": "tail4", "B": "diode", "D": None}
    COUNTS = {"tail0": 1, "tail1": 2, "tail2": 4, "tail3": 8, "tail4": 16, "diode": 32}
    rows, columns = len(UNIT_MAP), len(UNIT_MAP[0])
    drains = {(row, column): NETS[char] for row, line in enumerate(UNIT_MAP) for column, char in enumerate(line)}
    for net, count in COUNTS.items():
        places = [place for place, value in drains.items() if value == net]
        assert len(places) == count
        assert all(drains[rows - 1 - row, columns - 1 - column] == net for row, column in places)

    sheet = Sheet("trim_dac")
    w_tap = TAP_WIDTH
    sd = 0.35
    height = 2 * sd + UNIT_L
    pitch_x = 1.4
    tracks = ["vbd", "diode", "tail0", "tail1", "tail2", "tail3", "tail4"]
    # every row has a channel of tracks beside it, used or not, so the dummy rows sit as far
    # from the units as the unit rows sit from each other
    row_y = [0.0]
    for line in UNIT_MAP[:-1]:
        row_y.append(snap(row_y[-1] + height + 0.46 + 0.6 * len(tracks) + 0.4 + w_tap + 0.3))

    # row 1 drains into the channel below it and row 3 into the one above it, so the channels
    # beside the two dummy rows are mirror images
    down = {1}
    faces = {row: "below" if row in down else "above" for row, line in enumerate(UNIT_MAP) if line.strip("D")}

    def track_y(row, net):
        if row in down:
            return row_y[row] - 0.46 - 0.6 * tracks.index(net)
        return row_y[row] + height + 0.46 + 0.6 * tracks.index(net)

    # a rung 0.3 um beyond every row side without tracks. The ring keeps 0.75 um from the outer
    # diffusion on all four sides, the room the gate column needs on the left.
    ring_gap = 0.75
    ties = {}
    for row in range(rows):
        for side in ("below", "above"):
            if faces.get(row) != side:
                outer = (row, side) in ((0, "below"), (rows - 1, "above"))
                ties.setdefault(row, []).append((side, ring_gap if outer else 0.3))

    # unit array, sources to the rungs beside each row
    taps = {}
    for (row, column), net in sorted(drains.items()):
        x, y = column * pitch_x, row_y[row]
        unit = sheet.upright(x, y, UNIT_W, UNIT_L, sd)
        for side, gap in ties[row]:
            if side == "below":
                sheet.rect("li", unit.li0, y - gap - w_tap / 2, unit.li1, unit.source)
            else:
                sheet.rect("li", unit.li0, unit.drain, unit.li1, unit.y1 + gap + w_tap / 2)
        if net is None:
            sheet.rect("li", unit.column - 0.085, unit.source - 0.085, unit.column + 0.085, unit.drain + 0.085)
            for yc in (unit.source, unit.drain):
                sheet.rect("li", unit.column - 0.085, yc - 0.085, unit.li0 + 0.2, yc + 0.085)
            continue

        # the diode's gates on its own drain track, every other gate on the filtered vbd
        gate = "diode" if net == "diode" else "vbd"
        # a row facing down has its drain on the bottom
        if row in down:
            low, _ = sheet.upright_gate(unit)
            sheet.rect("m1", unit.column - 0.115, track_y(row, gate), unit.column + 0.115, low + 0.1)
            unit = Upright(unit.x, unit.y, unit.w, unit.y1, unit.li0, unit.li1, unit.drain, unit.source,
                           unit.column, unit.gate)
        else:
            sheet.upright_gate(unit, track_y(row, gate))
        sheet.via1(unit.column, track_y(row, gate))
        taps.setdefault((row, gate), []).append(unit.column)

        sheet.upright_drain(unit)
        stub = x + UNIT_W / 2
        sheet.rect("m1", stub - 0.16, unit.drain, stub + 0.16, track_y(row, net))
        sheet.via1(stub, track_y(row, net))
        taps.setdefault((row, net), []).append(stub)

    # p-tap ladder: the ring round the array and the rungs
    left = -ring_gap - w_tap
    right = (columns - 1) * pitch_x + UNIT_W + ring_gap + w_tap
    bottom = -ring_gap - w_tap
    top = row_y[-1] + height + ring_gap + w_tap
    sheet.tap_ring("p", left, bottom, right, top)
    for row, sides in ties.items():
        for side, gap in sides:
            if gap != 0.3:
                continue
            y = row_y[row] - gap - w_tap if side == "below" else row_y[row] + height + gap
            sheet.tap_strip("p", left, y, right, y + w_tap, skip=w_tap + 0.2)

    # buses beside the array
    bus_x = {net: right + 0.66 + 0.6 * index for index, net in enumerate(tracks)}
    bus_span = {}
    for (row, net), xs in taps.items():
        y = track_y(row, net)
        sheet.rect("m2", min(xs) - 0.16, y - 0.16, bus_x[net] + 0.16, y + 0.16)
        sheet.via1(bus_x[net], y)
        bus_span.setdefault(net, []).append(y)

    # columns beside the buses: the bias reference and the switches in p-taps, the mirror in n-taps.
    # The reference stands in two stacks, each with its sources on the tap to its right.
    p_left = bus_x[tracks[-1]] + 0.66
    switch_x = p_left + w_tap + 0.45
    nfet_x = switch_x + 2 * FOLD_END + 0.7 + 2 * SWITCH_L + 0.6
    strap_x = nfet_x + 2 * 0.5 + INV_L + 0.3
    ref_x = [p_left + w_tap + 0.77]
    middle_tap = ref_x[0] + REF_W + 0.35
    ref_x.append(middle_tap + w_tap + 0.77)
    line_x = ref_x[1] + REF_W + 0.45
    p_right = max(strap_x + w_tap + 0.3, line_x + 0.35) + w_tap
    n_left = p_right + 0.6
    pfet_x = n_left + w_tap + 0.45
    mirror_x = n_left + w_tap + 0.77
    diode_line_x = mirror_x + MIRROR_W + 0.45
    n_right = max(pfet_x + 2 * 0.5 + INV_L + 0.35, diode_line_x + 0.35) + w_tap
    edge = n_right + 0.5

    # bias reference: sixteen vbn fingers into the pfet mirror
    first_y = bottom + w_tap + 0.4
    stacks = []
    for stack, x in enumerate(ref_x):
        ring = middle_tap if stack == 0 else p_right - w_tap
        drain_x = middle_tap + w_tap / 2 if stack == 0 else line_x
        fingers = []
        for row in range(REF_ROWS):
            unit = sheet.upright(x, first_y + row * (2 * sd + REF_L + 0.6), REF_W, REF_L, sd)
            sheet.rect("li", unit.li0, unit.source - 0.085, ring, unit.source + 0.085)
            gate = sheet.upright_gate(unit)
            pads = sheet.upright_drain(unit)
            sheet.rect("m1", pads[-1] - 0.1, unit.drain - 0.115, drain_x + 0.15, unit.drain + 0.115)
            fingers.append((unit, gate))
        column = fingers[0][0].column
        sheet.rect("m1", column - 0.115, fingers[0][1][0], column + 0.115, fingers[-1][1][1])
        sheet.rect("m1", drain_x - 0.15, fingers[0][0].drain - 0.115, drain_x + 0.15, fingers[-1][0].drain + 0.115)
        stacks.append(fingers)
    ref_top = stacks[0][-1][0].y1
    sheet.tap_strip("p", middle_tap, bottom + w_tap, middle_tap + w_tap, ref_top, metal=False)
    vbn_columns = [fingers[0][0].column for fingers in stacks]
    vbn_y = (stacks[0][1][1][0] + stacks[0][1][1][1]) / 2
    for x in vbn_columns:
        sheet.via1(x, vbn_y)
    sheet.rect("m2", vbn_columns[0] - 0.16, vbn_y - 0.16, vbn_columns[1] + 0.16, vbn_y + 0.16)

    # pfet mirror, xbias_pd and xbias_pm interleaved, their gates on one met1 column
    mirror = []
    for index, net in enumerate(MIRROR_ORDER):
        unit = sheet.upright(mirror_x, first_y + index * (2 * sd + MIRROR_L + 0.6), MIRROR_W, MIRROR_L, sd)
        sheet.rect("li", unit.li0, unit.source - 0.085, n_right - w_tap, unit.source + 0.085)
        gate = sheet.upright_gate(unit)
        pads = sheet.upright_drain(unit)
        if net == "bias_p":
            sheet.rect("m1", unit.column - 0.115, unit.drain - 0.115, pads[-1], unit.drain + 0.115)
        else:
            sheet.rect("m1", pads[0], unit.drain - 0.115, diode_line_x + 0.15, unit.drain + 0.115)
        mirror.append((unit, gate, net))
    column = mirror[0][0].column
    sheet.rect("m1", column - 0.115, mirror[0][1][0], column + 0.115, mirror[-1][0].drain + 0.115)
    outputs = [unit.drain for unit, _, net in mirror if net == "diode"]
    sheet.rect("m1", diode_line_x - 0.15, outputs[0] - 0.115, diode_line_x + 0.15, outputs[-1] + 0.115)
    mirror_top = mirror[-1][0].y1 + 0.45 + w_tap

    # bias_p from both reference stacks to the mirror's gates on met2
    bias_y = stacks[0][0][0].drain
    for x in (middle_tap + w_tap / 2, line_x, column):
        sheet.via1(x, bias_y)
    sheet.rect("m2", middle_tap + w_tap / 2 - 0.16, bias_y - 0.16, column + 0.16, bias_y + 0.16)

    # steering switches and bit inverters, one slice a bit
    slice_pitch = max(SWITCH_W) + max(INV_PW, INV_NW) + 0.6
    # above the reference and clear of the last row's tracks, which end at the buses
    base = max(ref_top + 1.0, track_y(rows - 2, tracks[-1]) + 1.0)
    slice_y = [base + bit * slice_pitch for bit in range(5)]
    ring_top = slice_y[-1] + SWITCH_W[-1] + 0.9 + w_tap
    assert ring_top + 1.8 + 0.25 <= top - w_tap
    inverter_bottom = slice_y[0] + SWITCH_W[0] - INV_PW - 0.45 - w_tap
    assert inverter_bottom - mirror_top >= 1.27 + 2 * 0.18

    for bit, (y, w) in enumerate(zip(slice_y, SWITCH_W)):
        trim_y, trim_b_y, tail_y = y + w + 0.33, y - 0.33, y + w / 2
        switch = sheet.mos(switch_x, y, w, SWITCH_L, fingers=2, sd=0.7, end=FOLD_END)
        # a second contact column on fold_a and fold_b, joined to the first over its whole length,
        # since the narrow switches have room for one cut a column
        for x in (switch.sd[0] - 0.36, switch.sd[2] + 0.36):
            sheet.contact_column(x, y, y + w)
        licons = spread(y, y + w, 0.17, 0.17, 0.06)
        li_low, li_high = licons[0] - 0.175, licons[-1] + 0.175
        mcons = spread(li_low, li_high, 0.17, 0.19, 0.0)
        metal_low = min(mcons[0] - 0.145, y + w / 2 - 0.185)
        metal_high = max(mcons[-1] + 0.145, y + w / 2 + 0.185)
        for x0, x1 in ((switch.sd[0] - 0.36, switch.sd[0]), (switch.sd[2], switch.sd[2] + 0.36)):
            sheet.rect("li", x0 - 0.085, li_low, x1 + 0.085, li_high)
            sheet.rect("m1", x0 - 0.115, metal_low, x1 + 0.115, metal_high)
        sheet.gate_contact(switch, 0, above=True)
        sheet.via1(switch.gates[0], trim_y)
        sheet.gate_contact(switch, 1, above=False)
        sheet.via1(switch.gates[1], trim_b_y)

        tail = "tail%d" % bit
        sheet.via1(switch.sd[1], tail_y)
        sheet.via1(bus_x[tail], tail_y)
        sheet.rect("m2", bus_x[tail] - 0.16, tail_y - 0.16, switch.sd[1] + 0.16, tail_y + 0.16)
        bus_span[tail].append(tail_y)

        for x, width, ring_right in ((nfet_x, INV_NW, strap_x + w_tap / 2), (pfet_x, INV_PW, n_right)):
            inverter = sheet.mos(x, y + w - width, width, INV_L)
            sheet.gate_contact(inverter, 0, above=True)
            sheet.via1(inverter.gates[0], trim_y)
            drain = inverter.sd[0]
            sheet.rect("m1", drain - 0.115, trim_b_y, drain + 0.115, inverter.y1 - 0.1)
            sheet.via1(drain, trim_b_y)
            sheet.rect("li", inverter.sd[1] - 0.085, inverter.y0 + 0.05, ring_right, inverter.y1 - 0.05)

        sheet.rect("m2", switch.gates[0] - 0.16, trim_y - 0.16, edge, trim_y + 0.16)
        sheet.label("m2", edge - 0.2, trim_y, "trim%d" % bit)
        sheet.rect("m2", switch.gates[1] - 0.16, trim_b_y - 0.16, drain + 0.16, trim_b_y + 0.16)

    # the switch ring leaves its top side without met1 for the fold columns and the inverters' strap
    sheet.tap_ring("p", p_left, bottom, p_right, ring_top, metal="lbr")
    sheet.tap_ring("n", n_left, bottom, n_right, mirror_top)
    sheet.tap_strip("p", right - w_tap, bottom, p_left + w_tap, bottom + w_tap, skip=w_tap + 0.2)

    # inverter taps: a p-tap strap beside the nfets and an n-tap ring round the pfets in a well of
    # their own. Each reaches its supply on a met2 line of its own, which lands where the port is
    # labelled, to keep the inverters' currents out of the units' and the mirror's taps. The strap
    # ends 0.7 um under the switch ring's top side, room for the implant between them.
    strap_top = ring_top - w_tap - 0.7
    sheet.tap_strip("p", strap_x, slice_y[0] - 0.3, strap_x + w_tap, strap_top)
    sheet.tap_ring("n", n_left, inverter_bottom, n_right, ring_top)
    port_y = top - w_tap / 2
    sheet.rect("m1", strap_x + w_tap / 2 - 0.115, strap_top - 0.2, strap_x + w_tap / 2 + 0.115, port_y)
    for x, y in ((strap_x + w_tap / 2, port_y), (right - w_tap / 2, port_y)):
        sheet.via1(x, y)
    sheet.rect("m2", right - w_tap / 2 - 0.16, port_y - 0.16, strap_x + w_tap / 2 + 0.16, port_y + 0.16)
    sheet.label("m1", right - w_tap / 2, port_y, "vss")
    supply_x = n_right - w_tap / 2
    for y in (mirror_top - w_tap / 2, inverter_bottom + w_tap / 2):
        sheet.via1(supply_x, y)
    sheet.rect("m2", supply_x - 0.16, mirror_top - w_tap / 2 - 0.16,
               supply_x + 0.16, inverter_bottom + w_tap / 2 + 0.16)
    sheet.label("m1", supply_x, mirror_top - w_tap / 2, "vdd")

    # fold_a, fold_b and vbn up to met3 at the top edge, two cuts at every change of layer
    def riser(x, y, net):
        for offset in (0.0, 0.32):
            sheet.via1(x, y + offset)
        for offset in (0.9, 1.3):
            sheet.via2(x, y + offset)
        sheet.rect("m2", x - 0.185, y - 0.16, x + 0.185, y + 1.485)
        sheet.rect("m3", x - 0.25, y + 0.65, x + 0.25, top)
        sheet.label("m3", x, top - 0.25, net)

    for net, x in (("fold_a", switch.sd[0]), ("fold_b", switch.sd[2])):
        sheet.rect("m1", x - 0.115, slice_y[0], x + 0.115, ring_top + 0.82)
        riser(x, ring_top + 0.5, net)
    gate_low, gate_high = stacks[1][-1][1]
    riser(vbn_columns[1], (gate_low + gate_high) / 2 - 0.16, "vbn")

    # gate bias filter in a p-tap frame of its own right of the n-taps: the poly bars in series with
    # the bypass switch under them, the gate capacitors beside them and the MIM over both
    filter_left = n_right + 0.6
    bar_pitch = BAR_W + 0.48
    bar_x = [filter_left + w_tap + 0.9 + index * bar_pitch for index in range(BARS)]
    gate_x = bar_x[-1] + BAR_W + 1.7
    filter_right = gate_x + GATE_W + 0.35 + w_tap
    sheet.tap_frame("p", filter_left, bottom, filter_right, top)
    # the frame joins the bias column's vss ring on met2 across the n-taps
    sheet.via1(filter_left + w_tap / 2, bottom + w_tap / 2)
    sheet.via1(p_right - w_tap / 2, bottom + w_tap / 2)
    sheet.rect("m2", p_right - w_tap / 2 - 0.16, bottom + w_tap / 2 - 0.16,
               filter_left + w_tap / 2 + 0.16, bottom + w_tap / 2 + 0.16)

    # bypass switch, vbd in the middle and the diode on both sides, gate contacts below
    switch_y = bottom + w_tap + 1.0
    switch_width = 2 * 0.5 + BYPASS_FINGERS * (BYPASS_L + 0.5) - 0.5
    bypass = sheet.mos(snap((bar_x[0] + bar_x[-1] + BAR_W - switch_width) / 2), switch_y, BYPASS_W, BYPASS_L,
                       fingers=BYPASS_FINGERS)
    sheet.lvt(bypass)
    sheet.area("n", bypass.x0 - 0.125, bypass.y0 - 0.125, bypass.x1 + 0.125, bypass.y1 + 0.125)
    contacts = [sheet.gate_contact(bypass, index, above=False, offset=0.55) for index in range(BYPASS_FINGERS)]
    gate_y = contacts[0][1]
    sheet.rect("li", contacts[0][0], gate_y - 0.105, contacts[-1][0], gate_y + 0.105)
    sheet.rect("m1", contacts[0][0], gate_y - 0.145, contacts[-1][0], gate_y + 0.145)
    sheet.via1(contacts[0][0], gate_y)
    sheet.rect("m2", contacts[0][0] - 0.16, gate_y - 0.16, filter_right, gate_y + 0.16)
    sheet.label("m2", filter_right - 0.3, gate_y, "bias_fast")
    # the diode's two columns joined in li above the diffusion
    strap = bypass.y1 + 0.25
    for x in (bypass.sd[0], bypass.sd[-1]):
        sheet.rect("li", x - 0.085, bypass.y1 - 0.3, x + 0.085, strap + 0.2)
    sheet.rect("li", bypass.sd[0] - 0.085, strap, bypass.sd[-1] + 0.085, strap + 0.2)

    # bars, joined head to head in li, the first starting at the diode and the last ending at vbd
    bar_y = snap(bypass.y1 + 1.0 + 2.1)
    assert bar_y + BAR_L + 2.1 + 0.8 <= top - w_tap
    for index, x in enumerate(bar_x):
        sheet.resistor_bar(x, bar_y, BAR_W, BAR_L)
        if index + 1 < BARS:
            y0, y1 = (bar_y + BAR_L - 0.06, bar_y + BAR_L + 2.1) if index % 2 == 0 else (bar_y - 2.1, bar_y + 0.06)
            sheet.rect("li", x, y0, bar_x[index + 1] + BAR_W, y1)
    field = (bar_x[0], bar_y, bar_x[-1] + BAR_W, bar_y + BAR_L)
    sheet.rect("rpm", field[0] - 0.46, field[1] - 2.3, field[2] + 0.46, field[3] + 2.3)
    sheet.rect("npc", field[0] - 0.095, field[1] - 2.195, field[2] + 0.095, field[3] + 2.195)
    sheet.area("p", field[0] - 0.11, field[1] - 2.21, field[2] + 0.11, field[3] + 2.21)

    # end heads down to the switch on met1
    middle_y = (bypass.y0 + bypass.y1) / 2
    diode_x, vbd_x = bar_x[0] + BAR_W / 2, bar_x[-1] + BAR_W / 2
    for x in (diode_x, vbd_x):
        for y in (bar_y - 1.7, bar_y - 1.33, bar_y - 0.96):
            sheet.mcon(x, y)
        sheet.rect("m1", x - 0.145, middle_y - 0.145, x + 0.145, bar_y - 0.815)
    sheet.rect("m1", diode_x - 0.145, middle_y - 0.145, bypass.sd[0] + 0.145, middle_y + 0.145)

    # the diode from the mirror's output column on met2, up the first bar on met1
    diode_y = outputs[0]
    for x in (bus_x["diode"], diode_line_x, diode_x):
        sheet.via1(x, diode_y)
    sheet.rect("m2", bus_x["diode"] - 0.16, diode_y - 0.16, diode_x + 0.16, diode_y + 0.16)
    sheet.rect("m1", diode_x - 0.145, bar_y - 0.815, diode_x + 0.145, diode_y)
    bus_span["diode"].append(diode_y)

    # gate capacitors in lvt, sources and drains on the frame's right side
    gate_y0 = bar_y - 2.1
    gate_pitch = 2 * sd + GATE_L + 0.6
    assert gate_y0 + GATE_ROWS * gate_pitch - 0.6 + 0.3 <= top - w_tap
    gates = []
    for row in range(GATE_ROWS):
        unit = sheet.upright(gate_x, gate_y0 + row * gate_pitch, GATE_W, GATE_L, sd)
        sheet.lvt(Device(unit.x, unit.y, unit.x + unit.w, unit.y1, GATE_L, [], []))
        for y in (unit.source, unit.drain):
            sheet.rect("li", unit.li0, y - 0.085, filter_right - w_tap, y + 0.085)
        gates.append(sheet.upright_gate(unit))
    gate_column = unit.column
    sheet.rect("m1", gate_column - 0.115, middle_y, gate_column + 0.115, gates[-1][1])
    sheet.area("n", gate_x - 0.125, gate_y0 - 0.125, gate_x + GATE_W + 0.125, unit.y1 + 0.125)

    # vbd from the last bar and the switch back across the columns to its bus, and on to the
    # gate capacitors, on met2
    for x in (bypass.sd[1], vbd_x, bus_x["vbd"], gate_column):
        sheet.via1(x, middle_y)
    sheet.rect("m2", bus_x["vbd"] - 0.16, middle_y - 0.16, gate_column + 0.16, middle_y + 0.16)
    bus_span["vbd"].append(middle_y)

    # MIM over the bars and the gate capacitors, bottom plate on met3 to the frame on the right,
    # top plate from vbd on met4. Unrelated met3 keeps 1.34 um from the capacitor, so the via
    # stack sits below it.
    cap_x = field[0]
    cap_y = field[1]
    assert cap_x + CAP_W <= filter_right - w_tap - 0.2
    assert cap_y + CAP_L <= top - w_tap
    assert cap_y - 0.14 - 1.34 > middle_y + 0.25
    sheet.rect("capm", cap_x, cap_y, cap_x + CAP_W, cap_y + CAP_L)
    sheet.rect("m3", cap_x - 0.14, cap_y - 0.14, filter_right, cap_y + CAP_L + 0.14)
    for y in spread(cap_y, cap_y + CAP_L, 0.5, 10.0, 1.0):
        sheet.via2(filter_right - w_tap / 2, y)
        sheet.via1(filter_right - w_tap / 2, y)
    sheet.via2(vbd_x, middle_y)
    sheet.via3(vbd_x, middle_y)
    for x in (vbd_x - 0.2, vbd_x + 0.2):
        sheet.square("via3", x, cap_y + 0.34, 0.2)
    sheet.rect("m4", vbd_x - 0.365, middle_y - 0.25, vbd_x + 0.365, cap_y + 0.505)

    for net, ys in bus_span.items():
        sheet.rect("m1", bus_x[net] - 0.16, min(ys) - 0.16, bus_x[net] + 0.16, max(ys) + 0.16)
    return sheet


def draw_feedback():
    # sizes from cells/feedback.spice
    CF_W = 2.965
    CF_L = 2.965
    SWITCH_W = 2.4
    SWITCH_L = 0.15
    DUMMY_W = 1.03
    DUMMY_L = 0.225
    INV_NW = 0.42
    INV_NL = 0.15
    INV_PW = 0.84
    INV_PL = 0.22

    sheet = Sheet("feedback")
    w_tap = TAP_WIDTH

    # the switch on one diffusion (out | rst | inn) and the dummy on its own (inn | rst_b | inn),
    # x = 0 on the switch's inn column. Every licon row sits 0.08 um from its gate, so rst and
    # rst_b face inn at the same distance on poly, li and met1.
    gap = 0.08
    edge = 0.125
    rst_x = -0.085 - gap - SWITCH_L / 2
    out_x = rst_x - SWITCH_L / 2 - gap - 0.085
    out_left = out_x - edge
    dummy_left = edge + 0.27
    near_x = dummy_left + edge
    rst_b_x = near_x + 0.085 + gap + DUMMY_L / 2
    far_x = rst_b_x + DUMMY_L / 2 + gap + 0.085
    far_right = far_x + edge
    # rst_b's head, its line and the inverter's drains sit on the grid point nearest the gate's centre
    rst_b_line = snap(rst_b_x)

    # every source and drain contacted along its whole width
    sheet.rect("diff", out_left, 0, edge, SWITCH_W)
    sheet.rect("diff", dummy_left, 0, far_right, DUMMY_W)
    sheet.lvtn.insert(sheet.box(out_left - 0.18, -0.18, far_right + 0.18, SWITCH_W + 0.18).to_itype(sheet.layout.dbu))
    sheet.contact_column(out_x, 0, SWITCH_W, metal=False)
    for x, top in ((0, SWITCH_W), (near_x, DUMMY_W), (far_x, DUMMY_W)):
        sheet.contact_column(x, 0, top)

    # gates, each with its head straight below it
    head_y = -0.45
    # The switch's poly runs on past its diffusion beside the inn column's li and met1, at the
    # distances of the gate, so that rst carries more coupling onto inn than rst_b. The length
    # of that run centres the release charge over the corners (feedback_injection in core.toml).
    reach = 1.35
    sheet.rect("poly", rst_x - SWITCH_L / 2, head_y, rst_x + SWITCH_L / 2, SWITCH_W + reach)
    sheet.rect("li", -0.085, SWITCH_W / 2, 0.085, SWITCH_W + reach)
    sheet.rect("poly", rst_b_x - DUMMY_L / 2, head_y, rst_b_x + DUMMY_L / 2, DUMMY_W + 0.13)
    for x in (rst_x, rst_b_line):
        sheet.poly_contact(x, head_y)
        sheet.via1(x, head_y)

    # inn strap over the three columns, well above the switch's poly end, two cuts to met2
    strap_y = SWITCH_W + reach + 0.56
    riser_x = snap(near_x + 0.03)
    for x in (0, near_x, far_x):
        sheet.rect("m1", x - 0.115, DUMMY_W / 2, x + 0.115, strap_y + 0.16)
    sheet.rect("m1", -0.115, strap_y - 0.16, far_x + 0.115, strap_y + 0.16)
    for x in (riser_x - 0.2, riser_x + 0.2):
        sheet.via1(x, strap_y)
    sheet.rect("m2", riser_x - 0.36, strap_y - 0.16, riser_x + 0.36, strap_y + 0.16)

    # The switch and its dummy sit in a p-well of their own, tied to vref by a p-tap ring.
    # The summing node's n+ junctions then see no bias, and their leakage at 105 C no longer
    # ramps the output.
    ring_left = out_left - 0.45 - w_tap
    ring_right = far_right + 0.45 + w_tap
    p_bottom = head_y - 0.75 - w_tap
    p_top = strap_y + 0.46 + w_tap
    sheet.tap_ring("p", ring_left, p_bottom, ring_right, p_top)

    # deep n-well under the p-well, closed by an n-well ring on vdd: the ring reaches 0.4 um
    # beyond the deep n-well and 1.03 um inside it, and keeps 0.4 um from the p-taps
    hole = (ring_left - 0.4, p_bottom - 0.4, ring_right + 0.4, p_top + 0.4)
    deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    # the inverter's pfet sits in the ring's lower side, with the n-tap below it, and both
    # inverter devices have their drains under rst_b's head
    shift = rst_b_line - 0.325
    pfet = sheet.mos(shift - INV_PL / 2 - 0.43, hole[1] - 0.45 - INV_PW, INV_PW, INV_PL, sd=0.43)
    sheet.area("p", pfet.x0 - 0.125, pfet.y0 - 0.125, pfet.x1 + 0.125, pfet.y1 + 0.125)
    _, p_gate_y = sheet.gate_contact(pfet, 0, above=False, offset=0.4)
    n_tap_bottom = p_gate_y - 0.165 - 0.3 - w_tap
    well = (deep[0] - 0.4, n_tap_bottom - 0.3, deep[2] + 0.4, deep[3] + 0.4)
    # the deep n-well reaches down past the pfet, since p+ diffusion may not straddle its edge
    deep = (deep[0], pfet.y0 - 0.3, deep[2], deep[3])
    sheet.rect("dnwell", *deep)
    sheet.rect("nwell", well[0], well[1], well[2], hole[1])
    sheet.rect("nwell", well[0], hole[3], well[2], well[3])
    sheet.rect("nwell", well[0], hole[1], hole[0], hole[3])
    sheet.rect("nwell", hole[2], hole[1], well[2], hole[3])
    n_ring = (well[0] + 0.3, n_tap_bottom, well[2] - 0.3, well[3] - 0.3)
    sheet.tap_frame("n", *n_ring)

    # the inverter's nfet below the n-well, on the substrate
    nfet = sheet.mos(shift - 0.575, well[1] - 0.4 - INV_NW, INV_NW, INV_NL, sd=0.5)
    sheet.area("n", nfet.x0 - 0.125, nfet.y0 - 0.125, nfet.x1 + 0.125, nfet.y1 + 0.125)
    _, n_gate_y = sheet.gate_contact(nfet, 0, above=False, offset=0.4)

    # substrate p-tap ring on vss round the whole block
    outer = (well[0] - 0.4 - w_tap, n_gate_y - 0.165 - 0.3 - w_tap, well[2] + 0.4 + w_tap, well[3] + 0.4 + w_tap)
    sheet.tap_frame("p", *outer)

    # sources to their rings: the nfet's to the vss ring, the pfet's to the vdd ring
    for device, gate_y, rail in ((nfet, n_gate_y, outer[0]), (pfet, p_gate_y, n_ring[0])):
        source, drain = device.sd
        middle = (device.y0 + device.y1) / 2
        sheet.rect("li", rail + w_tap / 2, middle - 0.085, source, middle + 0.085)
        sheet.rect("m1", rst_x, gate_y - 0.145, device.gates[0], gate_y + 0.145)
        sheet.via1(rst_x, gate_y)
        sheet.via1(drain, middle)

    # rst up the left line from the nfet's gate, rst_b up the right one from the nfet's drain,
    # with a vss line from the substrate ring between them
    sheet.rect("m2", rst_x - 0.16, n_gate_y, rst_x + 0.16, head_y)
    sheet.rect("m2", rst_b_line - 0.16, (nfet.y0 + nfet.y1) / 2, rst_b_line + 0.16, head_y)
    sheet.label("m2", rst_x, (n_gate_y + p_gate_y) / 2, "rst")
    shield_x = snap((rst_x + rst_b_line) / 2)
    sheet.rect("m2", shield_x - 0.1, outer[1] + w_tap / 2, shield_x + 0.1, head_y)
    sheet.via1(shield_x, outer[1] + w_tap / 2)

    # out from the middle of its column to the capacitor's bottom plate on met3, two cuts a layer.
    # The column has no met1 along it, which would add 0.1 fF from inn to out.
    stack_y = outer[3] + 0.45
    cap_bottom = stack_y + 0.25 + 1.4
    cap_left = snap((ring_left + ring_right - CF_W) / 2)
    plate = (cap_left - 0.14, cap_bottom - 0.14, cap_left + CF_W + 0.14, cap_bottom + CF_L + 0.14)
    out_y = SWITCH_W / 2
    for y in (out_y - 0.2, out_y + 0.2):
        sheet.mcon(out_x, y)
        sheet.via1(out_x, y)
        sheet.via2(out_x, y)
    sheet.rect("m1", out_x - 0.16, out_y - 0.36, out_x + 0.16, out_y + 0.36)
    sheet.rect("m2", out_x - 0.185, out_y - 0.385, out_x + 0.185, out_y + 0.385)
    sheet.rect("m3", out_x - 0.25, out_y - 0.45, out_x + 0.1, plate[1] + 0.2)
    sheet.rect("m3", *plate)
    sheet.label("m3", out_x, (p_top + plate[1]) / 2, "out")

    # inn riser between vss shields, tied to the substrate ring, then two cuts to met3 and met4,
    # and met4 to two vias on the top plate
    sheet.rect("m2", riser_x - 0.16, strap_y, riser_x + 0.16, stack_y)
    for x in (riser_x - 0.2, riser_x + 0.2):
        sheet.via2(x, stack_y)
        sheet.via3(x, stack_y)
    sheet.rect("m2", riser_x - 0.385, stack_y - 0.185, riser_x + 0.385, stack_y + 0.185)
    for x in (riser_x - 0.6, riser_x + 0.6):
        sheet.rect("m2", x - 0.07, strap_y + 0.3, x + 0.07, stack_y + 0.25)
        sheet.via1(x, outer[3] - w_tap / 2)
    # a full met4 plate over capm adds inn to out coupling in parallel with Cf,
    # so the top plate is contacted by two vias at its near edge instead
    sheet.rect("capm", cap_left, cap_bottom, cap_left + CF_W, cap_bottom + CF_L)
    for x in (riser_x - 0.2, riser_x + 0.2):
        sheet.square("via3", x, cap_bottom + 0.34, 0.2)
    sheet.rect("m4", riser_x - 0.45, stack_y - 0.25, riser_x + 0.45, cap_bottom + 0.505)
    sheet.label("m4", riser_x, stack_y, "inn")

    sheet.label("m1", ring_left + w_tap / 2, (p_bottom + p_top) / 2, "vref")
    sheet.label("m1", n_ring[0] + w_tap / 2, (n_ring[1] + n_ring[3]) / 2, "vdd")
    sheet.label("m1", outer[0] + w_tap / 2, (outer[1] + outer[3]) / 2, "vss")
    return sheet


def draw_ota():
    # an island is one diffusion with its nets in order, source or drain and gate alternating.
    # Dummies share a diffusion only where it ends on the body supply; elsewhere they sit on
    # their own with every terminal on the supply, so LVS drops them as shorted devices.
    def island(w, l, nets, lvt=False, sd=0.5):
        return {"w": w, "l": l, "nets": nets.split(), "lvt": lvt, "sd": sd}

    def dummy(w, l, net, lvt=False, sd=0.5):
        return island(w, l, " ".join([net] * 3), lvt, sd)

    def space(width):
        return island(0, 0, "", sd=width)

    def length(item):
        count = len(item["nets"]) // 2
        return (count + 1) * item["sd"] + count * item["l"]

    def shared(source, pairs):
        # finger pairs around a common drain, sources between the pairs
        nets = [source]
        for gate, drain in pairs:
            nets += [gate, drain, gate, source]
        return " ".join(nets)

    # vbn mirror: xref, xbp, xbc and xbt in 3/8 finger pairs
    bank = ["iref"] * 5 + ["vbp"] * 5 + ["vbpc"] * 5 + ["boost_tail"] * 4
    bank = [island(3, 8, shared("vss", [("vbn", net) for net in bank[start:end]]))
            for start, end in ((0, 3), (3, 6), (6, 9), (9, 12), (12, 15), (15, 17), (17, 19))]

    # input quad (xina on A, xinb on B) over the two halves of xtail, with the nfet cascode mirror (ABBA)
    # below and the input cascodes (ABBA), boost pair (ABBA) and bias diodes above
    tail = island(23.25, 4, shared("vss", [("vbn", "tail")] * 2))
    lower = [
        dummy(16.8, 0.5, "vss", True), island(16.8, 0.5, "drain_a inp tail inn drain_b inn tail inp drain_a", True),
        dummy(16.8, 0.5, "vss", True), tail,
        dummy(5, 1, "vss"), island(5, 1, "sinka vbnc mir"), island(5, 1, "sinkb vbnc out vbnc sinkb"),
        island(5, 1, "mir vbnc sinka"), dummy(5, 1, "vss"),
    ]
    cascode = lambda nets: island(6, 0.25, nets, True, 0.6)
    upper = [
        dummy(16.8, 0.5, "vss", True), island(16.8, 0.5, "drain_b inn tail inp drain_a inp tail inn drain_b", True),
        dummy(16.8, 0.5, "vss", True), tail, island(10, 2, "vss cascode_foot cascode_foot"),
        dummy(6, 0.25, "vss", True, 0.6), cascode("drain_a vbnc fold_a"), cascode("drain_b vbnc fold_b"),
        cascode("fold_b vbnc drain_b"), cascode("fold_a vbnc drain_a"), dummy(6, 0.25, "vss", True, 0.6),
        # the wider source and drain leave room for a second via1 beside each gate stub
        dummy(0.5, 1, "vss", sd=0.6),
        island(0.5, 1, "boost_ref fold_a boost_tail fold_b vg_cpb fold_b boost_tail fold_a boost_ref", sd=0.6),
        dummy(0.5, 1, "vss", sd=0.6),
        island(10, 1, shared("cascode_foot", [("vbnc", "vbnc")] * 3)),
    ]

    # pfet cascodes (ABBA of finger pairs) with the boost capacitor, cascode bias and boost load, all lvt,
    # then the folding sources in two equal rows (AABBBBAA twice, a dummy at each end) and the vbp branches.
    # Two rows with a tap rung between them keep every source within the latch-up distance of a tap.
    pfet_cascode = lambda nets: island(9, 0.75, nets, True)
    cascodes = [
        island(10, 4, "vdd vg_cpb vdd vg_cpb vdd vg_cpb vdd", True), space(8.2),
        dummy(9, 0.75, "vdd", True), pfet_cascode("fold_a vbpc mir vbpc fold_a"),
        pfet_cascode("fold_b vg_cpb out vg_cpb fold_b"), pfet_cascode("fold_b vg_cpb out vg_cpb fold_b"),
        pfet_cascode("fold_a vbpc mir vbpc fold_a"), dummy(9, 0.75, "vdd", True),
        island(4, 2, "vdd vbpc vbpc", True), dummy(4, 1, "vdd", True),
        island(4, 1, "boost_ref boost_ref vdd boost_ref vg_cpb", True), dummy(4, 1, "vdd", True),
    ]
    folds = ["fold_a", "fold_b", "fold_b", "fold_a"] * 2
    branches = island(16, 1.75, shared("vdd", [("vbp", "vbp"), ("vbp", "vbnc")]))
    sources = island(17.25, 1.75, "vdd vdd " + shared("vdd", [("vbp", net) for net in folds]) + " vdd vdd")

    # mirror sinks (ABBA), placed beside the last xbt pairs because in the quad's strip their 4 um
    # gates and dummies would set the width of every ring
    sinks = [dummy(0.75, 4, "vss"), island(0.75, 4, "sinka mir vss mir sinkb mir vss mir sinka"), dummy(0.75, 4, "vss")]

    # rings from the bottom, channels of tracks and strips of islands alternating; "tap" is a tap rung.
    # a net listed twice in a channel takes its lower track from the strip below and its upper one from above.
    # fold_a and fold_b change places between channels to even out their stub lengths and neighbours.
    # out is the lowest track above the pfet cascodes, where its second via1 fits on the stub
    RINGS = [
        ("p", [["vss", "vbn"], [bank[0]], ["iref", "vbp", "vbn"], [bank[1]], ["vss", "vbn"], [bank[2]],
               ["vbp", "vbpc", "tap"], [bank[3]], ["vss", "vbn"], [bank[4]], ["vbpc", "boost_tail"], [bank[5]],
               ["vss", "vbn"], [bank[6]] + sinks, ["boost_tail", "sinka", "mir", "sinkb"]]),
        ("p", [["sinka", "sinkb", "mir", "out", "vbnc", "drain_a", "drain_b", "vss", "tap"], lower,
               ["inp", "inn", "tail", "tap", "vbn", "inn", "inp"], upper,
               ["tap", "vss", "drain_a", "drain_b", "fold_a", "vss", "fold_b", "vbnc", "cascode_foot", "boost_tail",
                "boost_ref", "vg_cpb"]]),
        ("n", [["fold_b", "vdd", "fold_a"], cascodes,
               ["out", "mir", "vbpc", "vg_cpb", "boost_ref", "fold_a", "vdd", "fold_b", "tap"],
               [space(length(branches)), sources], ["tap", "vbp", "fold_b", "vdd", "fold_a"], [branches, sources],
               ["tap", "vdd", "vbp", "vbnc"]]),
    ]
    # x of the met3 trunk of every net with tracks in more than one channel
    TRUNKS = {
        "inp": -28.2, "inn": -27.4, "drain_b": -24.8, "drain_a": -23.2, "vbp": -17.0, "vbnc": -13.0, "mir": -1.6,
        "out": 0.0, "fold_a": 2.4, "sinka": 3.2, "sinkb": 4.8, "fold_b": 5.6, "vbpc": 11.0, "boost_ref": 12.6,
        "boost_tail": 14.8, "vg_cpb": 17.0, "vbn": 20.0,
    }
    PAIRS = [("fold_a", "fold_b"), ("drain_a", "drain_b")]
    # nets with two cuts at every layer change, and the side of the trunk that takes the second via2.
    # inp follows inn so the pair stays alike
    CRITICAL = {"inp": -0.4, "inn": 0.4, "out": 0.4, "fold_a": 0.4, "fold_b": -0.4}
    # vdd shield trunks and their second via2: one between out and fold_a, its mirror image right of fold_b
    SHIELDS = {1.2: -0.4, 6.8: 0.4}
    PORTS = ["vdd", "vss", "iref", "inp", "inn", "out", "fold_a", "fold_b", "vbn"]

    sheet = Sheet("ota")
    w_tap = TAP_WIDTH
    pitch = 0.6

    def place(strip):
        # x of each island from the left end of the ring, wider gaps where lvt changes
        xs, x = [], 0.0
        for index, item in enumerate(strip):
            if index:
                x += 0.4 if item["lvt"] == strip[index - 1]["lvt"] else 0.6
            xs.append(x)
            x += length(item)
        return xs, x

    placed = [[place(element) if index % 2 else None for index, element in enumerate(ring)] for _, ring in RINGS]
    inner = snap(max(width for ring in placed for _, width in filter(None, ring)) / 2 + 0.5)
    outer = inner + w_tap

    def slots(entries, start):
        # a rung takes half a pitch more on each side than a track
        ys, y = [], start
        for index, net in enumerate(entries):
            if index:
                y += pitch
            if net == "tap":
                y += 0.15 if index == 0 else 0.3
            ys.append(snap(y))
            if net == "tap":
                y += 0.15 if index == len(entries) - 1 else 0.3
        return ys, y

    tracks = {}
    stubs = []

    def track(channel, net, lowest):
        found = [entry for entry in channel if entry[0] == net]
        return (found[0] if lowest else found[-1]) if found else None

    def stub(x, y0, y1, net):
        # met1 from a contact to its track; stubs of two nets must not meet
        low, high = min(y0, y1) - 0.16, max(y0, y1) + 0.16
        for other in stubs:
            assert other[3] == net or abs(other[0] - x) > 0.415 or other[2] < low or other[1] > high, (net, other)
        stubs.append((x, low, high, net))
        sheet.rect("m1", x - 0.115, min(y0, y1), x + 0.115, max(y0, y1))
        sheet.via1(x, y1)

    def via2_row(xs, y):
        # one met2 pad under the row, or the pads' overhang beside the track leaves notches
        for x in xs:
            sheet.via2(x, y)
        sheet.rect("m2", min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)

    def second_contact(x, y, direction):
        # on the stub's side, joined to the first on poly, li and met1
        far = y + 0.36 * direction
        sheet.poly_contact(x, far)
        sheet.rect("poly", x - 0.165, y, x + 0.165, far)
        sheet.rect("li", x - 0.165, y, x + 0.165, far)
        sheet.rect("m1", x - 0.145, y, x + 0.145, far)

    y = 0.0
    for number, ((kind, ring), places) in enumerate(zip(RINGS, placed)):
        bottom = y
        y += w_tap + 0.5
        for index, element in enumerate(ring):
            if index % 2 == 0:
                if (number, index) not in tracks:
                    ys, _ = slots(element, y)
                    tracks[number, index] = [[net, ty, []] for net, ty in zip(element, ys)]
                last = tracks[number, index][-1]
                y = last[1] + (0.15 if last[0] == "tap" else 0) + (0.5 if index == len(ring) - 1 else 0.8)
                continue
            height = max(item["w"] for item in element)
            below = tracks[number, index - 1]
            ys, _ = slots(ring[index + 1], y + height + 0.8)
            above = tracks[number, index + 1] = [[net, ty, []] for net, ty in zip(ring[index + 1], ys)]
            for x, item in zip(places[index][0], element):
                nets = item["nets"]
                if not nets:
                    continue
                device = sheet.mos(x - inner + 0.5, y + (height - item["w"]) / 2, item["w"], item["l"],
                                   fingers=len(nets) // 2, sd=item["sd"])
                if item["lvt"]:
                    sheet.lvt(device)
                for column, net in enumerate(nets):
                    entry = track(below, net, False) or track(above, net, True)
                    assert entry, net
                    if column % 2:
                        xc, yc = sheet.gate_contact(device, column // 2, above=entry in above)
                        if net in CRITICAL:
                            second_contact(xc, yc, 1 if entry in above else -1)
                    else:
                        xc, yc = device.sd[column // 2], (device.y0 + device.y1) / 2
                    stub(xc, yc, entry[1], net)
                    entry[2].append(xc)

        # rungs, and the ring's own supply tracks landing on both of its sides
        supply = {"p": "vss", "n": "vdd"}[kind]
        for (owner, _), channel in tracks.items():
            for net, ty, xs in channel:
                if owner == number and net == "tap":
                    sheet.tap_strip(kind, -outer, ty - w_tap / 2, outer, ty + w_tap / 2, metal=False, skip=w_tap + 0.2)
                if owner == number and net == supply:
                    for x in (-outer + w_tap / 2, outer - w_tap / 2):
                        sheet.via1(x, ty)
                        xs.append(x)
        top = y + w_tap
        sheet.tap_ring(kind, -outer, bottom, outer, top)
        sheet.label("m1", -outer + w_tap / 2, (bottom + top) / 2, supply)
        if number + 1 < len(RINGS):
            # rings of one kind share their tap strip
            following = RINGS[number + 1][0]
            y = top - w_tap if following == kind else top + 0.6

    # xstrap between the iref and vbn tracks, left of the vbn mirror. Magic extracts poly under
    # the poly.short marker (66/15) as res_generic_po, and the kit's KLayout deck leaves it alone.
    strap_x = -outer - 0.75
    channel = [channel for channel in tracks.values() if track(channel, "iref", True)][0]
    ends = []
    for net in ("iref", "vbn"):
        _, end, xs = track(channel, net, True)
        sheet.poly_contact(strap_x, end)
        sheet.via1(strap_x, end)
        xs.append(strap_x)
        ends.append(end)
    middle = sum(ends) / 2
    sheet.rect("poly", strap_x - 0.165, min(ends), strap_x + 0.165, max(ends))
    sheet.rect("polyshort", strap_x - 0.165, middle - 0.165, strap_x + 0.165, middle + 0.165)
    iref = track(channel, "iref", True)
    iref[2].append(-outer - 1.5)
    sheet.label("m2", -outer - 1.5, iref[1], "iref")

    # second via1 at each stub end of a critical net, beside it along the track where that is clear,
    # else on the stub itself
    def clear_of_stubs(x, y, net):
        return all(other[3] == net or abs(other[0] - x) >= 0.46 or other[2] < y - 0.3 or other[1] > y + 0.3
                   for other in stubs)

    on_stub = []
    for channel in tracks.values():
        for net, ty, xs in channel:
            if net not in CRITICAL:
                continue
            for x in sorted(set(xs)):
                toward = 1 if TRUNKS[net] > x else -1
                for side in (toward, -toward):
                    beside = x + 0.32 * side
                    if clear_of_stubs(beside, ty, net) and all(abs(cut - beside) >= 0.32 or cut == x for cut in xs):
                        sheet.via1(beside, ty)
                        xs.append(beside)
                        break
                else:
                    below = any(other[3] == net and other[0] == x and abs(other[2] - 0.16 - ty) < 0.01
                                for other in stubs)
                    on_stub.append((channel, net, x, ty - 0.32 if below else ty + 0.32))

    # met2 tracks out to their trunks; the tracks of a pair are mirror images in their channel
    def trunk_ends(net):
        if net not in TRUNKS:
            return []
        return [TRUNKS[net], TRUNKS[net] + CRITICAL[net]] if net in CRITICAL else [TRUNKS[net]]

    spans = {}
    for channel in tracks.values():
        for entry in channel:
            ends = entry[2] + trunk_ends(entry[0])
            if entry[0] != "tap":
                spans[id(entry)] = [min(ends), max(ends)]
        for first, second in PAIRS:
            a, b = track(channel, first, True), track(channel, second, True)
            if a and b:
                a, b = spans[id(a)], spans[id(b)]
                axis = min(a[0], b[0]) + max(a[1], b[1])
                a[:], b[:] = ([min(a[0], axis - b[1]), max(a[1], axis - b[0])],
                              [min(b[0], axis - a[1]), max(b[1], axis - a[0])])

    for channel, net, x, y in on_stub:
        assert clear_of_stubs(x, y, net), (net, x, y)
        for other in channel:
            if other[0] not in (net, "tap") and abs(other[1] - y) < 0.62:
                x0, x1 = spans[id(other)]
                assert x < x0 - 0.49 or x > x1 + 0.49, (net, x, y, other[0])
        sheet.via1(x, y)

    reach = {}
    for channel in tracks.values():
        for entry in channel:
            net, ty, _ = entry
            if net == "tap":
                continue
            x0, x1 = spans[id(entry)]
            sheet.rect("m2", x0 - 0.16, ty - 0.16, x1 + 0.16, ty + 0.16)
            # via pads of one net closer than their spacing are joined
            xs = sorted(entry[2])
            for left, right in zip(xs, xs[1:]):
                if right - left < 0.8:
                    sheet.rect("m1", left, ty - 0.16, right, ty + 0.16)
            if net in TRUNKS:
                via2_row(trunk_ends(net), ty)
                reach.setdefault(net, []).append(ty)
    for net, ys in reach.items():
        sheet.rect("m3", TRUNKS[net] - 0.2, min(ys) - 0.25, TRUNKS[net] + 0.2, max(ys) + 0.25)
        if net in PORTS:
            sheet.label("m3", TRUNKS[net], (min(ys) + max(ys)) / 2, net)

    # shields over the whole length of the folding trunks, tied to every vdd track they cross
    low = min(reach["fold_a"] + reach["fold_b"]) - 0.25
    high = max(reach["fold_a"] + reach["fold_b"]) + 0.25
    ties = [ty for channel in tracks.values() for net, ty, _ in channel if net == "vdd" and low < ty < high]
    for x, side in SHIELDS.items():
        sheet.rect("m3", x - 0.2, low, x + 0.2, high)
        for ty in ties:
            via2_row([x, x + side], ty)
    return sheet


def draw_core(leaves):
    # the three leaves placed in one cell, with the nets between them strapped by hand
    sheet = Sheet("core")
    layout = sheet.layout

    def place(name, transform):
        leaf = leaves[name]
        cell = layout.create_cell(name)
        cell.copy_tree(leaf.top)
        sheet.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        ports = {}
        for layer, (number, datatype) in TEXTS.items():
            for shape in leaf.top.shapes(leaf.layout.layer(number, datatype)).each():
                point = transform * db.DPoint(shape.dtext.x, shape.dtext.y)
                ports[shape.dtext.string] = (layer, point.x, point.y)
        return ports

    # the OTA where it was drawn, Cf at its left beside the inn trunk, the DAC above it
    # mirrored, so that its folding outputs face the OTA's folding trunks
    ota = place("ota", db.DTrans(0, 0))
    feedback_x, feedback_y = -39.2, 66.1
    feedback = place("feedback", db.DTrans(feedback_x, feedback_y))
    dac_x, dac_y = -35.78, 267.6
    dac = place("trim_dac", db.DTrans(db.DTrans.M0, db.DVector(dac_x, dac_y)))

    # inn: Cf's riser on met4 straight across to the OTA's inn trunk
    sheet.rect("m4", feedback_x + 0.1, 74.12, -27.15, 74.82)
    sheet.rect("m4", -27.65, 73.97, -27.15, 74.97)
    for y in (74.22, 74.72):
        sheet.via3(-27.4, y)
    sheet.label("m4", -31.0, 74.47, "inn")

    # out: up from Cf's bottom plate, round the OTA's left side on met4 and in along the gap
    # between the OTA's p-well and n-well rings, which holds only supply taps
    plate_top = feedback_y + 13.025
    sheet.rect("m3", feedback_x - 0.2, plate_top - 0.1, feedback_x + 0.8, plate_top + 1.3)
    for x in (feedback_x + 0.05, feedback_x + 0.55):
        sheet.via3(x, plate_top + 0.9)
    sheet.rect("m4", feedback_x - 0.2, plate_top + 0.65, feedback_x + 0.8, 109.78)
    sheet.rect("m4", feedback_x - 0.2, 109.38, 0.25, 109.78)
    sheet.rect("m4", -0.25, 108.8, 0.25, 110.1)
    for y in (109.1, 109.7):
        sheet.via3(0, y)
    sheet.label("m4", -20.0, 109.58, "out")

    # vref: the switch well's tap ring to the OTA's inp trunk on met3
    vref_x, vref_y = feedback_x + 1.5, feedback_y - 1.405
    sheet.via1(vref_x, vref_y)
    sheet.via2(vref_x, vref_y)
    sheet.rect("m3", vref_x - 0.25, vref_y - 0.25, -27.95, vref_y + 0.25)
    sheet.rect("m3", -28.45, vref_y - 0.25, -27.95, 72.3)
    sheet.label("m3", -31.0, vref_y, "vref")

    # supplies: the substrate rings bridged on met1, the switch well's n-well ring up to a vdd track
    # of the OTA's pfet ring
    sheet.rect("m1", -34.8, 62.0, -33.1, 62.6)
    sheet.via1(feedback_x - 2.79, feedback_y + 1.07)
    sheet.rect("m2", feedback_x - 2.95, feedback_y + 1.07, feedback_x - 2.63, 111.55)
    sheet.rect("m2", feedback_x - 2.95, 111.23, -33.0, 111.55)

    # the DAC's supplies: vdd down a met3 line from its port to the OTA's pfet ring, its substrate ring
    # down the OTA's right side to the end of a vss track of the OTA
    vdd_x = dac["vdd"][1]
    sheet.via2(vdd_x, dac_y - 44.0)
    sheet.rect("m3", vdd_x - 0.25, 174.2, vdd_x + 0.25, dac_y - 44.0)
    sheet.via2(vdd_x, 174.45)
    sheet.rect("m2", vdd_x - 0.16, 172.345, vdd_x + 0.16, 174.45)
    sheet.via1(vdd_x, 172.345)
    sheet.via1(34.2, dac_y - 92.535)
    sheet.rect("m2", 34.04, 102.21, 34.36, dac_y - 92.535)
    sheet.rect("m2", 33.0, 102.21, 34.36, 102.53)

    # folding nodes: the DAC's met3 outputs down to the OTA's trunks, each with the same jog,
    # at the x where each leaf labels the net
    for net in ("fold_a", "fold_b"):
        trunk, line = ota[net][1], dac[net][1]
        sheet.rect("m3", line - 0.25, 159.75, line + 0.25, dac_y - 91.0)
        sheet.rect("m3", min(trunk, line) - 0.25, 159.75, max(trunk, line) + 0.25, 160.25)
        sheet.rect("m3", trunk - 0.25, 148.0, trunk + 0.25, 160.25)
        sheet.label("m3", trunk, 155.0, net)

    # vbn: the DAC's met3 input across the gap between the cells and down to the OTA's mirror trunk
    vbn_x, trunk = dac["vbn"][1], ota["vbn"][1]
    sheet.rect("m3", vbn_x - 0.25, 173.35, vbn_x + 0.25, dac_y - 91.0)
    sheet.rect("m3", vbn_x - 0.25, 173.35, trunk + 0.25, 173.85)
    sheet.rect("m3", trunk - 0.25, 75.0, trunk + 0.25, 173.85)
    sheet.label("m3", trunk, 120.0, "vbn")

    # ports with no strap, labelled where their leaf labels them
    for ports, names in ((ota, ("iref", "vdd", "vss")), (feedback, ("rst",)),
                         (dac, ("bias_fast", "trim4", "trim3", "trim2", "trim1", "trim0"))):
        for name in names:
            layer, x, y = ports[name]
            sheet.label(layer, x, y, name)
    return sheet


DRAWINGS = (draw_trim_dac, draw_feedback, draw_ota)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    leaves = {}
    for draw in DRAWINGS:
        leaf = draw()
        leaf.write(folder)
        leaves[leaf.name] = leaf
    draw_core(leaves).write(folder)


if __name__ == "__main__":
    main()
