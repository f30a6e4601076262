import fractions
import functools
import math
import sys
import traceback

import klayout.db as db

from gds_file import Unusable, read, um

LIMIT = 20000
GRID = 5
# rule LU.b and the layers of chapter 2 and section 4.2 of the SG13G2 Layout
# Rules Rev. 0.4, as doc/latchup.rst gives them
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


def place(box):
    return f"({um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)})"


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
    # point at the radius lies on it, and at 20 um its edges stay within
    # 0.3 nm of the circle.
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


@functools.lru_cache(maxsize=None)
def support(radius, dx, dy):
    return max(disk(radius), key=lambda point: point.x * dx + point.y * dy)


def contours(polygon):
    yield list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        yield list(polygon.each_point_hole(hole))


def grown(ties, radius):
    # Region.minkowski_sum took a minute for one square ring with the disk of
    # 20 um, so the sum is built from its parts. The sum of an edge and the
    # disk is the disk at both ends and the band between them.
    shape = db.Polygon(list(disk(radius)))
    parts = ties.dup()
    for polygon in ties.each():
        for contour in contours(polygon):
            for start, end in zip(contour, contour[1:] + contour[:1]):
                dx, dy = end.y - start.y, start.x - end.x
                step = math.gcd(dx, dy)
                dx, dy = dx // step, dy // step
                outer, inner = support(radius, dx, dy), support(radius, -dx, -dy)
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


def squared_distance(point, ties):
    # exact, as a fraction of whole numbers
    best = None
    for polygon in ties.each():
        for contour in contours(polygon):
            for start, end in zip(contour, contour[1:] + contour[:1]):
                vx, vy = end.x - start.x, end.y - start.y
                wx, wy = point.x - start.x, point.y - start.y
                along, length = wx * vx + wy * vy, vx * vx + vy * vy
                if along <= 0:
                    value = fractions.Fraction(wx * wx + wy * wy)
                elif along >= length:
                    value = fractions.Fraction((point.x - end.x) ** 2 + (point.y - end.y) ** 2)
                else:
                    value = fractions.Fraction((wx * vy - wy * vx) ** 2, length)
                if best is None or value < best:
                    best = value
    return best


def rounded_up(square):
    root = math.isqrt(square.numerator // square.denominator)
    while root * root * square.denominator < square.numerator:
        root += 1
    return root


def nearby(area, ties):
    # The distance from a fixed tie corner bounds the distance of every point
    # of the box around the area.
    box = area.bbox()
    bound = min(max((x - corner.x) ** 2 + (y - corner.y) ** 2 for x, y in corners(box))
                for polygon in ties.each() for contour in contours(polygon) for corner in contour)
    high = math.isqrt(bound) + 2
    return ties & db.Region(box.enlarged(high, high)), high


def farthest(region, ties, high):
    if not (region - grown(ties, high)).is_empty():
        raise RuntimeError(f"area {place(region.bbox())} um lies outside the ties grown by its own bound")
    low = LIMIT
    while high - low > 1:
        middle = (low + high) // 2
        if (region - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def measure(area, ties):
    # The grown ties are polygons on the 1 nm grid, and a boolean drops what
    # lies less than about 1 nm past them. The corners of the area are
    # therefore measured exactly, and the grown ties find a farthest point
    # inside it.
    near, high = nearby(area, ties)
    region = db.Region(area)
    beyond = (region - grown(near, LIMIT)).merged()
    points = [point for contour in contours(area) for point in contour
              if squared_distance(point, near) > LIMIT * LIMIT]
    if beyond.is_empty() and not points:
        return None
    box = beyond.bbox()
    for point in points:
        box += point
    distance = max([rounded_up(squared_distance(point, near)) for point in points], default=LIMIT)
    if not beyond.is_empty():
        distance = max(distance, farthest(region, near, high))
    return box, distance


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
        for area in nplus.each():
            findings.append(f"N+ active in PWell at {place(area.bbox())} um, "
                            "and the cell has no contacted substrate tie")
        notes.append("no worst distance, the cell has no contacted substrate tie")
        return cell.name, findings, notes

    # areas near the limit
    # The ties are grown by one drawing grid step less than the limit, so
    # that an area past the limit by less than 1 nm is not lost.
    candidates = (nplus - grown(ties, LIMIT - GRID)).merged()
    violations = []
    for area in candidates.each():
        found = measure(area, ties)
        if found:
            violations.append(found)
    violations.sort(key=lambda found: (found[0].bottom, found[0].left))
    for box, distance in violations:
        findings.append(f"N+ active in PWell farther than {um(LIMIT)} um from a contacted substrate tie "
                        f"at {place(box)} um, up to {um(distance)} um")
    if violations:
        box, distance = max(violations, key=lambda found: found[1])
        notes.append(f"worst distance {um(distance)} um at {place(box)} um")
    else:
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
