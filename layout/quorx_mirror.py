import os
import sys
import traceback

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = globals().get("out") or os.path.join(ROOT, "build", "layout", "quorx_mirror.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# MAIN ROW
# Output, cascode width and cascode gate of each 8u/2u unit, dummies at both ends. The order is
# mirrored about the middle, so every output with two units has its centroid there.
PITCH = 3.4
SLOTS = [
    (None, None, None), ("VR", 8, "VBM"), ("ICH", 8, "VBC"), ("ISR", 8, "VBC"), ("I3", 2, "VBC"),
    ("IB", 2, "VBC"), ("I2", 2, "VBC"), ("I3", 2, "VBC"), ("ISR", 8, "VBC"), ("ICH", 8, "VBC"),
    ("VR", 8, "VBM"), (None, None, None),
]
CASCODE_Y = 10.2
TRACKS = {"VR": 19.2, "ICH": 19.9, "ISR": 20.6, "I3": 12.9}
VBM_Y = 18.55

# P3 ARRAY
# Drawn in its own frame (rows of 0.5u/4u fingers along y, sources at x = 0.15, drains at
# x = 4.53) and mirrored onto the top cell about the diagonal, so rows run along the top's x.
P3_ORIGIN = (1.0, 23.0)
P3_ROW = 0.8
P3_PARTS = [("mkf", 30), ("mk6", 16), ("mk5", 8), ("mk4", 4), ("mk3", 2)]   # fingers, half on each side
P3_TRACK = {"mkf": 0, "mk6": 1, "mk5": 2, "mk4": 3, "mk3": 4, "mk2": 5, "mk1": 6, "mk0": 7}
P3_CASCODES = [("mkf", "IKF", 8), ("mk6", "IK6", 8), ("mk5", "IK5", 4), ("mk4", "IK4", 2),
               ("mk3", "IK3", 1), ("mk2", "IK2", 0.5), ("mk1", "IK1", 0.25), ("mk0", "IK0", 0.15)]
VBC_TRUNK_X = 11.2

# CASCODE BIAS
VBC_DIODES = 1                                   # 1u/3u diodes beside the RUN switch
SINKS = ["VBC", "VBM"]                           # 2u/4u sinks beside the 2u/4u branch diode
RUN_X = 45.0
NMOS_X = 47.0


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("quorx_mirror")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text_index = {name: self.layout.layer(*spec) for name, spec in TEXT.items()}
        self.variants = {}
        self.frame = pya.DTrans()

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("SG13_dev has no PCell %s" % name)
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y):
        trans = self.frame * pya.DTrans(x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.frame)
        self.top.shapes(self.index[layer]).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        # Pads are long in y, so a lone pad meets the minimum area.
        for level in range(lower, upper):
            self.square(VIAS[level - 1], x, y, 0.19)
            for metal in (METALS[level - 1], METALS[level]):
                width, length = (0.29, 0.36) if metal == "Metal1" else (0.30, 0.50)
                self.box(metal, x - width / 2, y - length / 2, x + width / 2, y + length / 2)

    def poly_contact(self, x, y):
        self.square("GatPoly", x, y, 0.30)
        self.square("Cont", x, y, 0.16)
        self.square("Metal1", x, y, 0.26)

    def contact_row(self, x1, x2, y):
        count = int((x2 - x1 - 0.16) / 0.36) + 1
        start = round(((x1 + x2) / 2 - (count - 1) * 0.18) / 0.005) * 0.005
        for step in range(count):
            self.square("Cont", start + step * 0.36, y, 0.16)

    def label(self, layer, text, x, y):
        point = self.frame * pya.DPoint(x, y)
        self.top.shapes(self.text_index[layer]).insert(pya.DText(text, point.x, point.y))

    def ntap(self, x1, x2, y):
        # n+ strip in the NWell, Metal1 rail on top
        self.box("Activ", x1, y - 0.25, x2, y + 0.25)
        self.contact_row(x1 + 0.1, x2 - 0.1, y)
        self.box("Metal1", x1, y - 0.4, x2, y + 0.4)

    def ptap(self, x1, x2, y):
        self.box("Activ", x1, y - 0.15, x2, y + 0.15)
        self.box("pSD", x1 - 0.1, y - 0.25, x2 + 0.1, y + 0.25)
        self.contact_row(x1 + 0.1, x2 - 0.1, y)
        self.box("Metal1", x1, y - 0.25, x2, y + 0.25)


def draw_main_row(d):
    unit = d.pcell("pmos", w="8u", l="2u", ng="1")
    for slot, (output, cascode_width, gate) in enumerate(SLOTS):
        x = slot * PITCH
        d.place(unit, x, 0)
        d.box("Metal1", x + 0.07, -0.9, x + 0.23, 0)                  # source to the rail
        if output is None:
            d.box("Metal1", x + 2.45, -0.9, x + 2.61, 0)
            d.box("GatPoly", x + 0.34, -0.52, x + 2.34, 0)
            d.poly_contact(x + 1.34, -0.37)
            d.box("Metal1", x + 1.21, -0.9, x + 1.47, -0.37)
            continue
        d.box("GatPoly", x + 0.34, 8.0, x + 2.34, 8.9)
        d.poly_contact(x + 1.34, 8.7)
        d.via(x + 2.53, 7.7, 1, 2)
        d.box("Metal2", x + 2.43, 7.7, x + 2.63, CASCODE_Y + 0.3)
        draw_cascode(d, x + 2.38, cascode_width, output, gate)


def draw_cascode(d, x, width, output, gate="VBC"):
    cascode = d.pcell("pmos", w="%gu" % width, l="0.5u", ng="1")
    d.place(cascode, x, CASCODE_Y)
    if gate == "VBC":
        d.box("GatPoly", x + 0.34, 9.3, x + 0.84, CASCODE_Y)
        d.poly_contact(x + 0.59, 9.5)
    else:
        # master cascodes, gate on the VBM line above the row
        d.box("GatPoly", x + 0.34, CASCODE_Y + width, x + 0.84, VBM_Y + 0.15)
        d.poly_contact(x + 0.49, VBM_Y)
        d.via(x + 0.49, VBM_Y, 1, 3)
    d.via(x + 0.15, CASCODE_Y + 0.3, 1, 2)
    top = CASCODE_Y + width - 0.3
    d.via(x + 1.03, top, 1, 2)
    if output in TRACKS:
        track = TRACKS[output]
        d.box("Metal2", x + 0.93, top, x + 1.13, track + 0.145)
        d.via(x + 1.03, track, 2, 3)
    else:
        d.box("Metal2", x + 0.93, top, x + 1.13, top + 0.7)
        d.label("Metal2", output, x + 1.03, top + 0.5)


def draw_tracks(d):
    for output, y in TRACKS.items():
        xs = [slot * PITCH + 2.38 + 1.03 for slot, item in enumerate(SLOTS) if item[0] == output]
        d.box("Metal3", min(xs) - 0.145, y - 0.15, max(xs) + 0.145, y + 0.15)
        d.label("Metal3", output, min(xs), y)


def draw_side_units(d):
    # FLOOR REPLICA AND CASCODE BIAS BRANCH
    x = 12 * PITCH
    d.place(d.pcell("pmos", w="2u", l="2u", ng="1"), x, 0)
    d.box("Metal1", x + 0.07, -0.9, x + 0.23, 0)
    d.box("GatPoly", x + 0.34, 2.0, x + 2.34, 8.9)
    d.poly_contact(x + 1.34, 8.7)
    d.via(x + 2.53, 1.7, 1, 2)
    d.box("Metal2", x + 2.43, 1.7, x + 2.63, CASCODE_Y + 0.3)
    draw_cascode(d, x + 2.38, 2, "IF")

    x = 13 * PITCH
    d.place(d.pcell("pmos", w="4u", l="2u", ng="1"), x, 0)
    d.box("Metal1", x + 0.07, -0.9, x + 0.23, 0)
    d.box("GatPoly", x + 0.34, 4.0, x + 2.34, 8.9)
    d.poly_contact(x + 1.34, 8.7)
    d.via(x + 2.53, 0.3, 1, 2)
    return x + 2.53


def draw_bias(d, mg1_x):
    # NMOS MIRROR AND RUN GATE
    top = -3.0
    gate_x = 45.5
    d.place(d.pcell("nmos", w="1u", l="0.13u", ng="1"), gate_x, top - 1.0)
    d.box("Metal1", gate_x + 0.07, top, gate_x + 0.23, -2.47)           # drain to ng1
    d.via(gate_x + 0.66, top - 0.7, 1, 2)                               # source from mg1
    d.box("Metal2", mg1_x - 0.1, top - 0.7, mg1_x + 0.1, 0.3)
    d.box("Metal2", gate_x + 0.66, top - 0.8, mg1_x + 0.1, top - 0.6)
    d.box("GatPoly", gate_x + 0.34, -4.6, gate_x + 0.47, top - 1.0)
    d.box("GatPoly", gate_x + 0.25, -4.6, gate_x + 0.55, -4.3)
    d.poly_contact(gate_x + 0.40, -4.45)
    d.via(gate_x + 0.40, -4.45, 1, 2)
    d.box("Metal2", RUN_X - 0.1, -4.55, gate_x + 0.40, -4.35)
    d.box("Metal2", RUN_X - 0.1, -4.55, RUN_X + 0.1, 11.75)
    d.label("Metal2", "RUN", RUN_X, -4.45)

    long_nmos = d.pcell("nmos", w="2u", l="4u", ng="1")
    x = NMOS_X
    landings = {}
    for index, net in enumerate(["ng1"] + SINKS):
        d.place(long_nmos, x, top - 2.0)
        d.box("Metal1", x + 0.07, -5.85, x + 0.23, top - 2.0)          # source to VSS
        d.box("GatPoly", x + 0.34, top, x + 4.34, -2.45)
        for offset in (1.0, 2.34, 3.68):
            d.square("Cont", x + offset, -2.6, 0.16)
        if index == 0:
            d.box("Metal1", x + 4.45, top, x + 4.61, -2.47)              # diode
        else:
            d.via(x + 4.53, top - 1.0, 1, 2)
            d.box("Metal2", x + 4.43, top - 1.0, x + 4.63, 9.5)
            d.via(x + 4.53, 9.5, 1, 2)
            landings.setdefault(net, []).append(x + 4.53)
        x += 5.4
    d.box("GatPoly", NMOS_X + 0.34, -2.75, x - 1.06, -2.45)
    d.box("Metal1", gate_x + 0.07, -2.73, x - 1.4, -2.47)

    # PMOS DIODES AND RUN SWITCHES
    # VBC and VBM each have their switch and diodes on their own Metal1 bar under the cascode row.
    y = CASCODE_Y
    switch = d.pcell("pmos", w="1u", l="0.13u", ng="1")
    diode = d.pcell("pmos", w="1u", l="3u", ng="1")
    bars = {}
    x = 46.8
    for net, diodes in (("VBC", VBC_DIODES), ("VBM", 1)):
        start = x
        d.place(switch, x, y)
        d.box("Metal1", x + 0.07, 9.37, x + 0.23, y)                    # drain to the bar
        d.box("Metal1", x + 0.58, y + 1.0, x + 0.74, 12.7)              # source to VDD
        d.box("GatPoly", x + 0.34, y + 1.0, x + 0.47, 11.9)
        d.box("GatPoly", x - 1.95, 11.6, x + 0.47, 11.9)
        d.poly_contact(x - 1.8, 11.75)
        d.via(x - 1.8, 11.75, 1, 3)
        x += 1.8
        for _ in range(diodes):
            d.place(diode, x, y)
            d.box("Metal1", x + 0.07, 9.37, x + 0.23, y + 1.0)          # drain to the bar
            d.box("Metal1", x + 3.45, y, x + 3.61, 12.7)                # source to VDD
            d.box("GatPoly", x + 0.34, 9.3, x + 3.34, y)
            d.poly_contact(x + 1.84, 9.5)
            gate = x + 1.84
            x += 4.4
        bars[net] = (start, max([x - 0.8] + [landing + 0.145 for landing in landings.get(net, [])]))
        x = bars[net][1] + 2.4
    right = round(max(bars["VBM"][1], x) + 1.0, 1)
    d.box("Metal3", RUN_X - 0.145, 11.65, bars["VBM"][0] - 1.8, 11.85)
    d.box("Metal1", 46.8 + 0.58, 12.4, right, 12.7)

    # VBC AND VBM LINES
    d.box("Metal1", PITCH + 2.38 + 0.3, 9.37, bars["VBC"][1], 9.63)
    d.box("GatPoly", PITCH + 2.38 + 0.34, 9.3, bars["VBC"][0] + 1.8 + 4.4 * VBC_DIODES - 1.06, 9.7)
    d.box("Metal1", bars["VBM"][0], 9.37, bars["VBM"][1], 9.63)
    d.via(gate, 9.5, 1, 4)
    d.box("Metal4", gate - 0.1, 9.5, gate + 0.1, VBM_Y)
    d.via(gate, VBM_Y, 3, 4)
    d.box("Metal3", PITCH + 2.38 + 0.34, VBM_Y - 0.1, gate + 0.15, VBM_Y + 0.1)
    return right


def draw_p3(d):
    # FINGER ORDER
    # Pairs are spread over each half by their fraction of the half, and the upper half mirrors
    # the lower one. The series bits and bit 2 sit in the middle.
    slots = []
    for net, fingers in P3_PARTS:
        for index in range(fingers // 2):
            slots.append(((index + 0.5) / (fingers // 2), net))
    half = [(net, None) for _, net in sorted(slots)]
    middle = [("mk1", "a"), ("mk1", "b"), ("mk2", None), ("mk0", "a"), ("mk0", "b"), ("mk0", "c"), ("mk0", "d")]
    rows = half + middle + half[::-1]

    d.frame = pya.DTrans(pya.DTrans.M45, pya.DVector(*P3_ORIGIN))
    finger = d.pcell("pmos", w="0.5u", l="4u", ng="1")
    last = (len(rows) - 1) * P3_ROW
    spans = {}

    def track(net):
        return 5.25 + 0.55 * P3_TRACK[net]

    for row, (net, member) in enumerate(rows):
        y = row * P3_ROW
        d.place(finger, 0, y)
        if member in (None, "a"):
            d.box("Metal1", -0.6, y + 0.15, 0.23, y + 0.35)
        if member is None or (net, member) in (("mk1", "b"), ("mk0", "d")):
            d.box("Metal1", 4.45, y + 0.15, track(net) + 0.145, y + 0.35)
            d.via(track(net), y + 0.25, 1, 2)
            spans.setdefault(net, []).append(y + 0.25)

    # SERIES BITS
    # A chain alternates its terminals from side to side, so each link is a short Metal1 strap
    # and only the last one crosses the gate in Metal2.
    def row_y(net, member):
        return rows.index((net, member)) * P3_ROW

    def crossing(y_from, y_to):
        d.via(4.53, y_from + 0.25, 1, 2)
        d.box("Metal2", 4.38, y_from + 0.25, 4.68, y_from + 0.75)
        d.box("Metal2", 0.0, y_from + 0.55, 4.68, y_from + 0.75)
        d.box("Metal2", 0.0, y_from + 0.55, 0.30, y_to + 0.25)
        d.via(0.15, y_to + 0.25, 1, 2)

    crossing(row_y("mk1", "a"), row_y("mk1", "b"))
    a, b, c, e = (row_y("mk0", member) for member in "abcd")
    d.box("Metal1", 4.45, a, 4.61, b + 0.5)
    d.box("Metal1", 0.07, b, 0.23, c + 0.5)
    crossing(c, e)

    # GATE CONTACTS
    d.box("GatPoly", 0.34, -0.53, 4.34, last + 1.03)
    for edge_y in (-0.38, last + 0.88):
        d.contact_row(0.7, 4.0, edge_y)
        d.box("Metal1", 0.6, edge_y - 0.13, 4.1, edge_y + 0.13)
    d.via(2.3, -0.38, 1, 2)
    d.box("Metal2", -3.0, -0.48, 2.3, -0.28)

    # DUMMIES
    # Gate, source and drain of each end finger go to the VDD bar beyond it.
    for dummy_y, outward in ((-1.9, -1), (last + 1.9, 1)):
        d.place(finger, 0, dummy_y)
        edge = dummy_y + 0.5 if outward > 0 else dummy_y
        contact_y = edge + 0.3 * outward
        bar_y = contact_y + 0.7 * outward
        d.box("GatPoly", 0.34, edge, 4.34, contact_y + 0.15 * outward)
        d.contact_row(0.7, 4.0, contact_y)
        d.box("Metal1", 0.6, contact_y - 0.13, 4.1, contact_y + 0.13)
        d.box("Metal1", 0.6, contact_y, 1.0, bar_y)
        d.box("Metal1", -1.0, bar_y - 0.2, 4.61, bar_y + 0.2)
        d.box("Metal1", 4.45, dummy_y + 0.25, 4.61, bar_y)
        d.box("Metal1", -0.6, dummy_y + 0.15, 0.23, dummy_y + 0.35)
    bottom, top = -1.9 - 0.3 - 0.7 - 0.2, last + 1.9 + 0.5 + 0.3 + 0.7 + 0.2

    # SOURCE SPINE
    d.box("Activ", -0.9, bottom, -0.6, top)
    for step in range(int((top - bottom - 0.3) / 0.36)):
        d.square("Cont", -0.75, bottom + 0.25 + step * 0.36, 0.16)
    d.box("Metal1", -1.0, bottom, -0.5, top)

    # CASCODES
    # Stacked along the rows on one gate line, VBC contacted below the first and taken on Metal4.
    d.box("GatPoly", 9.94, 10.05, 10.44, 10.6)
    d.poly_contact(10.19, 10.2)
    d.via(10.19, 10.2, 1, 4)
    d.box("Metal4", -3.0, 10.1, 10.19, 10.3)
    base = 10.6
    for net, output, width in P3_CASCODES:
        d.place(d.pcell("pmos", w="%gu" % width, l="0.5u", ng="1"), 9.6, base)
        narrow = width < 0.3
        height = 0.3 if narrow else width
        channel = (base + (height - width) / 2, base + (height + width) / 2)
        d.box("GatPoly", 9.97, base - 0.4, 10.44, channel[0])
        middle = base + height / 2
        spans.setdefault(net, []).append(middle)
        d.via(track(net), middle, 2, 3)
        d.box("Metal3", track(net) - 0.145, middle - 0.145, 9.75 + 0.145, middle + 0.145)
        d.via(9.75, middle, 1, 3)
        d.box("Metal1", 10.63 if not narrow else 10.69, middle - 0.1, 11.6, middle + 0.1)
        d.via(11.6, middle, 1, 2)
        d.label("Metal2", output, 11.6, middle)
        base = channel[1] + 0.18 + 0.4
    for net, ys in spans.items():
        d.box("Metal2", track(net) - 0.15, min(ys), track(net) + 0.15, max(ys))
    d.box("pSD", 9.42, 10.3, 11.02, base)

    d.frame = pya.DTrans()


def draw_supply_and_wells(d, right):
    x0, y0 = P3_ORIGIN
    left = -4.5
    d.ntap(left, right, -1.2)
    d.label("Metal1", "VDD", left + 0.5, -1.2)
    d.ptap(44.8, right - 0.3, -5.85)
    d.label("Metal1", "VSS", 45.0, -5.85)
    d.box("Metal1", left, -1.6, left + 0.5, y0 - 0.5)
    d.box("Metal1", right - 0.5, -1.6, right, y0 - 0.5)
    d.box("Metal1", left, y0 - 1.0, right, y0 - 0.5)
    d.box("NWell", left - 0.5, -2.0, right + 0.5, 9.0)
    d.box("NWell", left - 0.5, 9.0, right + 0.5, y0 + 12.2)

    # GATE LINES
    vbp_x = x0 - 0.38
    d.box("Metal2", vbp_x - 0.1, 8.7, vbp_x + 0.1, y0 + 2.3)
    d.via(vbp_x, 8.7, 1, 2)
    d.box("Metal1", vbp_x - 0.145, 8.55, 13 * PITCH + 1.64, 8.85)
    d.label("Metal1", "VBP", vbp_x, 8.7)
    d.via(VBC_TRUNK_X, 9.5, 1, 4)
    d.box("Metal4", VBC_TRUNK_X - 0.1, 6.0, VBC_TRUNK_X + 0.1, y0 + 10.2)


def draw_capacitor(d):
    # VBC HOLD CAPACITOR
    # The top plate leaves on TopMetal1 to an island on the VBC trunk, and the bottom plate takes
    # VDD from the rail through a via stack.
    x, y = 14.6, 0.0
    d.place(d.pcell("cmim", w="18u", l="18u"), x, y)
    d.box("TopMetal1", VBC_TRUNK_X - 0.82, 5.18, x + 1.0, 6.82)
    d.square("TopVia1", VBC_TRUNK_X, 6.0, 0.42)
    d.square("Metal5", VBC_TRUNK_X, 6.0, 0.62)
    d.via(VBC_TRUNK_X, 6.0, 4, 5)
    d.box("Metal5", x + 3.0, -1.6, x + 9.0, y - 0.6)
    for via_x in (x + 3.5, x + 4.5, x + 5.5, x + 6.5, x + 7.5, x + 8.5):
        d.via(via_x, -1.2, 1, 5)


def main():
    d = Drawing()
    draw_main_row(d)
    draw_tracks(d)
    mg1_x = draw_side_units(d)
    right = draw_bias(d, mg1_x)
    draw_p3(d)
    draw_supply_and_wells(d, right)
    draw_capacitor(d)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    d.layout.write(OUTPUT)
    box = d.top.dbbox()
    print("quorx_mirror: %.2f x %.2f um, %s" % (box.width(), box.height(), OUTPUT))


try:
    main()
except Exception:
    traceback.print_exc()
    sys.stdout.flush()
    os._exit(1)
