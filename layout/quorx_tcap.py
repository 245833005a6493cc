import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = globals().get("out") or os.path.join(ROOT, "build", "layout", "quorx_tcap.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("quorx_tcap")
library = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal2.text": (10, 25), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
INNER = {("Metal2", "Metal5"): ("Metal3", "Metal4"), ("Metal3", "TopMetal2"): ("Metal4",)}


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, x, y, **parameters):
    cell = layout.create_cell(pcell, library, parameters)
    if cell is None:
        raise RuntimeError(f"{library} has no PCell {pcell}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place("via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)
    # The stack's inner metals are too small for M3.d and M4.d.
    for name in INNER.get((bottom, top_layer), ()):
        box(name, x - 0.35, y - 0.35, x + 0.35, y + 0.35)


# FLOORPLAN
# Device row with its gate tracks above and its drain and source tracks below,
# then the 4 x 4 MIM array whose middle 2 x 2 units make C.
ROW = 4.6                       # bottom of every active area
TRACK = {"VSS": 0.6, "VDD": 1.6, "ICH": 2.35, "nsd": 3.05, "VCAP": 3.75,
         "PHI": ROW + 3.3, "PHIB": ROW + 4.0, "RUNB": ROW + 4.7, "ISR": ROW + 5.4}
RAIL = {"VSS": 0.6, "VDD": 0.6}     # rail widths, every other track is 0.3 um
PAD = ROW + 2.5                 # gate contacts
PITCH, UNIT = 13.5, 11.7        # MIM unit pitch and size
ARRAY_X, ARRAY_Y = -10.0, 14.6  # lower left MIM of the array
VCAP_X, VCAP_Y = 10.4, 12.0     # TopMetal2 drop of VCAP, under the lower left timing unit

# TRANSISTORS
# (name, PCell, x, w, l, left terminal, right terminal, gate)
DEVICES = [
    ("xsc2", "pmos", 4.5, 1.0, 0.13, "VSS", "ICH", "PHIB"),
    ("xsc1", "pmos", 6.3, 1.0, 0.13, "ICH", "VCAP", "PHI"),
    ("xss1", "nmos", 9.5, 1.0, 0.13, "VCAP", "nsd", "PHI"),
    ("xrst", "nmos", 11.3, 1.0, 0.13, "VCAP", "VSS", "RUNB"),
    ("xss2", "nmos", 13.1, 1.0, 0.13, "nsd", "VDD", "PHIB"),
    ("xns", "nmos", 17.5, 2.0, 4.0, "VSS", "nsd", "ISR"),
    ("xnr", "nmos", 23.5, 2.0, 4.0, "VSS", "ISR", "ISR"),
]
reach = {}


def stub(net, x, y_from):
    """Metal1 from a terminal to its track, with a via onto the track."""
    y_track = TRACK[net]
    box("Metal1", x - 0.08, y_from, x + 0.08, y_track)
    via("Metal1", "Metal2", x, y_track)
    low, high = reach.get(net, (x, x))
    reach[net] = (min(low, x), max(high, x))


for name, pcell, x, w, l, left, right, gate in DEVICES:
    place(pcell, x, ROW, w=f"{w}u", l=f"{l}u", ng="1")
    gate_left, gate_right = x + 0.34, x + 0.34 + l
    gate_x = (gate_left + gate_right) / 2
    box("GatPoly", gate_left, ROW + w + 0.18, gate_right, PAD)
    box("GatPoly", gate_x - 0.18, PAD - 0.18, gate_x + 0.18, PAD + 0.18)
    box("Cont", gate_x - 0.08, PAD - 0.08, gate_x + 0.08, PAD + 0.08)
    box("Metal1", gate_x - 0.13, PAD - 0.13, gate_x + 0.13, PAD + 0.13)
    stub(gate, gate_x, PAD)
    for net, terminal_x in ((left, x + 0.15), (right, gate_right + 0.19)):
        stub(net, terminal_x, ROW + (w - 0.2 if TRACK[net] > ROW else 0.2))

# WELL AND TIES
box("NWell", 2.0, ROW - 0.6, 7.8, ROW + 1.6)
place("ntap1", 2.5, ROW, w="1u", l="1u")
stub("VDD", 3.0, ROW + 0.5)
for x in (0.0, 15.0, 29.5):
    place("ptap1", x, ROW, w="1u", l="1u")
    stub("VSS", x + 0.5, ROW + 0.5)

# TRACKS
reach["VSS"] = (-4.0, 31.0)
reach["VDD"] = (-1.0, reach["VDD"][1])
for net in ("ICH", "PHI", "PHIB", "RUNB"):
    reach[net] = (-1.0, reach[net][1])
reach["VCAP"] = (reach["VCAP"][0], max(reach["VCAP"][1], VCAP_X))
for net, (low, high) in reach.items():
    half = RAIL.get(net, 0.3) / 2
    box("Metal2", low - 0.3, TRACK[net] - half, high + 0.3, TRACK[net] + half)
    if net != "nsd":
        top.shapes(layer("Metal2.text")).insert(pya.DText(net, low, TRACK[net]))

# MIM ARRAY
# Every unit is the same PCell. The ring units are dummies with both plates on VSS.
mim = layout.create_cell("cmim", library, {"w": f"{UNIT}u", "l": f"{UNIT}u"})
right_edge = ARRAY_X + 3 * PITCH + UNIT
top_edge = ARRAY_Y + 3 * PITCH + UNIT
for column in range(4):
    for row in range(4):
        top.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(ARRAY_X + column * PITCH, ARRAY_Y + row * PITCH)))
box("Metal5", ARRAY_X - 3.6, ARRAY_Y - 0.6, right_edge + 3.6, top_edge + 0.6)


def plate(column, row):
    x, y = ARRAY_X + column * PITCH, ARRAY_Y + row * PITCH
    return x + 0.18, y + 0.18, x + UNIT - 0.18, y + UNIT - 0.18


# dummy plates joined into one ring, tied to the bottom plate at both sides
for column, row in ((0, 0), (1, 0), (2, 0), (0, 3), (1, 3), (2, 3)):
    a, b = plate(column, row), plate(column + 1, row)
    box("TopMetal1", a[2], a[1], b[0], a[3])
for column, row in ((0, 0), (0, 1), (0, 2), (3, 0), (3, 1), (3, 2)):
    a, b = plate(column, row), plate(column, row + 1)
    box("TopMetal1", a[0], a[3], a[2], b[1])
for row in range(4):
    for column, outward in ((0, -1), (3, 1)):
        px1, py1, px2, py2 = plate(column, row)
        edge = px1 if outward < 0 else px2
        box("TopMetal1", edge, py1 + 4.0, edge + outward * 2.9, py1 + 7.0)
        for dx in (1.3, 2.14):
            for dy in (4.6, 5.6):
                via_x = edge + outward * dx
                box("TopVia1", via_x - 0.21, py1 + dy, via_x + 0.21, py1 + dy + 0.42)

# bottom plate down to the VSS rail
box("Metal5", -4.0, 0.2, -2.0, ARRAY_Y)
via("Metal2", "Metal5", -3.0, TRACK["VSS"], 2, 1)

# VCAP
# One TopMetal1 sheet covers the four timing plates. Every plate edge fringes onto the bottom
# plate, so the single outline loads VCAP less than four plates joined in TopMetal2 (17.8 fF
# against 19.1 fF to VSS in Magic's extraction).
x1, y1, _, _ = plate(1, 1)
_, _, x2, y2 = plate(2, 2)
box("TopMetal1", x1, y1, x2, y2)
box("TopMetal2", VCAP_X - 1.0, VCAP_Y - 1.0, VCAP_X + 1.0, y1 + 4.4)
for y in (y1 + 0.85, y1 + 2.81):
    box("TopVia2", VCAP_X - 0.45, y, VCAP_X + 0.45, y + 0.9)
via("Metal3", "TopMetal2", VCAP_X, VCAP_Y)
box("Metal3", VCAP_X - 0.2, TRACK["VCAP"], VCAP_X + 0.2, VCAP_Y)
via("Metal2", "Metal3", VCAP_X, TRACK["VCAP"])

# OUTPUT
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"quorx_tcap: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {OUTPUT}")
