import json
import numbers
import pathlib
import sys
import traceback

# A check without klayout can't run, so it exits with 2 like any other check
# that can't run, and not with the 1 of an uncaught ImportError.
try:
    import klayout.db as db
except ImportError as error:
    print(f"{pathlib.Path(sys.argv[0]).stem}: cannot run: {error}", file=sys.stderr)
    sys.exit(2)

from gds_file import Unusable, um
from gds_file import read as read_gds

LAYERS = ("winding", "underpass", "via", "marker")
SHOWN = 3


def place(box):
    return f"({um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)})"


def places(region):
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))
    shown = " ".join(place(box) for box in boxes[:SHOWN])
    more = f" and {len(boxes) - SHOWN} more" if len(boxes) > SHOWN else ""
    return f"{len(boxes)} at {shown}{more} um"


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or value != int(value):
        raise Unusable(f"{what} is {value!r}, not a whole number of nm")
    return int(value)


def box(value, what):
    if not isinstance(value, list) or len(value) != 4:
        raise Unusable(f"{what} is {value!r}, not a box [x1, y1, x2, y2]")
    return db.Box(*[whole(number, what) for number in value])


def boxes(record, key):
    if not isinstance(record[key], list):
        raise Unusable(f"record key '{key}' is not a list of boxes")
    return [box(value, f"a box of '{key}'") for value in record[key]]


def layer(record, name, kind="gds"):
    entry = record["layers"].get(name) if isinstance(record["layers"], dict) else None
    pair = entry.get(kind) if isinstance(entry, dict) else None
    if not isinstance(pair, list) or len(pair) != 2:
        raise Unusable(f"record has no {kind} layer for {name}")
    return tuple(whole(number, f"the {kind} layer of {name}") for number in pair)


def ports_of(record):
    if not isinstance(record["ports"], list) or not record["ports"]:
        raise Unusable("record key 'ports' is not a list of ports")
    ports = []
    for entry in record["ports"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) \
                or entry.get("layer") not in ("winding", "underpass"):
            raise Unusable(f"port {entry!r} has no name, or a layer other than winding or underpass")
        ports.append((entry["name"], entry["layer"], box(entry.get("box"), f"the box of port {entry['name']}")))
    names = [name for name, _, _ in ports]
    if len(set(names)) != len(names):
        raise Unusable(f"record lists a port twice in {names}")
    return ports


def read_json(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise Unusable(f"no {what} {path}")
    try:
        found = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise Unusable(f"{what} {path} is not readable JSON: {error}")
    if not isinstance(found, dict):
        raise Unusable(f"{what} {path} is not a JSON object")
    return found


def read(gds, record_path, keys):
    gds, record_path = pathlib.Path(gds), pathlib.Path(record_path)
    for path in (gds, record_path):
        if not path.is_file():
            raise Unusable(f"no file {path}")
    record = read_json(record_path, "record")
    for key in keys:
        if key not in record:
            raise Unusable(f"record {record_path} has no key '{key}'")
    layout, top = read_gds(gds)
    if top.name != record["cell"]:
        raise Unusable(f"record names cell '{record['cell']}' but {gds} holds '{top.name}'")
    return layout, top, record


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def run(name, check):
    if len(sys.argv) != 3:
        print(f"usage: python3 checks/{name}.py CELL.gds CELL.json", file=sys.stderr)
        sys.exit(2)
    try:
        cell, findings, *notes = check(*sys.argv[1:])
    except Unusable as error:
        print(f"{name}: cannot run: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception:
        traceback.print_exc()
        print(f"{name}: cannot run: the check itself failed", file=sys.stderr)
        sys.exit(2)
    for line in notes + findings:
        print(f"{cell}: {line}")
    count = len(findings)
    verdict = "pass" if not count else f"fail, {count} finding{'s' if count > 1 else ''}"
    print(f"{cell}: {name} {verdict}")
    sys.exit(0 if not findings else 1)
