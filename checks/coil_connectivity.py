import collections
import math
import numbers

from coil_record import SHOWN, Unusable, box, db, layer, places, ports_of, read, region, run, um, whole

KEYS = ("cell", "mode", "grid_nm", "s_nm", "layers", "segments", "vias", "ports")
METALS = ("winding", "underpass")
NAMED = 6

Segment = collections.namedtuple("Segment", "winding path ring layer start end width")
Probe = collections.namedtuple("Probe", "layer point name")


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise Unusable(f"{what} is {value!r}, not a number")
    return float(value)


def point(value, what):
    if not isinstance(value, list) or len(value) != 2:
        raise Unusable(f"{what} is {value!r}, not a point [x, y]")
    return tuple(number(coordinate, what) for coordinate in value)


def segments_of(record):
    if not isinstance(record["segments"], list) or not record["segments"]:
        raise Unusable("record key 'segments' is not a list of segments")
    segments = []
    for index, entry in enumerate(record["segments"]):
        what = f"segment {index}"
        if not isinstance(entry, dict):
            raise Unusable(f"{what} is {entry!r}, not an object")
        for key in Segment._fields[:-1] + ("width_nm",):
            if key not in entry:
                raise Unusable(f"{what} has no {key}")
        if not isinstance(entry["winding"], str) or not isinstance(entry["path"], str):
            raise Unusable(f"{what} has a winding or path that is not a name")
        if entry["layer"] not in METALS:
            raise Unusable(f"{what} is on {entry['layer']!r}, not on winding or underpass")
        ring = None if entry["ring"] is None else whole(entry["ring"], f"the ring of {what}")
        start, end = point(entry["start"], f"the start of {what}"), point(entry["end"], f"the end of {what}")
        width = number(entry["width_nm"], f"the width of {what}")
        if width <= 0 or start == end:
            raise Unusable(f"{what} has a width of {width} nm and a length of {math.dist(start, end)} nm")
        segments.append(Segment(entry["winding"], entry["path"], ring, entry["layer"], start, end, width))
    return segments


def vias_of(record):
    if not isinstance(record["vias"], list):
        raise Unusable("record key 'vias' is not a list of vias")
    vias = []
    for index, entry in enumerate(record["vias"]):
        if not isinstance(entry, dict):
            raise Unusable(f"via {index} is {entry!r}, not an object")
        vias.append((box(entry.get("pad"), f"the pad of via {index}"), box(entry.get("cut"), f"the cut of via {index}")))
    return vias


def paths_of(segments):
    paths = []
    for segment in segments:
        if paths and paths[-1][0].path == segment.path and paths[-1][-1].end == segment.start:
            paths[-1].append(segment)
        else:
            paths.append([segment])
    return paths


def mitred_outline(path):
    sides = []
    for side in (1, -1):
        lines = []
        for segment in path:
            (x1, y1), (x2, y2) = segment.start, segment.end
            dx, dy = x2 - x1, y2 - y1
            offset = side * segment.width / 2 / math.hypot(dx, dy)
            lines.append(((x1 - dy * offset, y1 + dx * offset), (dx, dy)))
        chain = [lines[0][0]]
        for (p, d), (q, e) in zip(lines, lines[1:]):
            cross = d[0] * e[1] - d[1] * e[0]
            # collinear segments keep both ends
            if cross == 0:
                chain += [(p[0] + d[0], p[1] + d[1]), q]
                continue
            t = ((q[0] - p[0]) * e[1] - (q[1] - p[1]) * e[0]) / cross
            chain.append((p[0] + t * d[0], p[1] + t * d[1]))
        p, d = lines[-1]
        chain.append((p[0] + d[0], p[1] + d[1]))
        sides.append(chain)
    return polygon(sides[0] + sides[1][::-1])


def polygon(points):
    return db.Polygon([db.Point(round(x), round(y)) for x, y in points])


def rendering(segments, vias):
    metal = {name: db.Region() for name in METALS}
    for path in paths_of(segments):
        metal[path[0].layer].insert(mitred_outline(path))
    # landing pads lie on both layers
    for pad, _ in vias:
        for name in METALS:
            metal[name].insert(pad)
    for name in METALS:
        metal[name].merge()
    return metal, db.Region([cut for _, cut in vias]).merged()


def describe(segment):
    where = f"ring {segment.ring}" if segment.ring is not None else segment.path
    return f"winding {segment.winding} {where}"


# The place of a cut along a segment nearest its middle, with room for a
# probe one grid step to each side, or None where the segment has no room.
def free_position(length, grid, blocked):
    free = [(2 * grid, length - 2 * grid)]
    for low, high in blocked:
        free = [piece for start, stop in free for piece in ((start, min(stop, low)), (max(start, high), stop))]
    free = [(start, stop) for start, stop in free if start <= stop]
    if not free:
        return None
    middle = length / 2
    return min((min(max(middle, start), stop) for start, stop in free), key=lambda t: abs(t - middle))


# A cut across a segment is one grid step thick and reaches a quarter of the
# spacing beyond the segment's edges, so it never touches other metal of its
# layer. It keeps one grid step clear of every via cut box, because the
# record gives a landing's cuts as one box and Magic draws an array inside
# it, and a cut that ran between the array and the edge of its box would
# divide the two differently.
def cuts_and_probes(segments, vias, grid, margin):
    cuts = {name: db.Region() for name in METALS}
    probes = []
    keepout = db.Region([cut.enlarged(grid, grid) for _, cut in vias])
    for segment in segments:
        (x1, y1), (x2, y2) = segment.start, segment.end
        length = math.dist(segment.start, segment.end)
        dx, dy = (x2 - x1) / length, (y2 - y1) / length
        half = segment.width / 2 + margin

        def at(t, across=0.0):
            return x1 + dx * t - dy * across, y1 + dy * t + dx * across

        def band(low, high):
            return polygon([at(low, -half), at(high, -half), at(high, half), at(low, half)])

        blocked = []
        for piece in (db.Region(band(0, length)) & keepout).each():
            along = [(corner.x - x1) * dx + (corner.y - y1) * dy for corner in piece.each_point_hull()]
            blocked.append((min(along) - grid, max(along) + grid))
        t = free_position(length, grid, blocked)
        if t is None:
            continue
        cuts[segment.layer].insert(band(t - grid / 2, t + grid / 2))
        for shift in (-grid, grid):
            x, y = at(t + shift)
            probes.append(Probe(segment.layer, (round(x), round(y)), describe(segment)))
    return cuts, probes


def port_probes(ports):
    return [Probe(kind, (port.center().x, port.center().y), f"port {name}") for name, kind, port in ports]


def trace(metal, via, probes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trace")
    indexes = {}
    for name, shapes in (*metal.items(), ("via", via)):
        indexes[name] = layout.layer()
        top.shapes(indexes[name]).insert(shapes)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlist.make_layer(index, name) for name, index in indexes.items()}
    for shapes in layers.values():
        netlist.connect(shapes)
    netlist.connect(layers["winding"], layers["via"])
    netlist.connect(layers["via"], layers["underpass"])
    netlist.extract_netlist()
    nets = []
    for probe in probes:
        net = netlist.probe_net(layers[probe.layer], db.Point(*probe.point))
        nets.append(None if net is None else net.cluster_id)
    return nets


def at(probe):
    return f"({um(probe.point[0])} {um(probe.point[1])})"


def listed(probes, count=SHOWN):
    shown = ", ".join(f"{probe.name} at {at(probe)}" for probe in probes[:count])
    return shown + (f" and {len(probes) - count} more" if len(probes) > count else "") + " um"


def grouped(keys):
    groups = {}
    for index, key in enumerate(keys):
        groups.setdefault(key, []).append(index)
    return list(groups.values())


# Probes that share a drawn net but not a recorded one are a short, and
# probes that share a recorded net but not a drawn one an open. A probe on no
# drawn metal is a net of its own.
def compare(probes, recorded, drawn):
    off = {index for index, net in enumerate(drawn) if net is None}
    drawn = [("none", index) if index in off else net for index, net in enumerate(drawn)]
    findings = []
    for members in grouped(drawn):
        nets = grouped([recorded[index] for index in members])
        if len(nets) > 1:
            joined = [probes[members[net[0]]] for net in nets]
            findings.append(f"short: the drawing joins {len(nets)} nets of the record, {listed(joined, NAMED)}")
    for members in grouped(recorded):
        nets = grouped([drawn[index] for index in members])
        if len(nets) > 1:
            parts = [probes[members[net[0]]] for net in nets]
            bare = len(off.intersection(members))
            note = f", {bare} probe{'s' if bare > 1 else ''} on no drawn metal" if bare else ""
            findings.append(f"open: a net of the record is in {len(nets)} drawn nets{note}, {listed(parts, NAMED)}")
    return findings


def owner(name, mode):
    return "the T-coil" if mode == "tcoil" else f"winding {name.rstrip('0123456789')}"


def port_findings(ports, nets, mode):
    findings = []
    ports, nets = zip(*sorted(zip(ports, nets), key=lambda pair: pair[0][0]))
    for index, (name, kind, port) in enumerate(ports):
        if nets[index] is None:
            findings.append(f"port {name} has no drawn {kind} metal at the centre of its box")
    for first in range(len(ports)):
        for second in range(first + 1, len(ports)):
            a, b = ports[first][0], ports[second][0]
            if None in (nets[first], nets[second]):
                continue
            same = owner(a, mode) == owner(b, mode)
            if same and nets[first] != nets[second]:
                findings.append(f"ports {a} and {b} of {owner(a, mode)} are on different drawn nets")
            if not same and nets[first] == nets[second]:
                findings.append(f"ports {a} and {b} of {owner(a, mode)} and {owner(b, mode)} share a drawn net")
    return findings


def check(gds, record_path):
    layout, cell, record = read(gds, record_path, KEYS)
    if record["mode"] not in ("transformer", "tcoil"):
        raise Unusable(f"mode is {record['mode']!r}, not transformer or tcoil")
    grid = whole(record["grid_nm"], "grid_nm")
    spacing = number(record["s_nm"], "s_nm")
    if grid <= 0 or spacing < 4 * grid:
        raise Unusable(f"s_nm {spacing} is less than four steps of grid_nm {grid}, too little beside a cut")
    segments = segments_of(record)
    vias = vias_of(record)
    ports = ports_of(record)
    drawn = {}
    for name in (*METALS, "via"):
        pair = layer(record, name)
        drawn[name] = region(layout, cell, pair).merged()
        if drawn[name].is_empty() and (name == "winding" or vias):
            raise Unusable(f"{gds} has no {name} shapes on {pair[0]}/{pair[1]}")
    metal, via = rendering(segments, vias)
    findings = []

    # metal and vias beyond the record
    coil = metal["winding"] + metal["underpass"]
    for name, recorded in (*metal.items(), ("via", via)):
        extra = (drawn[name] - recorded).interacting(coil)
        if not extra.is_empty():
            findings.append(f"{name} outside the record touches the coil, {places(extra)}")

    # ports without cuts
    ends = port_probes(ports)
    nets = trace({name: drawn[name] for name in METALS}, drawn["via"], ends)
    findings += port_findings(ports, nets, record["mode"])

    # nets after the cuts, each named by its first probe in the order of the current
    cuts, probes = cuts_and_probes(segments, vias, grid, spacing / 4)
    count = len(probes) // 2
    probes += ends
    recorded = trace({name: metal[name] - cuts[name] for name in METALS}, via, probes)
    lost = [probe for probe, net in zip(probes, recorded) if net is None]
    if lost:
        raise Unusable(f"{len(lost)} probes lie on no metal of the record after the cuts, {listed(lost)}")
    traced = trace({name: drawn[name] - cuts[name] for name in METALS}, drawn["via"], probes)
    findings += compare(probes, recorded, traced)
    note = f"{count} cuts, {len(probes)} probes, {len(set(recorded))} nets of the record after the cuts"
    return cell.name, findings, note


if __name__ == "__main__":
    run("coil_connectivity", check)
