import fractions
import math
import sys
import traceback

import klayout.db as db

from gds_file import Unusable, read, um

SHOWN = 20
# Two pieces of run whose ends lie this close along the edge, in database
# units times the length of the edge direction, belong to one run. The ends
# that KLayout cuts on a 45 degree edge are rounded to the 1 nm grid.
TOUCH = 2
# metal layers of chapter 2 of the SG13G2 Layout Rules Rev. 0.4
LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
# Rules of sections 5.16, 5.17 and 5.25, in nm. A rule applies where one of
# two facing lines is wider than its width over a run longer than its run,
# and the lines must then be at least its space apart. Both thresholds are
# strict, as the rule text has them. A line of exactly the width is not
# wide, and a run of exactly the run length does not make the rule apply.
RULES = (
    ("M1.e", ("Metal1",), 300, 1000, 220),
    ("M1.f", ("Metal1",), 10000, 10000, 600),
    ("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 390, 1000, 240),
    ("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 10000, 10000, 600),
    ("TM2.bR", ("TopMetal2",), 5000, 50000, 5000),
)


def place(box):
    left, bottom, right, top = box
    return f"({um(left)} {um(bottom)} {um(right)} {um(top)})"


def layers(layout, cell):
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[name].merge()
    return shapes


def direction(edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    step = math.gcd(dx, dy)
    return dx // step, dy // step


def along(x, y, u):
    return x * u[0] + y * u[1]


def across(x, y, u):
    return u[0] * y - u[1] * x


def line(edge):
    u = direction(edge)
    return u, across(edge.p1.x, edge.p1.y, u)


def span(edge, u):
    return along(edge.p1.x, edge.p1.y, u), along(edge.p2.x, edge.p2.y, u)


def indexed(edges):
    index = {}
    for edge in edges:
        u, offset = line(edge)
        start, end = span(edge, u)
        index.setdefault((u, offset), []).append((start, end))
    return index


def owners(polygons):
    index = {}
    for number, polygon in enumerate(polygons):
        for edge in polygon.each_edge():
            u, offset = line(edge)
            start, end = span(edge, u)
            index.setdefault((u, offset), []).append((start, end, number))
    return index


def owner(index, edge):
    u, offset = line(edge)
    start, end = span(edge, u)
    for low, high, number in index[(u, offset)]:
        if low <= start and end <= high:
            return number
    raise RuntimeError(f"edge {edge} lies on no edge of the merged layer")


def intersect(intervals, low, high):
    found = []
    for start, end in intervals:
        start, end = max(start, low), min(end, high)
        if end > start:
            found.append((start, end))
    return found


def subtract(intervals, cuts):
    for cut_start, cut_end in cuts:
        kept = []
        for start, end in intervals:
            if cut_start > start:
                kept.append((start, min(end, cut_start)))
            if cut_end < end:
                kept.append((max(start, cut_end), end))
        intervals = [(start, end) for start, end in kept if end > start]
    return intervals


def united(intervals):
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def root(square):
    # a square root to 1e-6 nm, exact when the square is a perfect square
    whole = math.isqrt(square)
    if whole * whole == square:
        return fractions.Fraction(whole)
    return fractions.Fraction(math.isqrt(square * 10 ** 12), 10 ** 6)


class Frame:
    # Coordinates along and across the edge a, scaled by the length of its
    # direction u, with the outside of a towards growing across values. Every
    # point of the grid has whole coordinates in the frame.
    def __init__(self, a, b):
        self.u = direction(a)
        self.norm = self.u[0] ** 2 + self.u[1] ** 2
        self.start, self.end = span(a, self.u)
        self.offset = across(a.p1.x, a.p1.y, self.u)
        self.v = direction(b)
        first = along(b.p1.x, b.p1.y, self.u), across(b.p1.x, b.p1.y, self.u)
        second = along(b.p2.x, b.p2.y, self.u), across(b.p2.x, b.p2.y, self.u)
        (self.b_low, self.gap_low), (self.b_high, self.gap_high) = sorted([first, second])
        self.gap_low -= self.offset
        self.gap_high -= self.offset

    def gap(self, t):
        # the space from a to b at t, in frame units
        if self.b_high == self.b_low:
            return fractions.Fraction(self.gap_low)
        share = fractions.Fraction(t - self.b_low, self.b_high - self.b_low)
        return self.gap_low + share * (self.gap_high - self.gap_low)

    def on_a(self, t):
        return self.point(t, self.offset)

    def on_b(self, t):
        return self.point(t, self.offset + self.gap(t))

    def point(self, t, c):
        # back from the frame to the layout
        x = fractions.Fraction(t * self.u[0] - c * self.u[1], self.norm)
        y = fractions.Fraction(t * self.u[1] + c * self.u[0], self.norm)
        return x, y

    def to_frame(self, x, y):
        return along(x, y, self.u)

    def facing(self, reach):
        # the part of a that b faces at less than the reach
        low, high = max(self.start, self.b_low), min(self.end, self.b_high)
        if high <= low:
            return None
        limit = root(reach * reach * self.norm)
        if self.gap_low == self.gap_high:
            if not 0 < self.gap_low < limit:
                return None
        else:
            # b leans towards a, and only its part between a and the limit
            # counts
            ends = []
            for bound in (0, limit):
                share = fractions.Fraction(bound - self.gap_low, self.gap_high - self.gap_low)
                ends.append(self.b_low + share * (self.b_high - self.b_low))
            low, high = max(low, min(ends)), min(high, max(ends))
            if high <= low:
                return None
        self.facing_part = low, high
        return self.facing_part


def frame_span(frame, b, start, end):
    # an interval along b, in b's own coordinates, mapped into the frame
    v = frame.v
    b_norm = v[0] ** 2 + v[1] ** 2
    base = along(b.p1.x, b.p1.y, v)
    ends = []
    for value in (start, end):
        share = fractions.Fraction(value - base, b_norm)
        x, y = b.p1.x + share * v[0], b.p1.y + share * v[1]
        ends.append(frame.to_frame(x, y))
    return min(ends), max(ends)


def shields(frame, low, high, metal):
    # metal lying between a and b over the facing part splits the run
    corners = [frame.on_a(low), frame.on_a(high), frame.on_b(high), frame.on_b(low)]
    gap = db.Polygon([db.Point(round(x), round(y)) for x, y in corners])
    # The gap is shrunk by 2 nm, so that a rounded corner does not lay it
    # over the metal of a or b.
    found = db.Region(gap).sized(-2) & metal
    cuts = []
    for polygon in found.each():
        values = [frame.to_frame(point.x, point.y) for point in polygon.each_point_hull()]
        cuts.append((min(values), max(values)))
    return cuts


def width(polygon, x, y, u):
    # from a point on an edge with direction u across the polygon to its
    # other side, along the inward normal
    nx, ny = u[1], -u[0]
    nearest = None
    for edge in polygon.each_edge():
        px, py = edge.p1.x, edge.p1.y
        qx, qy = edge.p2.x - px, edge.p2.y - py
        denominator = nx * qy - ny * qx
        if denominator == 0:
            continue
        wx, wy = px - x, py - y
        s = (wx * qy - wy * qx) / denominator
        r = (wx * ny - wy * nx) / denominator
        if s > 0 and 0 <= r <= 1 and (nearest is None or s < nearest):
            nearest = s
    if nearest is None:
        raise RuntimeError(f"no far side across the polygon from ({float(x)} {float(y)})")
    return float(nearest) * math.hypot(nx, ny)


def piece(frame, start, end, wide_a, wide_b, polygons):
    gaps = frame.gap(start), frame.gap(end)
    return {
        "frame": frame,
        "start": start,
        "end": end,
        "gap": min(gaps),
        "across": sorted(frame.offset + value for value in (0, *gaps)),
        "wide_a": intersect(wide_a, start, end),
        "wide_b": intersect(wide_b, start, end),
        "polygons": polygons,
    }


def pieces(pair, polygons, index, borders, reach):
    # the parts of a facing pair where one of the two lines is wide
    a, b = pair.first, pair.second
    sides = [(owner(index, edge), direction(edge), edge) for edge in (a, b)]
    sides.sort(key=lambda side: (side[0], side[1], side[2].p1.x, side[2].p1.y))
    (number_a, u_a, a), (number_b, u_b, b) = sides
    if u_a[0] * u_b[0] + u_a[1] * u_b[1] >= 0:
        return None
    frame = Frame(a, b)
    facing = frame.facing(reach)
    if not facing:
        return None
    low, high = facing
    wide_a = []
    for start, end in borders.get(line(a), []):
        wide_a += intersect([(start, end)], low, high)
    wide_b = []
    for start, end in borders.get(line(b), []):
        b_start, b_end = span(b, u_b)
        start, end = max(start, b_start), min(end, b_end)
        if end > start:
            wide_b += intersect([frame_span(frame, b, start, end)], low, high)
    found = [piece(frame, start, end, wide_a, wide_b, (polygons[number_a], polygons[number_b]))
             for start, end in united(wide_a + wide_b)]
    return ((number_a, u_a), (number_b, u_b)), found


def shielded(chain, metal, cache):
    found = []
    for part in chain:
        frame = part["frame"]
        if id(frame) not in cache:
            cache[id(frame)] = shields(frame, *frame.facing_part, metal)
        for start, end in subtract([(part["start"], part["end"])], cache[id(frame)]):
            found.append(piece(frame, start, end, part["wide_a"], part["wide_b"], part["polygons"]))
    return found


def runs(group):
    group.sort(key=lambda part: part["start"])
    chains = []
    for part in group:
        if chains:
            last = chains[-1][-1]
            touching = part["start"] <= last["end"] + TOUCH
            beside = part["across"][0] < last["across"][-1] and last["across"][0] < part["across"][-1]
            if touching and beside:
                chains[-1].append(part)
                continue
        chains.append([part])
    return chains


def long_runs(chains, run):
    for chain in chains:
        norm = chain[0]["frame"].norm
        length = max(part["end"] for part in chain) - chain[0]["start"]
        if length * length > run * run * norm:
            yield chain, length


def widest(piece):
    frame = piece["frame"]
    polygon_a, polygon_b = piece["polygons"]
    widths = []
    for intervals, on, polygon, u in ((piece["wide_a"], frame.on_a, polygon_a, frame.u),
                                      (piece["wide_b"], frame.on_b, polygon_b, frame.v)):
        if intervals:
            start, end = max(intervals, key=lambda interval: interval[1] - interval[0])
            x, y = on(fractions.Fraction(start + end) / 2)
            widths.append(width(polygon, x, y, u))
    return max(widths)


def measure(metal, wide_width, run, reach):
    # every run longer than the rule's run at less than the reach
    polygons = list(metal.each())
    # The opening by half the width keeps only what is strictly wider, as a
    # line of exactly the width shrinks to nothing.
    wide = (metal.sized(-wide_width // 2).sized(wide_width // 2) & metal).merged()
    if wide.is_empty():
        return wide, []
    edges = wide.edges()
    borders = indexed((edges - edges.inside_part(metal)).each())
    index = owners(polygons)
    pairs = metal.space_check(reach, True, db.Metrics.Euclidian, None, None, None, False)
    groups, seen = {}, set()
    for pair in pairs.each():
        key = frozenset(str(edge) for edge in (pair.first, pair.second))
        if key in seen:
            continue
        seen.add(key)
        found = pieces(pair, polygons, index, borders, reach)
        if found:
            groups.setdefault(found[0], []).extend(found[1])
    # Metal between the two lines only shortens a run, so it is looked for
    # only on runs that are long enough without it.
    measured, cache = [], {}
    for group in groups.values():
        for chain, _ in long_runs(runs(group), run):
            for kept, length in long_runs(runs(shielded(chain, metal, cache)), run):
                worst = min(kept, key=lambda part: part["gap"])
                scale = math.sqrt(worst["frame"].norm)
                points = []
                for part in kept:
                    for t in (part["start"], part["end"]):
                        points += [part["frame"].on_a(t), part["frame"].on_b(t)]
                box = (min(x for x, y in points), min(y for x, y in points),
                       max(x for x, y in points), max(y for x, y in points))
                measured.append({
                    "gap": worst["gap"],
                    "norm": worst["frame"].norm,
                    "space": float(worst["gap"]) / scale,
                    "run": float(length) / scale,
                    "width": widest(worst),
                    "box": tuple(float(value) for value in box),
                })
    return wide, measured


def check(path):
    layout, cell = read(path)
    shapes = layers(layout, cell)
    if all(region.is_empty() for region in shapes.values()):
        names = ", ".join(f"{name} {number}/{datatype}" for name, (number, datatype) in LAYERS.items())
        raise Unusable(f"{path} holds no shapes on {names}")
    findings, notes = [], []
    empty = [f"{name} {number}/{datatype}" for name, (number, datatype) in LAYERS.items() if shapes[name].is_empty()]
    if empty:
        notes.append(f"no shapes on {', '.join(empty)}")
    for rule, names, wide_width, run, space in RULES:
        for name in names:
            if shapes[name].is_empty():
                continue
            number, datatype = LAYERS[name]
            title = f"{rule} on {name} {number}/{datatype}"
            wide, measured = measure(shapes[name], wide_width, run, space)
            short = [found for found in measured if found["gap"] ** 2 < space * space * found["norm"]]
            for found in short:
                findings.append((found["space"], rule, name, found["box"],
                                 f"{title}: space {um(found['space'])} um below {um(space)} um, "
                                 f"width {um(found['width'])} um over {um(wide_width)} um, "
                                 f"run {um(found['run'])} um over {um(run)} um, at {place(found['box'])} um"))
            count = wide.count()
            parts = f"{count} part{'' if count == 1 else 's'} wider than {um(wide_width)} um"
            if wide.is_empty():
                notes.append(f"{title}: no line wider than {um(wide_width)} um")
            elif not short:
                # On a pass the runs are searched again to twice the space,
                # to give the least space of the layer's wide lines.
                _, measured = measure(shapes[name], wide_width, run, 2 * space)
                if not measured:
                    notes.append(f"{title}: {parts}, no line within {um(2 * space)} um of them "
                                 f"over a run of more than {um(run)} um")
                    continue
                least = min(measured, key=lambda found: (found["space"], found["box"]))
                notes.append(f"{title}: {parts}, least space {um(least['space'])} um in a run of "
                             f"{um(least['run'])} um within {um(2 * space)} um, at {place(least['box'])} um")
    findings.sort(key=lambda finding: finding[:4])
    lines = [finding[4] for finding in findings]
    if len(lines) > SHOWN:
        notes.insert(0, f"{len(lines) - SHOWN} more findings not listed")
        lines = lines[:SHOWN]
    return cell.name, lines, notes, len(findings)


def main():
    if len(sys.argv) != 2:
        print("usage: python3 checks/ihp_wide_space.py CELL.gds", file=sys.stderr)
        sys.exit(2)
    try:
        cell, findings, notes, count = check(sys.argv[1])
    except Unusable as error:
        print(f"ihp_wide_space: cannot run: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception:
        traceback.print_exc()
        print("ihp_wide_space: cannot run: the check itself failed", file=sys.stderr)
        sys.exit(2)
    for line in findings + notes:
        print(f"{cell}: {line}")
    verdict = "pass" if not count else f"fail, {count} finding{'s' if count > 1 else ''}"
    print(f"{cell}: ihp_wide_space {verdict}")
    sys.exit(0 if not count else 1)


if __name__ == "__main__":
    main()
