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
    "capm": (89, 44),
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


class Sheet:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.taps = {"n": db.Region(), "p": db.Region()}
        self.areas = {"n": db.Region(), "p": db.Region()}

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

    def gate_contact(self, device, index, above, offset=0.33):
        # poly from the gate end to a contact beyond the diffusion
        x = device.gates[index]
        y = device.y1 + offset if above else device.y0 - offset
        self.rect("poly", x - device.l / 2, device.y1 if above else device.y0, x + device.l / 2, y)
        self.poly_contact(x, y)
        return x, y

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

    def tap_ring(self, kind, x0, y0, x1, y1, metal="lrbt"):
        # outer edges given; the inside becomes a device area of the other kind
        w = TAP_WIDTH
        self.tap_strip(kind, x0, y0, x1, y0 + w, "b" in metal)
        self.tap_strip(kind, x0, y1 - w, x1, y1, "t" in metal)
        self.tap_strip(kind, x0, y0, x0 + w, y1, "l" in metal, skip=w + 0.1)
        self.tap_strip(kind, x1 - w, y0, x1, y1, "r" in metal, skip=w + 0.1)
        self.area("n" if kind == "p" else "p", x0 + w, y0 + w, x1 - w, y1 - w)
        if kind == "n":
            self.rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def draw_trim_dac():
    # sizes from cells/trim_dac.spice
    UNIT_W = 3.0
    UNIT_L = 8.0
    SWITCH_W = [0.5, 0.5, 0.5, 1.0, 1.0]
    SWITCH_L = 0.15
    INV_NW = 0.42
    INV_PW = 0.84
    INV_L = 0.15

    # bit of every unit, bottom row first, D for a grounded dummy: bit 0 sits at the centre
    # and every other unit has its partner mirrored through the centre
    UNIT_MAP = [
        "DDDDDDDDDDDDD",
        "D44434234344D",
        "DD432101234DD",
        "D44343243444D",
        "DDDDDDDDDDDDD",
    ]
    rows, columns = len(UNIT_MAP), len(UNIT_MAP[0])
    bits = {(row, column): None if char == "D" else int(char)
            for row, line in enumerate(UNIT_MAP) for column, char in enumerate(line)}
    for bit in range(5):
        places = [place for place, value in bits.items() if value == bit]
        assert len(places) == 2 ** bit
        assert all(bits[rows - 1 - row, columns - 1 - column] == bit for row, column in places)

    sheet = Sheet("trim_dac")
    w_tap = TAP_WIDTH
    sd = 0.35
    height = 2 * sd + UNIT_L
    pitch_x = UNIT_W + 1.0
    tracks = ["vbn", "tail0", "tail1", "tail2", "tail3", "tail4"]
    pitch_y = snap(height + 0.46 + 0.6 * len(tracks) + 0.4 + w_tap + 0.3)

    def track_y(row, net):
        return row * pitch_y + height + 0.46 + 0.6 * tracks.index(net)

    # unit array
    taps = {}
    for (row, column), bit in sorted(bits.items()):
        x, y = column * pitch_x, row * pitch_y
        sheet.rect("diff", x, y, x + UNIT_W, y + height)
        sheet.rect("poly", x - 0.45, y + sd, x + UNIT_W + 0.13, y + sd + UNIT_L)

        # source row joins the tap rung below, drain row on top
        strip = spread(x, x + UNIT_W, 0.17, 0.17, 0.06)
        li0, li1 = strip[0] - 0.165, strip[-1] + 0.165
        source_y, drain_y = y + sd / 2, y + sd + UNIT_L + sd / 2
        for yc in (source_y, drain_y):
            for xc in strip:
                sheet.square("licon", xc, yc, 0.17)
            sheet.rect("li", li0, yc - 0.085, li1, yc + 0.085)
        sheet.rect("li", li0, y - 0.3 - w_tap / 2, li1, source_y)

        # gate contacts down the left side
        gate = spread(y + sd, y + sd + UNIT_L, 0.17, 0.17, 0.1)
        for yc in gate:
            sheet.square("licon", x - 0.285, yc, 0.17)
        sheet.rect("npc", x - 0.47, gate[0] - 0.185, x - 0.1, gate[-1] + 0.185)
        sheet.rect("li", x - 0.37, gate[0] - 0.165, x - 0.2, gate[-1] + 0.165)

        if bit is None:
            sheet.rect("li", x - 0.37, source_y - 0.085, x - 0.2, drain_y + 0.085)
            sheet.rect("li", x - 0.37, source_y - 0.085, li0 + 0.2, source_y + 0.085)
            sheet.rect("li", x - 0.37, drain_y - 0.085, li0 + 0.2, drain_y + 0.085)
            continue

        mcons = spread(gate[0] - 0.165, gate[-1] + 0.165, 0.17, 0.19, 0.0)
        for yc in mcons:
            sheet.square("mcon", x - 0.285, yc, 0.17)
        sheet.rect("m1", x - 0.4, mcons[0] - 0.145, x - 0.17, track_y(row, "vbn"))
        sheet.via1(x - 0.285, track_y(row, "vbn"))
        taps.setdefault((row, "vbn"), []).append(x - 0.285)

        drain = spread(max(li0, x + 0.1), min(li1, x + UNIT_W - 0.1), 0.17, 0.19, 0.0)
        for xc in drain:
            sheet.square("mcon", xc, drain_y, 0.17)
        sheet.rect("m1", drain[0] - 0.145, drain_y - 0.115, drain[-1] + 0.145, drain_y + 0.115)
        net = "tail%d" % bit
        stub = x + UNIT_W / 2
        sheet.rect("m1", stub - 0.16, drain_y, stub + 0.16, track_y(row, net))
        sheet.via1(stub, track_y(row, net))
        taps.setdefault((row, net), []).append(stub)

    # p-tap ladder: a ring round the array and a rung under every row
    left = -0.75 - w_tap
    right = (columns - 1) * pitch_x + UNIT_W + 0.45 + w_tap
    bottom = -0.3 - w_tap
    top = (rows - 1) * pitch_y + height + 0.3 + w_tap
    sheet.tap_ring("p", left, bottom, right, top)
    for row in range(1, rows):
        y = row * pitch_y - 0.3
        sheet.tap_strip("p", left, y - w_tap, right, y, skip=w_tap + 0.2)
    sheet.label("m1", left + w_tap / 2, (bottom + top) / 2, "vss")

    # buses beside the array
    bus_x = {net: right + 0.66 + 0.6 * index for index, net in enumerate(tracks)}
    bus_span = {}
    for (row, net), xs in taps.items():
        y = track_y(row, net)
        sheet.rect("m2", min(xs) - 0.16, y - 0.16, bus_x[net] + 0.16, y + 0.16)
        sheet.via1(bus_x[net], y)
        bus_span.setdefault(net, []).append(y)

    # steering switches and bit inverters, one slice a bit
    p_left = bus_x[tracks[-1]] + 0.66
    switch_x = p_left + w_tap + 0.45
    nfet_x = switch_x + 3 * 0.7 + 2 * SWITCH_L + 0.6
    p_right = nfet_x + 2 * 0.5 + INV_L + 0.35 + w_tap
    n_left = p_right + 0.6
    pfet_x = n_left + w_tap + 0.45
    n_right = pfet_x + 2 * 0.5 + INV_L + 0.35 + w_tap
    edge = n_right + 0.5
    slice_pitch = max(SWITCH_W) + max(INV_PW, INV_NW) + 0.6
    slice_y = [max(0.8, INV_PW - SWITCH_W[0] + 0.45) + bit * slice_pitch for bit in range(5)]
    ring_top = slice_y[-1] + SWITCH_W[-1] + 0.9 + w_tap

    for bit, (y, w) in enumerate(zip(slice_y, SWITCH_W)):
        trim_y, trim_b_y, tail_y = y + w + 0.33, y - 0.33, y + w / 2
        switch = sheet.mos(switch_x, y, w, SWITCH_L, fingers=2, sd=0.7)
        sheet.gate_contact(switch, 0, above=True)
        sheet.via1(switch.gates[0], trim_y)
        sheet.gate_contact(switch, 1, above=False)
        sheet.via1(switch.gates[1], trim_b_y)

        tail = "tail%d" % bit
        sheet.via1(switch.sd[1], tail_y)
        sheet.via1(bus_x[tail], tail_y)
        sheet.rect("m2", bus_x[tail] - 0.16, tail_y - 0.16, switch.sd[1] + 0.16, tail_y + 0.16)
        bus_span[tail].append(tail_y)

        for x, width, ring_right in ((nfet_x, INV_NW, p_right), (pfet_x, INV_PW, n_right)):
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

    for net, x in (("fold_a", switch.sd[0]), ("fold_b", switch.sd[2])):
        sheet.rect("m1", x - 0.115, slice_y[0], x + 0.115, ring_top + 0.6)
        sheet.label("m1", x, ring_top + 0.4, net)

    # the switch ring leaves its top side without met1 for fold_a and fold_b
    sheet.tap_ring("p", p_left, bottom, p_right, ring_top, metal="lbr")
    sheet.tap_ring("n", n_left, bottom, n_right, ring_top)
    sheet.label("m1", n_right - w_tap / 2, (bottom + ring_top) / 2, "vdd")
    sheet.tap_strip("p", right - w_tap, bottom, p_left + w_tap, bottom + w_tap, skip=w_tap + 0.2)

    for net, ys in bus_span.items():
        high = top + 0.6 if net == "vbn" else max(ys)
        sheet.rect("m1", bus_x[net] - 0.16, min(ys) - 0.16, bus_x[net] + 0.16, high + 0.16)
    sheet.label("m1", bus_x["vbn"], top + 0.5, "vbn")
    return sheet


def draw_feedback():
    # sizes from cells/feedback.spice
    CF_W = 3.01
    CF_L = 3.01
    NSW_W = 2.4
    NSW_L = 0.15
    PSW_W = 2.0
    PSW_L = 0.35
    NDUM_W = 1.2
    PDUM_W = 1.0
    INV_NW = 0.42
    INV_PW = 0.84
    INV_L = 0.15

    sheet = Sheet("feedback")
    w_tap = TAP_WIDTH

    # five columns shared by both rows: out, rst, inn, rst_b, inn in the nfet row and
    # inn, rst, inn, rst_b, out in the pfet row, so rst and rst_b run either side of inn
    pitch = 0.7
    x_a = 0.0
    x_g1, x_b, x_g2, x_c = (x_a + pitch * index for index in range(1, 5))
    left_end, right_end = x_a - 0.145, x_c + 0.145

    def column_gates(y0, heights, length, above, pc_y):
        for x, height in zip((x_g1, x_g2), heights):
            low, high = (y0 - 0.13, y0 + height + 0.13) if not above else (y0 - height - 0.13, y0 + 0.13)
            sheet.rect("poly", x - length / 2, min(low, pc_y), x + length / 2, max(high, pc_y))
            sheet.poly_contact(x, pc_y)

    # nfets, bottom aligned: the switch on the left, its dummy on the right
    n_pc = -0.4
    step = x_b + 0.2
    sheet.rect("diff", left_end, 0, step, NSW_W)
    sheet.rect("diff", step, 0, right_end, NDUM_W)
    column_gates(0, (NSW_W, NDUM_W), NSW_L, False, n_pc)
    sheet.contact_column(x_a, 0, NSW_W, metal=False)
    sheet.contact_column(x_b, 0, NSW_W, metal=False)
    sheet.contact_column(x_c, 0, NDUM_W, metal=False)
    strap = NDUM_W + 0.2
    sheet.rect("li", x_b - 0.085, strap, x_c + 0.085, strap + 0.17)
    sheet.rect("li", x_c - 0.085, NDUM_W / 2, x_c + 0.085, strap + 0.17)
    sheet.rect("lvtn", left_end - 0.2, n_pc - 0.2, right_end + 0.2, NSW_W + 0.2)

    # p-tap ring round the nfets and the inverter's nfet
    inverter_right = left_end - 0.2 - 0.6
    inverter_left = inverter_right - 2 * 0.85 - INV_L
    feed_b = n_pc - 0.6
    ring_left = inverter_left - 0.45 - w_tap
    ring_right = right_end + 0.45 + w_tap
    p_bottom = feed_b - 0.16 - 0.2 - w_tap
    p_top = max(NSW_W, NDUM_W) + 0.45 + w_tap
    sheet.tap_ring("p", ring_left, p_bottom, ring_right, p_top)

    # pfets, top aligned: the dummy on the left, the switch on the right
    n_bottom = p_top + 0.6
    p_low = n_bottom + w_tap + 0.45
    p_high = p_low + max(PSW_W, PDUM_W)
    p_pc = p_high + 0.4
    step = x_b - 0.2
    sheet.rect("diff", left_end, p_high - PDUM_W, step, p_high)
    sheet.rect("diff", step, p_high - PSW_W, right_end, p_high)
    column_gates(p_high, (PDUM_W, PSW_W), PSW_L, True, p_pc)
    sheet.contact_column(x_a, p_high - PDUM_W, p_high, metal=False)
    sheet.contact_column(x_b, p_high - PSW_W, p_high, metal=False)
    sheet.contact_column(x_c, p_high - PSW_W, p_high, metal=False)
    strap = p_high - PDUM_W - 0.37
    sheet.rect("li", x_a - 0.085, strap, x_b + 0.085, strap + 0.17)
    sheet.rect("li", x_a - 0.085, strap, x_a + 0.085, p_high - PDUM_W / 2)
    sheet.rect("lvtn", left_end - 0.2, p_high - max(PSW_W, PDUM_W) - 0.2, right_end + 0.2, p_pc + 0.2)
    n_top = p_pc + 0.165 + 0.3 + w_tap
    sheet.tap_ring("n", ring_left, n_bottom, ring_right, n_top)

    # rst, inn and rst_b up over both rows
    rst_b_y = feed_b
    sheet.rect("m2", x_g1 - 0.16, n_pc - 0.16, x_g1 + 0.16, p_pc + 0.16)
    sheet.rect("m2", x_g2 - 0.16, rst_b_y - 0.16, x_g2 + 0.16, p_pc + 0.16)
    for x in (x_g1, x_g2):
        sheet.via1(x, n_pc)
        sheet.via1(x, p_pc)
    sheet.via1(x_g2, rst_b_y)
    inn_y = n_top + 0.6
    for y in (NSW_W - 0.3, p_high - PSW_W + 0.3):
        sheet.mcon(x_b, y)
        sheet.via1(x_b, y)
    sheet.rect("m2", x_b - 0.16, NSW_W - 0.46, x_b + 0.16, inn_y)

    # out on met3 from both rows into the capacitor's bottom plate
    cap_bottom = inn_y + 0.25 + 1.4
    plate = (x_b - CF_W / 2 - 0.14, cap_bottom - 0.14, x_b + CF_W / 2 + 0.14, cap_bottom + CF_L + 0.14)
    # out's vias sit at the far ends of its columns from inn's
    for x, y in ((x_a, 0.3), (x_c, p_high - 0.3)):
        sheet.mcon(x, y)
        sheet.via1(x, y)
        sheet.via2(x, y)
        sheet.rect("m3", x - 0.2, y, x + 0.2, plate[1] + 0.2)
    sheet.rect("m3", *plate)
    sheet.label("m3", x_a, (inn_y + plate[1]) / 2, "out")

    # feedback capacitor, top plate on inn through met4
    # a full met4 plate over capm added about 0.7 fF from inn to out in Magic's extraction,
    # so the top plate is contacted by two vias at its near edge instead
    sheet.rect("capm", x_b - CF_W / 2, cap_bottom, x_b + CF_W / 2, cap_bottom + CF_L)
    for x in (x_b - 0.2, x_b + 0.2):
        sheet.square("via3", x, cap_bottom + 0.34, 0.2)
    sheet.via2(x_b, inn_y)
    sheet.via3(x_b, inn_y)
    sheet.rect("m4", x_b - 0.365, inn_y - 0.25, x_b + 0.365, cap_bottom + 0.505)
    sheet.label("m4", x_b, inn_y, "inn")

    # gate driver: rst in, rst_b out, left of the switch behind a grounded shield
    inverter = sheet.mos(inverter_left, 0, INV_NW, INV_L, sd=0.85)
    drain, gate, source = inverter.sd[0], inverter.gates[0], inverter.sd[1]
    sheet.gate_contact(inverter, 0, above=False, offset=-n_pc)
    sheet.rect("li", source - 0.085, p_bottom + 0.2, source + 0.085, INV_NW / 2)
    pfet = sheet.mos(inverter_left, n_bottom + w_tap + 0.7, INV_PW, INV_L, sd=0.85)
    pfet_pc = pfet.y0 - 0.4
    sheet.gate_contact(pfet, 0, above=False, offset=0.4)
    sheet.rect("li", source - 0.085, pfet.y1 - 0.2, source + 0.085, n_top - 0.2)

    sheet.rect("m1", gate, n_pc - 0.145, x_g1, n_pc + 0.145)
    sheet.label("m1", (gate + x_a) / 2, n_pc, "rst")
    sheet.via1(gate, n_pc)
    sheet.via1(gate, pfet_pc)
    sheet.rect("m2", gate - 0.16, n_pc, gate + 0.16, pfet_pc)
    sheet.via1(drain, INV_NW / 2)
    sheet.via1(drain, (pfet.y0 + pfet.y1) / 2)
    sheet.rect("m2", drain - 0.16, INV_NW / 2, drain + 0.16, (pfet.y0 + pfet.y1) / 2)
    sheet.rect("m1", drain - 0.115, rst_b_y, drain + 0.115, INV_NW / 2)
    sheet.rect("m1", drain - 0.16, rst_b_y - 0.16, x_g2 + 0.16, rst_b_y + 0.16)

    shield = x_a - 1.1
    sheet.rect("m2", shield - 0.16, p_bottom + w_tap / 2, shield + 0.16, n_top - w_tap / 2)
    sheet.via1(shield, p_bottom + w_tap / 2)
    sheet.via1(shield, p_top - w_tap / 2)

    sheet.label("m1", ring_left + w_tap / 2, (p_bottom + p_top) / 2, "vss")
    sheet.label("m1", ring_left + w_tap / 2, (n_bottom + n_top) / 2, "vdd")
    return sheet


DRAWINGS = (draw_trim_dac, draw_feedback)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    for draw in DRAWINGS:
        draw().write(folder)


if __name__ == "__main__":
    main()
