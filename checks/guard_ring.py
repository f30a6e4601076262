import collections
import pathlib
import sys
import traceback

try:
    import klayout.db as db
except ImportError as error:
    print(f"guard_ring: cannot run: {error}", file=sys.stderr)
    sys.exit(2)

from coil_record import read_json
from gds_file import Unusable, read, um

SHOWN = 3
SINGLE = ("diff", "tap", "poly", "nwell", "psd", "contact", "wiring")
LISTS = ("resistor", "mim")
Ring = collections.namedtuple("Ring", "tie hole box bare")


def place(box):
    return f"({um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)})"


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def pair(text, key):
    number, slash, datatype = text.partition("/")
    if not slash or not number.isdigit() or not datatype.isdigit():
        raise Unusable(f"rule table key '{key}' holds '{text}', not a GDS layer such as 66/20")
    return int(number), int(datatype)


def table_layers(path):
    table = read_json(path, "rule table")
    found = {}
    for name in SINGLE + LISTS:
        key = f"check.{name}_gds"
        if key not in table:
            raise Unusable(f"rule table {path} has no key '{key}'")
        if not isinstance(table[key], str):
            raise Unusable(f"rule table key '{key}' is {table[key]!r}, not a string of GDS layers")
        entries = table[key].split()
        if name in SINGLE and len(entries) != 1:
            raise Unusable(f"rule table key '{key}' holds '{table[key]}', not one GDS layer")
        found[name] = [pair(entry, key) for entry in entries]
    return found


def region(layout, cell, pairs):
    found = db.Region()
    for number, datatype in pairs:
        index = layout.find_layer(number, datatype)
        if index is not None:
            found += db.Region(cell.begin_shapes_rec(index))
    return found.merged()


# A device is a kind, the tie ring it needs and its region.
def devices(shapes):
    gates = ((shapes["poly"] & shapes["diff"]) - shapes["resistor"]).merged()
    return gates, [
        ("NMOS gate", "p-substrate", gates - shapes["nwell"]),
        ("PMOS gate", "n-well", gates & shapes["nwell"]),
        ("poly resistor body", "p-substrate", shapes["resistor"]),
        ("MIM capacitor", "p-substrate", shapes["mim"]),
    ]


# A side of a ring is an edge of its hole. Its band is the part of the tie
# that the edge sweeps as it moves straight out from the hole, and a side is
# contacted when a contact cut lies wholly inside its band and wholly under
# the wiring layer. KLayout keeps a polygon on the right of its edges, hole
# edges too, so extension to the inside goes into the tie.
def rings(ties, cuts, tie):
    found = []
    for polygon in ties.each():
        tie_region = db.Region(polygon)
        reach = polygon.bbox().width() + polygon.bbox().height()
        for index in range(polygon.holes()):
            contour = list(polygon.each_point_hole(index))
            bare = []
            for start, end in zip(contour, contour[1:] + contour[:1]):
                side = db.Edges([db.Edge(start, end)])
                band = (side.extended(0, 0, 0, reach, False) & tie_region)
                band = band.overlapping(side.extended(0, 0, 0, 1, False))
                if cuts.inside(band).is_empty():
                    bare.append(db.Edge(start, end))
            found.append(Ring(tie, db.Region(db.Polygon(contour)), polygon.bbox(), bare))
    return found


def judge(device, need, all_rings, wiring):
    shape = db.Region(device)
    holders = [ring for ring in all_rings if (shape - ring.hole).is_empty()]
    right = [ring for ring in holders if ring.tie == need]
    if any(not ring.bare for ring in right):
        return None
    if right:
        ring = right[0]
        return (f"in the {need} tie ring at {place(ring.box)} um, whose side at {place(ring.bare[0].bbox())} um "
                f"has no contact cut on its tap under the wiring layer {wiring},")
    if holders:
        article = "an" if holders[0].tie == "n-well" else "a"
        return f"in {article} {holders[0].tie} tie ring at {place(holders[0].box)} um and in no {need} tie ring,"
    return f"in no closed {need} tie ring,"


def check(path, layers):
    layout, cell = read(path)
    shapes = {name: region(layout, cell, pairs) for name, pairs in layers.items()}
    gates, found = devices(shapes)
    # A tap is tap layer with no gate on it, which on a kit whose diffusion
    # and tap share a layer tells the two apart.
    taps = shapes["tap"].not_overlapping(gates)
    ties = {
        "p-substrate": ((taps & shapes["psd"]) - shapes["nwell"]).merged(),
        "n-well": ((taps - shapes["psd"]) & shapes["nwell"]).merged(),
    }
    cuts = shapes["contact"].inside(shapes["wiring"])
    all_rings = [ring for tie, region_ in ties.items() for ring in rings(region_, cuts, tie)]
    wiring = "/".join(map(str, layers["wiring"][0]))
    findings = collections.defaultdict(list)
    counts = []
    for kind, need, region_ in found:
        if region_.is_empty():
            continue
        counts.append(counted(region_.count(), kind))
        for device in region_.each():
            reason = judge(device, need, all_rings, wiring)
            if reason:
                findings[(kind, reason)].append(device.bbox())
    if not counts:
        return cell.name, True, "no MOS gate, poly resistor or MIM capacitor, nothing to check"
    if not findings:
        return cell.name, True, f"{', '.join(counts)}, each in a closed, contacted tie ring of its type"
    parts = []
    for (kind, reason), boxes in findings.items():
        boxes.sort(key=lambda box: (box.bottom, box.left))
        shown = " ".join(place(box) for box in boxes[:SHOWN])
        more = f" and {len(boxes) - SHOWN} more" if len(boxes) > SHOWN else ""
        parts.append(f"{counted(len(boxes), kind)} {reason} at {shown}{more} um")
    return cell.name, False, "; ".join(parts)


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 checks/guard_ring.py RULES.json CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    table, paths = arguments[0], arguments[1:]
    try:
        layers = table_layers(table)
        problem = None
    except Unusable as error:
        layers, problem = None, str(error)
    failed = False
    for path in paths:
        name = pathlib.Path(path).stem
        if problem:
            passed, text = False, f"cannot be checked, {problem}"
        else:
            try:
                name, passed, text = check(path, layers)
            except Unusable as error:
                passed, text = False, f"cannot be checked, {error}"
            except Exception:
                traceback.print_exc()
                passed, text = False, "cannot be checked, the check itself failed"
        failed = failed or not passed
        print(f"guard_ring {'pass' if passed else 'fail'} {name}: {text}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
