import json
import sys

import klayout.db as db


def layer(layout, record, name, kind="gds"):
    number, datatype = record["layers"][name][kind]
    return layout.layer(number, datatype)


# Magic writes none of the inductor layers of SG13G2 but the marker, and
# that only with its own NoRCX layer (148/0) beside it, so all of them are
# added here.
def add(gds, record_path):
    with open(record_path) as handle:
        record = json.load(handle)
    inductor = record["inductor"]
    if inductor is None:
        return
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != record["cell"]:
        raise SystemExit(f"inductor.py: {gds} does not hold the one top cell {record['cell']}")
    cell = tops[0]
    marker = layer(layout, record, "inductor")
    pins = layer(layout, record, "inductor_pin")
    texts = layer(layout, record, "inductor_pin", "label")
    for index in (marker, pins, texts):
        cell.shapes(index).clear()
    cell.shapes(marker).insert(db.Box(*inductor["marker"]))
    for pin in inductor["pins"]:
        box = db.Box(*pin["box"])
        cell.shapes(pins).insert(box)
        cell.shapes(texts).insert(db.Text(pin["name"], db.Trans(box.center())))
    if inductor["device"]:
        cell.shapes(layer(layout, record, "device_text")).insert(db.Text(inductor["device"], db.Trans(0, 0)))
    layout.write(gds)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 domlay/inductor.py CELL.gds CELL.json")
    add(*sys.argv[1:])
