"""Rule LU.b of the IHP SG13G2 layout rules, on the top cell of a GDS, flat.

SG13G2 Layout Rules Rev. 0.4, section 7.2.2, Additional Rules for Substrate
and NWell Ties, gives LU.b as the largest space from any portion of N+Activ
inside PWell to a pSD-PWell tie, 20.00 um. Section 4.2, Special Layer
Configuration, derives the layers.

    PWell          NOT (NWell OR PWell:block) OR PWell:drawing
    nSD            NOT (pSD OR nSD:block) OR nSD:drawing
    N+Activ        Activ AND nSD
    Substrate tie  (Activ AND pSD) inside PWell

The layer numbers are those of chapter 2, Layer Table, of the same document.
The kit's KLayout layer properties give the same numbers. The kit's EDI
stream layer mapping table lists only Metal1 of the layers read here.

The measured N+ area is N+Activ AND PWell. It keeps the channel under
GatPoly, because the derivation of N+Activ does not take GatPoly out.
Activ:filler is not read.

A tie is a piece of (Activ AND pSD) AND PWell that shares area with a Cont
under Metal1. The derivation of section 4.2 has no contact, but LU.c1 and
LU.d1 measure a substrate tie from its Cont, and P+ active without a
contacted Cont holds the p-well at no potential.

The kit's KLayout deck grows the ties by 20 um in steps of 0.5 um with
octagonal corners and flags an N+ FET area only when none of it touches the
grown region. This check measures every point of the N+ area instead.
"""

import functools
import math
import pathlib
import sys
import traceback

import klayout.db as db

LIMIT = 20000
GDS_HEADER = b"\x00\x06\x00\x02"
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
}


class Unusable(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def place(box):
    return f"({um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)})"


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise Unusable(f"no file {path}")
    with path.open("rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise Unusable(f"{path} is not GDS, it does not begin with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unusable(f"{path} is not readable GDS: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unusable(f"{path} has {len(tops)} top cells, not one")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise Unusable(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout, tops[0]


def layers(layout, cell):
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[name].merge()
    return shapes


def derived(shapes):
    activ = shapes["Activ"]
    pwell = (activ - shapes["NWell"] - shapes["PWell:block"]) + (activ & shapes["PWell"])
    nsd = (activ - shapes["pSD"] - shapes["nSD:block"]) + (activ & shapes["nSD"])
    nplus = (nsd & pwell).merged()
    substrate = (activ & shapes["pSD"] & pwell).merged()
    ties = substrate.overlapping(shapes["Cont"] & shapes["Metal1"])
    return nplus, ties


@functools.lru_cache(maxsize=None)
def disk(radius):
    # The convex hull of the database grid points within the radius. A grid
    # point at the radius lies on it, and its edges stay within 0.3 nm of the
    # circle at 20 um and within 0.5 nm up to 1 mm.
    chain = []
    for x in range(radius + 1):
        point = (x, math.isqrt(radius * radius - x * x))
        while len(chain) > 1:
            (ox, oy), (ax, ay) = chain[-2], chain[-1]
            if (ax - ox) * (point[1] - oy) - (ay - oy) * (point[0] - ox) < 0:
                break
            chain.pop()
        chain.append(point)
    points = []
    for sx, sy in ((1, 1), (1, -1), (-1, -1), (-1, 1)):
        quarter = [(sx * x, sy * y) for x, y in chain]
        if sx * sy < 0:
            quarter.reverse()
        points += quarter[:-1]
    return tuple(db.Point(x, y) for x, y in points)


def support(points, dx, dy):
    return max(points, key=lambda point: point.x * dx + point.y * dy)


def contours(polygon):
    yield list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        yield list(polygon.each_point_hole(hole))


def grown(ties, radius):
    # Region.minkowski_sum takes minutes with a polygon of a few thousand
    # points, so the sum is built from its parts. The sum of an edge and the
    # disk is the disk at both ends and the band between them.
    points = disk(radius)
    shape = db.Polygon(list(points))
    parts = ties.dup()
    for polygon in ties.each():
        for contour in contours(polygon):
            for start, end in zip(contour, contour[1:] + contour[:1]):
                dx, dy = end.y - start.y, start.x - end.x
                outer, inner = support(points, dx, dy), support(points, -dx, -dy)
                parts.insert(shape.moved(start.x, start.y))
                parts.insert(db.Polygon([db.Point(start.x + outer.x, start.y + outer.y),
                                         db.Point(end.x + outer.x, end.y + outer.y),
                                         db.Point(end.x + inner.x, end.y + inner.y),
                                         db.Point(start.x + inner.x, start.y + inner.y)]))
    return parts.merged()


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def corners(box):
    return [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]


def farthest(area, ties):
    # The distance from a fixed tie corner bounds the distance of every point
    # of the box around the area, so the search starts below that bound.
    box = area.bbox()
    bound = min(max((x - corner.x) ** 2 + (y - corner.y) ** 2 for x, y in corners(box))
                for polygon in ties.each() for contour in contours(polygon) for corner in contour)
    high = math.isqrt(bound) + 2
    near = ties & db.Region(box.enlarged(high, high))
    region = db.Region(area)
    if not (region - grown(near, high)).is_empty():
        raise RuntimeError(f"area {place(box)} um lies outside the ties grown by its own bound")
    low = LIMIT
    while high - low > 1:
        middle = (low + high) // 2
        if (region - grown(near, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(path):
    layout, cell = read(path)
    shapes = layers(layout, cell)
    if shapes["Activ"].is_empty():
        raise Unusable(f"{path} holds no Activ on {LAYERS['Activ'][0]}/{LAYERS['Activ'][1]}")
    nplus, ties = derived(shapes)
    findings, notes = [], []
    if nplus.is_empty():
        notes.append("no N+ active in PWell, nothing to measure")
        return cell.name, findings, notes
    if ties.is_empty():
        violations = nplus
    else:
        violations = (nplus - grown(ties, LIMIT)).merged()
    areas = sorted(violations.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    worst = None
    for area in areas:
        if ties.is_empty():
            findings.append(f"N+ active in PWell at {place(area.bbox())} um, "
                            "and the cell has no contacted substrate tie")
            continue
        distance = farthest(area, ties)
        findings.append(f"N+ active in PWell farther than {um(LIMIT)} um from a contacted substrate tie "
                        f"at {place(area.bbox())} um, up to {um(distance)} um")
        if worst is None or distance > worst[0]:
            worst = (distance, area.bbox())
    if worst:
        notes.append(f"worst distance {um(worst[0])} um at {place(worst[1])} um")
    elif not findings:
        notes.append(f"{counted(nplus.count(), 'N+ area')} in PWell, every part within {um(LIMIT)} um "
                     f"of {counted(ties.count(), 'contacted substrate tie')}")
    return cell.name, findings, notes


def main():
    if len(sys.argv) != 2:
        print("usage: python3 checks/ihp_latchup.py CELL.gds", file=sys.stderr)
        sys.exit(2)
    try:
        cell, findings, notes = check(sys.argv[1])
    except Unusable as error:
        print(f"ihp_latchup: cannot run: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception:
        traceback.print_exc()
        print("ihp_latchup: cannot run: the check itself failed", file=sys.stderr)
        sys.exit(2)
    for line in findings + notes:
        print(f"{cell}: {line}")
    count = len(findings)
    verdict = "pass" if not count else f"fail, {count} finding{'s' if count > 1 else ''}"
    print(f"{cell}: ihp_latchup {verdict}")
    sys.exit(0 if not findings else 1)


if __name__ == "__main__":
    main()
