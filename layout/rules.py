#!/usr/bin/env python3
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL, NBULAY, CONT = (1, 0), (14, 0), (31, 0), (32, 0), (6, 0)
TIE_REACH = 20.0  # LU.b

# (name, layer, wider than, parallel run above, space), all in um
SPACING = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
] + [
    (name, layer, width, run, space)
    for name, layer in (("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0)))
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class CannotRun(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotRun(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotRun(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotRun(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(radius):
    """A polygon around a circle of this radius, so sizing by it never falls short of the radius."""
    corners = 256
    outer = radius / math.cos(math.pi / corners)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / corners)),
                                round(outer * math.sin(2 * math.pi * k / corners))) for k in range(corners)])


def latchup(layout, top):
    """LU.b: N+ outside NWell against contacted P+ outside any well, as (violations, worst distance in um)."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise CannotRun(f"no Activ {ACTIV[0]}/{ACTIV[1]} in {top.name}")
    psd, nwell = region(layout, top, PSD), region(layout, top, NWELL)
    wells = nwell + region(layout, top, NBULAY)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - wells).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        return 0, None
    if ties.is_empty():
        return nplus.count(), math.inf
    dbu = layout.dbu

    def beyond(distance):
        return nplus - ties.minkowski_sum(disk(distance / dbu))

    far = beyond(TIE_REACH)
    violations = nplus.interacting(far).count()
    low, high = 0.0, (nplus + ties).bbox().to_dtype(dbu).perimeter()
    while high - low > 0.001:
        middle = (low + high) / 2
        low, high = (middle, high) if not beyond(middle).is_empty() else (low, middle)
    return violations, high


def spacing(layout, top):
    """Wide-line spaces, as (violations, worst space in um, rule of the worst, layers with no shapes)."""
    metal1 = region(layout, top, (8, 0))
    if metal1.is_empty():
        raise CannotRun(f"no Metal1 8/0 in {top.name}")
    dbu = layout.dbu
    found, worst, rule, empty = set(), math.inf, None, []
    for name, layer, width, run, space in SPACING:
        metal = region(layout, top, layer)
        if metal.is_empty():
            if name not in empty:
                empty.append(name)
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None)
        for pair in pairs.each():
            key = (name, *sorted((str(pair.first), str(pair.second))))
            if key in found:
                continue
            found.add(key)
            if pair.distance() * dbu < worst:
                worst, rule = pair.distance() * dbu, f"{name} {space:g} um beside lines wider than {width:g} um"
    return len(found), worst, rule, empty


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [TOP]", file=sys.stderr)
        return 2
    status = 0
    try:
        layout, top = load(*argv[1:])
    except CannotRun as error:
        print(f"rules: {error}")
        return 2

    try:
        violations, worst = latchup(layout, top)
        where = f"worst {worst:.3f} um from N+ to a substrate tie" if worst is not None else "no N+ outside NWell"
        print(f"LU.b: {violations} violations, {where} (at most {TIE_REACH:g} um)")
        status |= violations > 0
    except CannotRun as error:
        print(f"LU.b: cannot run, {error}")
        status = 2

    try:
        violations, worst, rule, empty = spacing(layout, top)
        where = f"worst {worst:.3f} um ({rule})" if violations else "worst none"
        absent = f", no shapes on {', '.join(empty)}" if empty else ""
        print(f"wide-line spacing: {violations} violations, {where}{absent}")
        status |= violations > 0
    except CannotRun as error:
        print(f"wide-line spacing: cannot run, {error}")
        status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
