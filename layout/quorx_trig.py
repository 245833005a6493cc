import os

import pya

OUT = globals().get("out") or "build/layout/quorx_trig.gds"  # klayout -rd out=PATH

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("quorx_trig")

ACTIV, GATPOLY, CONT, PSD = layout.layer(1, 0), layout.layer(5, 0), layout.layer(6, 0), layout.layer(14, 0)
NWELL, NBULAY = layout.layer(31, 0), layout.layer(32, 0)
M1, V1, M2, V2, M3 = layout.layer(8, 0), layout.layer(19, 0), layout.layer(10, 0), layout.layer(29, 0), layout.layer(30, 0)
V3, M4, V4, M5 = layout.layer(49, 0), layout.layer(50, 0), layout.layer(66, 0), layout.layer(67, 0)
TV1, TM1 = layout.layer(125, 0), layout.layer(126, 0)
M2_TEXT, M3_TEXT = layout.layer(10, 25), layout.layer(30, 25)

PITCH = 0.5      # Metal3 tracks and Metal4 trunks
GAP = 0.6        # Activ to Activ in a row
FAST = ["S", "IB", "I2", "I3", "phi_n", "phib_n", "PHI", "PHIB"]   # nets kept short and away from their neighbours

PORTS = ("VDD VSS VCAP IB I2 I3 IF IKF RUN RUNB IK6 IK5 IK4 IK3 IK2 IK1 IK0 "
         "TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PHI PHIB TRIG").split()


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contacts(x1, y1, x2, y2):
    size, space = 0.16, 0.18
    nx = max(1, int((x2 - x1 - 0.14 + space) // (size + space)))
    ny = max(1, int((y2 - y1 - 0.14 + space) // (size + space)))
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(CONT, x, y, x + size, y + size)


def tap(x1, y1, x2, y2, kind):
    box(ACTIV, x1, y1, x2, y2)
    if kind == "p":
        box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(x1, y1, x2, y2)
    box(M1, x1, y1, x2, y2)


variants = {}


def pcell(name, x, y, rotation=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("no PCell %s in SG13_dev" % name)
        variants[key] = cell
    cell = variants[key]
    trans = pya.DCplxTrans(1.0, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return [trans * shape.dbbox() for shape in cell.shapes(M1).each()], cell, trans


def boxes(cell, trans, layer):
    return sorted((trans * shape.dbbox() for shape in cell.shapes(layer).each()), key=lambda b: (b.left, b.bottom))


# TERMINALS
# A connection leaves its device as Via1 on a Metal1 pad and a Metal2 drop, up into the channel
# above its row or down into the channel below. A channel has one Metal3 track for each of its
# nets, and a net that is in more than one channel gets a Metal4 trunk near its terminals.
terminals = []   # net, x, y, direction, row
links = []       # x of every Metal4 link drawn in place


def terminal(net, x, y, direction, row):
    square(V1, x, y, 0.19)
    terminals.append((net, x, y, direction, row))


def gate_contact(gates, yb, net, row):
    """Poly below the Activ, joining every finger, with one contact under the first."""
    gate = gates[0]
    gx = gate.center().x
    half = max(gate.width(), 0.30) / 2
    for finger in gates:
        box(GATPOLY, finger.left, yb - 0.46, finger.right, finger.bottom)
    box(GATPOLY, min(gx - half, gates[0].left), yb - 0.46, max(gx + half, gates[-1].right), yb - 0.16)
    box(CONT, gx - 0.08, yb - 0.39, gx + 0.08, yb - 0.23)
    box(M1, gx - 0.105, yb - 0.75, gx + 0.105, yb - 0.18)
    if net is None:
        square(V1, gx, yb - 0.605, 0.19)
    else:
        terminal(net, gx, yb - 0.605, "down", row)


def mos(kind, x, yb, w, l, d, g, s, row, ng="1"):
    _, cell, trans = pcell("nmos" if kind == "n" else "pmos", x, yb, w=w, l=l, ng=ng)
    activ = boxes(cell, trans, ACTIV)
    top_y = max(b.top for b in activ)
    stripes = [b for b in boxes(cell, trans, M1) if b.width() < 0.2]
    stripes = [b for i, b in enumerate(stripes) if i == 0 or b.left > stripes[i - 1].left]
    for i, stripe in enumerate(stripes):
        cx = stripe.center().x
        box(M1, cx - 0.105, stripe.top - 0.05, cx + 0.105, top_y + 0.40)
        terminal(d if i % 2 else s, cx, top_y + 0.255, "up", row)
    gate_contact(boxes(cell, trans, GATPOLY), yb, g, row)
    return max(b.right for b in activ), top_y


def series(kind, x, yb, w, l, d, gates, mid, s, row):
    """Two devices in series on one Activ strip: the second device's drain is drawn over the
    first device's source, so the node between them is their shared diffusion and its own
    contact, with no wire."""
    first = pcell("nmos" if kind == "n" else "pmos", x, yb, w=w, l=l, ng="1")
    stripes = sorted((b for b in boxes(first[1], first[2], M1) if b.width() < 0.2), key=lambda b: b.left)
    second = pcell("nmos" if kind == "n" else "pmos", x + stripes[-1].left - stripes[0].left, yb, w=w, l=l, ng="1")
    top_y = yb
    for _, cell, trans in (first, second):
        top_y = max(top_y, max(b.top for b in boxes(cell, trans, ACTIV)))
    outer = [stripes[0], sorted((b for b in boxes(second[1], second[2], M1) if b.width() < 0.2), key=lambda b: b.left)[-1]]
    for stripe, net in zip(outer, (d, s)):
        cx = stripe.center().x
        box(M1, cx - 0.105, stripe.top - 0.05, cx + 0.105, top_y + 0.40)
        terminal(net, cx, top_y + 0.255, "up", row)
    shared = stripes[-1]   # the middle node's own contact stripe, lengthened to the Metal1 area rule
    box(M1, shared.left, shared.bottom, shared.right, max(shared.top, shared.bottom + 0.62))
    for (_, cell, trans), gate in zip((first, second), gates):
        gate_contact(boxes(cell, trans, GATPOLY), yb, gate, row)
    return max(b.right for b in boxes(second[1], second[2], ACTIV)), top_y


def iso_n1(x, yb, d, g, s, ring_net, row):
    """N1 with its bulk on its source: a p-well tie inside an NWell ring over nBuLay."""
    left = x + 2.7
    _, cell, trans = pcell("nmos", left, yb, w="4u", l="1u", ng="1")
    gate_contact(boxes(cell, trans, GATPOLY), yb, g, row)
    box(M1, left + 1.425, yb + 3.9, left + 1.635, yb + 4.40)
    terminal(d, left + 1.53, yb + 4.255, "up", row)
    tap(left - 1.0, yb, left - 0.64, yb + 4.0, "p")
    box(M1, left - 1.0, yb + 4.2, left + 0.23, yb + 4.55)
    box(M1, left - 1.0, yb + 3.9, left - 0.64, yb + 4.55)
    box(M1, left + 0.07, yb + 3.9, left + 0.23, yb + 4.55)
    source = pya.DPoint(left - 0.4, yb + 4.375)
    terminal(s, source.x, source.y, "up", row)
    inner = pya.DBox(left - 1.65, yb - 0.65, left + 2.33, yb + 4.65)
    outer = inner.enlarged(1.05, 1.05)
    ring = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
    top.shapes(NWELL).insert(ring)
    box(NBULAY, outer.left + 0.4, outer.bottom + 0.4, outer.right - 0.4, outer.top - 0.4)
    tap(outer.left + 0.24, inner.bottom, inner.left - 0.24, inner.top, "n")
    terminal(ring_net, outer.left + 0.525, inner.bottom + 0.3, "down", row)
    return outer.right, source


def rs_string(x, yb, units, tie_y):
    """Equal rppd units in series from VSS up, with a shorted dummy at each end."""
    pitch = 2.9
    heads = []
    for i in range(units + 2):
        metal, _, _ = pcell("rppd", x + i * pitch, yb, w="2u", l="3.9u", b="0")
        low, high = sorted(metal, key=lambda b: b.bottom)[:2]
        heads.append((low, high))
    for i in (0, units + 1):
        low, high = heads[i]
        box(M1, low.left + 0.4, low.bottom, low.right - 0.4, high.top)
    for i in (0, 1, units + 1):
        low = heads[i][0]
        box(M1, low.left + 0.4, tie_y, low.right - 0.4, low.bottom)
    for i in range(1, units):
        # odd units join the next at their upper heads, even units at their lower heads
        a, b = heads[i][i % 2], heads[i + 1][i % 2]
        box(M1, a.left, a.bottom, b.right, a.top)
    box(PSD, x - 0.2, tie_y + 0.05, x + (units + 1) * pitch + 2.2, yb - 0.5)
    return x + (units + 1) * pitch + 2.2, heads[units][1]


def mim(x, y):
    """cap_cmim with its top plate brought out to a Metal5 island on its right."""
    pcell("cmim", x, y, w="14u", l="14u")
    box(TM1, x + 10.0, y + 6.0, x + 17.6, y + 8.0)
    box(M5, x + 15.2, y + 6.0, x + 17.2, y + 8.0)
    square(TV1, x + 16.2, y + 7.0, 0.42)
    square(V4, x + 16.2, y + 7.0, 0.19)
    square(V4, x + 7.0, y + 7.0, 0.19)
    return x + 16.2, x + 7.0, y + 7.0


def link(x, y1, y2):
    """Metal4 from Metal2 at y1 to Metal2 at y2, with Via2 and Via3 stacks at both ends."""
    for y in (y1, y2):
        square(V2, x, y, 0.19)
        box(M3, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
        square(V3, x, y, 0.19)
    box(M4, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)
    links.append(x)


def m2(x1, y1, x2, y2):
    box(M2, min(x1, x2) - 0.145, min(y1, y2) - 0.1, max(x1, x2) + 0.145, max(y1, y2) + 0.1)


def comparator(x, yb, row):
    """Clamp, its four copies, N3 and the stopped-state switches, wired in place, so that I2
    never leaves the cluster and IB and I3 leave it once each."""
    devices = [("xnc", "0.5u"), ("xn2a", "0.5u"), ("xn2b", "0.5u"), ("xn2c", "0.5u"), ("xn2d", "0.5u"),
               ("xn2off", "0.5u"), ("xn3", "1u"), ("xn3off", "0.5u")]
    top_y = yb + 1.0
    source_y, drain_y, gate_y = top_y + 0.255, top_y + 0.8, yb - 0.605
    left, right, gates, sources, drains = {}, {}, {}, {}, {}
    for name, w in devices:
        _, cell, trans = pcell("nmos", x, yb, w=w, l="0.13u", ng="1")
        stripes = [b for b in boxes(cell, trans, M1) if b.width() < 0.2]
        gate = boxes(cell, trans, GATPOLY)
        gate_contact(gate, yb, None, row)
        left[name], right[name] = x, max(b.right for b in boxes(cell, trans, ACTIV))
        gates[name] = gate[0].center().x
        sources[name], drains[name] = stripes[0], stripes[-1]
        x = right[name] + GAP
    for name, _ in devices:
        low, high = sources[name], drains[name]
        if name == "xn3off":
            low, high = high, low   # I3 on the side next to N3
        box(M1, low.center().x - 0.105, low.top - 0.05, low.center().x + 0.105, source_y + 0.145)
        box(M1, high.center().x - 0.105, high.top - 0.05, high.center().x + 0.105, drain_y + 0.145)
        sources[name], drains[name] = low.center().x, high.center().x
    # VSS: sources on a Metal3 strap, taken down to the tie strip on the left
    for name, _ in devices[:-1]:
        square(V1, sources[name], source_y, 0.19)
        box(M2, sources[name] - 0.13, source_y - 0.45, sources[name] + 0.13, source_y + 0.145)
        square(V2, sources[name], source_y, 0.19)
    tie = left["xnc"] - 1.0
    box(M3, tie - 0.145, source_y - 0.1, sources["xn3"] + 0.145, source_y + 0.1)
    square(V3, tie, source_y, 0.19)
    box(M4, tie - 0.1, yb - 1.27, tie + 0.1, source_y + 0.145)
    square(V3, tie, yb - 1.125, 0.19)
    box(M3, tie - 0.25, yb - 1.275, tie + 0.25, yb - 0.975)
    square(V2, tie, yb - 1.125, 0.19)
    box(M2, tie - 0.13, yb - 1.42, tie + 0.13, yb - 0.83)
    square(V1, tie, yb - 1.125, 0.19)
    links.append(tie)
    # I2: the copies' and the stop switch's drains, over to N3's gate
    for name in ("xn2a", "xn2b", "xn2c", "xn2d", "xn2off"):
        square(V1, drains[name], drain_y, 0.19)
    i2_link = (right["xn2off"] + left["xn3"]) / 2
    m2(drains["xn2a"], drain_y, i2_link, drain_y)
    m2(i2_link, gate_y, gates["xn3"], gate_y)
    link(i2_link, drain_y, gate_y)
    top.shapes(M2_TEXT).insert(pya.DText("I2", drains["xn2b"], drain_y))
    # IB: the clamp's drain, down to the gates of the clamp and the copies
    ib_link = left["xnc"] - 0.45
    m2(ib_link, drain_y, drains["xnc"], drain_y)
    m2(ib_link, gate_y, gates["xn2d"], gate_y)
    link(ib_link, drain_y, gate_y)
    terminal("IB", drains["xnc"], drain_y, "up", row)
    # I3, VDD and RUNB leave through the channels
    m2(drains["xn3"], drain_y, drains["xn3off"], drain_y)
    square(V1, drains["xn3off"], drain_y, 0.19)
    terminal("I3", drains["xn3"], drain_y, "up", row)
    terminal("VDD", sources["xn3off"], source_y, "up", row)
    terminal("RUNB", gates["xn2off"], gate_y, "down", row)
    terminal("RUNB", gates["xn3off"], gate_y, "down", row)
    return right["xn3off"], top_y


# DEVICE ROWS
# Each entry: name, w, l, drain, gate, source, and the finger count where it is not one.
BITS = list(zip("0123456", ("0.15u", "0.15u", "0.15u", "0.15u", "0.3u", "0.5u", "1u")))
STEERING = [("xsx2", "1u", "0.13u", "px", "PHI", "pd"), ("xsdf", "1u", "0.13u", "IKF", "PHI", "pd")]
# The switches of a bit sit side by side, and the pair in series from the bit into N1's source
# shares its middle diffusion, so that the steering node k carries no wire: with the bit on, k
# is part of N1's source, and wiring on it added to the capacitance on S with the code
# (doc/notes/small-bit-steering.md). A pair is one entry, with its two gates and its middle node.
for bit, width in BITS:
    STEERING += [("xsd" + bit, width, "0.13u", "IK" + bit, "PHI", "pd"),
                 ("xsa" + bit, width, "0.13u", "IK" + bit, "trimb" + bit, "pd"),
                 ("xsp" + bit + "+xsb" + bit, width, "0.13u", "IK" + bit, ("PHIB", "TRIM" + bit), "S", "k" + bit)]
STEERING += [("xspf", "1u", "0.13u", "IKF", "PHIB", "S"), ("xsx1", "1u", "0.13u", "px", "PHIB", "S"),
             ("xnf", "1u", "0.5u", "VDD", "IF", "IB")]

# the floor's replica sits in the steering row beside its follower xnf
STEERING += [("xnr", "1u", "0.5u", "IF", "IF", "vfr")]
STEERING += [("xnr%d" % i, "1u", "0.5u", "vfr", "vfr", "VSS") for i in range(1, 9)]
LOGIC_N = [("xtn" + bit, "0.5u", "0.13u", "trimb" + bit, "TRIM" + bit, "VSS") for bit in "0123456"]
# The phase chain is drawn as a mirror about the gap between its PMOS and NMOS segments, xi0
# innermost and nearest N3, so phi_n and phib_n are a few microns each.
CHAIN_N = [("xi0n", "0.3u", "0.13u", "phi_n", "I3", "VSS"), ("xi1n", "1u", "0.13u", "phib_n", "phi_n", "VSS"),
           ("xi2n", "3u", "0.13u", "PHI", "phib_n", "VSS", "3"), ("xi3n", "3u", "0.13u", "PHIB", "PHI", "VSS", "3"),
           ("xi4n", "0.5u", "0.13u", "trig_n", "PHI", "VSS"), ("xi5n", "1u", "0.13u", "TRIG", "trig_n", "VSS")]
LOGIC_P = [("xtp" + bit, "1u", "0.13u", "trimb" + bit, "TRIM" + bit, "VDD") for bit in "0123456"]
LOGIC_P += [("xi5p", "2u", "0.13u", "TRIG", "trig_n", "VDD"), ("xi4p", "1u", "0.13u", "trig_n", "PHI", "VDD"),
            ("xi3p", "6u", "0.13u", "PHIB", "PHI", "VDD", "3"), ("xi2p", "6u", "0.13u", "PHI", "phib_n", "VDD", "3"),
            ("xi1p", "2u", "0.13u", "phib_n", "phi_n", "VDD"), ("xi0p", "0.5u", "0.13u", "phi_n", "I3", "VDD")]

PTAT_N = [("xpd%d" % i, "10u", "0.5u", "pd", "pd", "VSS") for i in (1, 2)]
PTAT_N += [("xna%d" % i, "10u", "1u", "pa", "pa", "VSS") for i in (1, 2)]
PTAT_N += [("xnb%d" % i, "10u", "1u", "pb", "pa", "pr") for i in range(1, 9)]
PTAT_N += [("xnx%d" % i, "10u", "1u", "px", "pa", "VSS") for i in (1, 2)]
PTAT_N += [("xsy%d" % i, "10u", "1u", "py", "pa", "VSS") for i in (2, 3)]
START_N = [("xst", "0.5u", "0.5u", "pb", "py", "VSS"), ("xoffn", "0.5u", "0.13u", "pa", "RUNB", "VSS"),
           ("xoffy", "0.5u", "0.13u", "py", "RUNB", "VSS"), ("xoffr", "0.5u", "0.13u", "pr", "RUNB", "VSS")]
START_P = [("xoffp", "0.5u", "0.13u", "pb", "RUN", "VDD"), ("xpa", "2u", "4u", "pa", "pb", "VDD"),
           ("xpb", "2u", "4u", "pb", "pb", "VDD")]
PULLUP = [("xsy1", "0.5u", "40u", "py", "RUNB", "VDD")]

# Row 0 spans the cell. Above it the PTAT share stacks on the left (column L) and the steering,
# floor and logic on the right (column R), each with its own channels, and the PTAT resistor
# spans the cell at the top. A net in both columns meets in a channel that spans the cell.
COLUMN_ROWS = {"L": [[("n", PTAT_N)], [("n", START_N), ("p", START_P)], [("p", PULLUP)]],
               "R": [[("n", STEERING)], [("n", LOGIC_N), ("p", LOGIC_P), ("n", CHAIN_N)]]}


def um(text):
    return float(text.rstrip("u"))


def devices_of(item):
    """Gate stripes of an entry: its finger count, or two for a series pair."""
    if isinstance(item[4], tuple):
        return 2
    return int(item[6] if len(item) > 6 else 1)


def width_of(items):
    return sum(devices_of(item) * (0.38 + um(item[2])) + 0.3 for item in items) + GAP * (len(items) - 1)


def nets_of(items):
    gates = set()
    for item in items:
        gates |= set(item[4]) if isinstance(item[4], tuple) else {item[4]}
    return gates, {item[3] for item in items} | {item[5] for item in items}


def tracks(nets):
    return len(nets) + len(nets & set(FAST))


def place(kind, items, x, yb, row):
    top_y = yb
    for name, w, l, d, g, s, *extra in items:
        if isinstance(g, tuple):
            right, device_top = series(kind, x, yb, w, l, d, g, extra[0], s, row)
        else:
            right, device_top = mos(kind, x, yb, w, l, d, g, s, row, *extra)
        top_y = max(top_y, device_top)
        x = right + GAP
    return x - GAP, top_y


channels = {}    # (row, direction): y of the first track
row_column = {}  # row: "G" for a row across the cell, else its column
well_ties = []   # x1, x2, y, top, kind, row
SEGMENT_GAP = 3.0


def channel(row, direction, y, count):
    channels[(row, direction)] = y
    return y + count * PITCH


def segment_row(row, segments, y, x_right=None, x_left=None):
    """A row of one or more segments of one device kind, each on its own tie strip."""
    down, up = set(), set()
    for kind, items in segments:
        gates, others = nets_of(items)
        down |= gates | {"VSS" if kind == "n" else "VDD"}
        up |= others
    y = channel(row, "down", y + 0.5, tracks(down))
    yb = y + 1.5
    total = sum(width_of(items) for _, items in segments) + SEGMENT_GAP * (len(segments) - 1)
    x = x_left if x_left is not None else x_right - total
    top_y = yb
    for kind, items in segments:
        right, segment_top = place(kind, items, x, yb, row)
        well_ties.append((x - 1.0, right + 1.0, yb, segment_top, "p" if kind == "n" else "n", row))
        top_y = max(top_y, segment_top)
        x = right + SEGMENT_GAP
    return channel(row, "up", top_y + 0.9, tracks(up))


# Nets that both columns use and row 0 does not get a track of their own in row 0's upper channel.
column_nets = {}
for column, rows in COLUMN_ROWS.items():
    column_nets[column] = set()
    for segments in rows:
        for kind, items in segments:
            gates, others = nets_of(items)
            column_nets[column] |= gates | others | {"VSS" if kind == "n" else "VDD"}
row0_down = {"VCAP", "VDD", "VSS", "RUNB"}
row0_up = {"IB", "S", "I3", "VDD"}
LINKS = (column_nets["L"] & column_nets["R"]) - row0_down - row0_up - {"VSS", "pr"}

# Row 0: R_S string, N1 and the comparator stages
row_column[0] = "G"
y = channel(0, "down", 0.3, tracks(row0_down))
yb = y + 1.2
string_left = 1.2
string_right, head27 = rs_string(string_left, yb, 27, yb - 1.0)
n1_right, n1_source = iso_n1(string_right + 1.0, yb, "IB", "VCAP", "S", "VDD", 0)
square(V1, head27.center().x, head27.center().y, 0.19)
box(M2, head27.center().x - 0.1, head27.center().y - 0.15, n1_source.x + 0.1, head27.center().y + 0.15)
box(M2, n1_source.x - 0.1, head27.center().y - 0.15, n1_source.x + 0.1, n1_source.y + 0.145)
right, top_y = comparator(n1_right + 3.0, yb, 0)
well_ties += [(string_left - 0.8, string_right + 0.2, yb, top_y, "p", 0),
              (n1_right + 0.8, right + 1.0, yb, top_y, "p", 0)]
cell_right = right + 1.0
y_columns = channel(0, "up", yb + 5.6, tracks(row0_up) + len(LINKS))

# Columns
tops = {}
row = 1
for column, rows in COLUMN_ROWS.items():
    y = y_columns
    for segments in rows:
        row_column[row] = column
        if column == "L":
            y = segment_row(row, segments, y, x_left=string_left)
        else:
            y = segment_row(row, segments, y, x_right=cell_right - 1.0)
        row += 1
    tops[column] = y
column_range = {"G": (0.0, cell_right)}
for column in COLUMN_ROWS:
    xs = [x for _, x, _, _, r in terminals if row_column.get(r) == column]
    column_range[column] = (min(xs) - 1.0, max(xs) + 1.0)
if column_range["L"][1] + 1.0 > column_range["R"][0]:
    raise RuntimeError("columns overlap: L ends at %.2f, R starts at %.2f" % (column_range["L"][1], column_range["R"][0]))

# Top row: PTAT resistor along x
top_row = row
row_column[top_row] = "G"
y = channel(top_row, "down", max(tops.values()) + 0.5, 2)
yb = y + 1.0
metal, _, _ = pcell("rppd", string_left + 91.5, yb, rotation=90, w="0.5u", l="91u", b="0")
for head, net in zip(sorted(metal, key=lambda b: b.left)[:2], ("VSS", "pr")):
    terminal(net, head.center().x, head.center().y, "down", top_row)

# WELL TIES
for x1, x2, yb, top_y, kind, row in well_ties:
    tap(x1, yb - 1.32, x2, yb - 0.93, kind)
    terminal("VSS" if kind == "p" else "VDD", x1 + 0.3, yb - 1.125, "down", row)
    if kind == "n":
        box(NWELL, x1 - 0.3, yb - 1.6, x2 + 0.3, top_y + 0.31)
        box(PSD, x1 + 0.6, yb - 0.3, x2 - 0.6, top_y + 0.3)

# MIM ON N1'S SOURCE
# The plate sits over the top of the string, its Metal5 island over the S trunk next to N1.
trunk_x = {("S", "R"): n1_source.x + 0.6}
island_x, plate_x, via4_y = mim(trunk_x[("S", "R")] - 16.2, 0.6)
trunk_x[("VSS", "R")] = plate_x

# TRACKS AND TRUNKS
# A trunk serves one column and every channel that spans the cell.
nets = {}
for net, x, y0, direction, row in terminals:
    nets.setdefault(net, {}).setdefault((row, direction), []).append((x, y0))
for net in LINKS:
    nets[net][(0, "up")] = []

track_y = {}
for key in channels:
    names = sorted((net for net in nets if key in nets[net]),
                   key=lambda n: (FAST.index(n) if n in FAST else len(FAST), n))
    slot = 0
    for net in names:
        track_y[(net, key)] = channels[key] + 0.1 + slot * PITCH
        slot += 2 if net in FAST else 1

trunk_keys = {}
for net, keys in sorted(nets.items()):
    spanning = [key for key in keys if row_column[key[0]] == "G"]
    columns = sorted({row_column[key[0]] for key in keys} - {"G"})
    if not columns and len(spanning) > 1:
        columns = ["G"]
    for column in columns:
        own = [key for key in keys if row_column[key[0]] == column] + ([] if column == "G" else spanning)
        if len(own) > 1:
            trunk_keys[(net, column)] = own

# A trunk of a fast node keeps three pitches from every other trunk.
for trunk in sorted(trunk_keys, key=lambda t: (t not in trunk_x, t[0] not in FAST, t)):
    if trunk in trunk_x:
        continue
    net, column = trunk
    low, high = column_range[column]
    xs = sorted(x for key in trunk_keys[trunk] for x, _ in nets[net][key]
                if column == "G" or row_column[key[0]] == column) or [(low + high) / 2]
    ideal = min(max(xs[len(xs) // 2], low + 0.5), high - 0.5)
    taken = [(x, other[0] in FAST or net in FAST) for other, x in trunk_x.items()] + [(x, False) for x in links]
    for step in range(400):
        free = [c for c in (ideal + step * PITCH, ideal - step * PITCH)
                if low + 0.3 <= c <= high - 0.3
                and all(abs(c - t) >= (3 if fast else 1) * PITCH - 1e-6 for t, fast in taken)]
        if free:
            trunk_x[trunk] = free[0]
            break
    else:
        raise RuntimeError("no room for the trunk of %s in column %s" % trunk)

for net, keys in nets.items():
    for key, points in keys.items():
        ty = track_y[(net, key)]
        xs = [x for x, _ in points] + [trunk_x[t] for t in trunk_keys if t[0] == net and key in trunk_keys[t]]
        box(M3, min(xs) - 0.5, ty - 0.1, max(xs) + 0.5, ty + 0.1)
        for x, y0 in points:
            box(M2, x - 0.1, min(y0, ty) - 0.145, x + 0.1, max(y0, ty) + 0.145)
            square(V2, x, ty, 0.19)
for trunk, keys in trunk_keys.items():
    net = trunk[0]
    ys = [track_y[(net, key)] for key in keys] + ([via4_y] if trunk in (("S", "R"), ("VSS", "R")) else [])
    x = trunk_x[trunk]
    for key in keys:
        square(V3, x, track_y[(net, key)], 0.19)
    box(M4, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

# PORTS
for net in PORTS:
    if net == "I2":
        continue   # labelled on its strap in the comparator
    if net not in nets:
        raise RuntimeError("port %s has no terminal" % net)
    key = sorted(nets[net])[0]
    x = nets[net][key][0][0] if nets[net][key] else trunk_x[[t for t in trunk_keys if t[0] == net][0]]
    top.shapes(M3_TEXT).insert(pya.DText(net, x, track_y[(net, key)]))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("quorx_trig: %.2f x %.2f um, %d terminals, %d trunks" % (
    top.dbbox().width(), top.dbbox().height(), len(terminals), len(trunk_x)))
